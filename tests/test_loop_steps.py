import numpy as np
import pytest

import loop
from lovsa import deck


def fake_loop(tmp_path, monkeypatch, fails):
    """A loop bench whose ngspice runs are replaced: fails maps a run name to the steps at which it stops."""
    calls = []

    def run_ngspice(text, folder, name, saved=deck.SAVED):
        step = text.split("tran ")[1].split()[0] if "tran " in text else None
        calls.append((name, step))
        if step in fails.get(name, ()):
            raise loop.BenchError(f"ngspice run {name} failed (exit 1): doAnalyses: TRAN:  Timestep too small")
        return np.array([0.0, 1e-9]), {"v(n1)": np.zeros(2)}, 1.0

    monkeypatch.setattr(loop, "run_ngspice", run_ngspice)
    bench = loop.Loop(tmp_path, "header.spice", "cells.spice", 0.7, {block: "tx" for block in deck.BLOCKS}, {})
    monkeypatch.setattr(bench, "deck", lambda **settings: f"* deck\ntran {settings.get('step', '1p')} 1n\n")
    return bench, calls


def test_a_logic_deck_stopped_by_the_time_step_runs_again_finer_and_later_ones_keep_it(tmp_path, monkeypatch):
    bench, calls = fake_loop(tmp_path, monkeypatch, {"free_run_preset": (loop.STEP,)})
    bench.run("free_run_preset", stop=1e-9, logic=True)
    bench.run("free_run", stop=1e-9, logic=True)
    assert calls == [("free_run_preset", loop.STEP), ("free_run_preset", loop.FINE_STEP),
                     ("free_run", loop.FINE_STEP)]
    assert bench.logic_step == loop.FINE_STEP


def test_a_deck_without_the_logic_is_not_run_again(tmp_path, monkeypatch):
    bench, calls = fake_loop(tmp_path, monkeypatch, {"tune_sweep": ("1p",)})
    with pytest.raises(loop.BenchError, match="Timestep too small"):
        bench.run("tune_sweep", stop=1e-9)
    assert calls == [("tune_sweep", "1p")]


def test_a_stop_at_the_finer_step_fails(tmp_path, monkeypatch):
    bench, calls = fake_loop(tmp_path, monkeypatch, {"free_run": (loop.STEP, loop.FINE_STEP)})
    with pytest.raises(loop.BenchError, match="Timestep too small"):
        bench.run("free_run", stop=1e-9, logic=True)
    assert calls == [("free_run", loop.STEP), ("free_run", loop.FINE_STEP)]


RAIL = {"vring": 0.5436, "xbias.rgate": 0.4926}


def rail_columns(vring, rgate):
    return {"v(vring)": np.array([vring, 0.5431]), "v(xbias.rgate)": np.array([rgate, 0.4921])}


def test_a_rail_that_starts_where_it_was_set_passes():
    loop.check_rail_start("free_run", np.array([0.0, 1e-12]), rail_columns(0.5436, 0.4926), RAIL)


@pytest.mark.parametrize("columns", [rail_columns(0.5466, 0.4926), rail_columns(0.5436, 0.5443),
                                     rail_columns(0.4926, 0.5436)])
def test_a_rail_that_starts_elsewhere_fails(columns):
    with pytest.raises(loop.BenchError, match="starts at"):
        loop.check_rail_start("free_run", np.array([0.0, 1e-12]), columns, RAIL)


def test_a_rail_start_without_its_vectors_fails():
    with pytest.raises(loop.BenchError, match="lacks"):
        loop.check_rail_start("free_run", np.array([0.0, 1e-12]), {"v(vring)": np.array([0.5436, 0.5])}, RAIL)
