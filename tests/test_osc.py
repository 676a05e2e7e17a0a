import os
import re
import subprocess

import numpy as np
import pytest

import osc as bench
from lovsa import osc
from lovsa.measure import RUN_FAILED, MeasurementError

VTUNES = (0.15, 0.325, 0.50)
STEP = 100e6
SPAN = 160e6


def regular_table(codes=64, start=5.0e9, step=STEP, span=SPAN):
    """Bands step apart, each spanning span linearly over 0.15 to 0.50 V."""
    bottom = start + step * np.arange(codes)
    return np.column_stack([bottom + span * (v - 0.15) / 0.35 for v in VTUNES])


def edges_in(frequencies, windows):
    edges = []
    for f, (begin, stop) in zip(frequencies, windows):
        edges += list(np.arange(begin + 1e-12, stop, 1 / f))
    return np.array(edges)


# frequencies from edges

def test_edge_frequency_fits_the_window():
    edges = 1e-9 + np.arange(12) / 7.3e9
    assert osc.edge_frequency(edges, 0, 3e-9) == pytest.approx(7.3e9, rel=1e-12, abs=0)
    assert osc.edge_frequency(edges, 0, edges[4] + 1e-13) == pytest.approx(7.3e9, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError, match="needs 3"):
        osc.edge_frequency(edges, 0, edges[1] + 1e-13)


def test_point_table_keeps_codes_as_rows():
    codes, vtunes = [15, 16, 31], (0.15, 0.5)
    frequencies = [5.0e9, 5.2e9, 6.0e9, 6.3e9, 7.0e9, 7.5e9]
    windows = [(1e-9 * (i + 1), 1e-9 * (i + 1) + 0.9e-9) for i in range(6)]
    edges = edges_in(frequencies, windows)
    table = osc.point_table(edges, windows, codes, vtunes)
    assert table == pytest.approx(np.array(frequencies).reshape(3, 2), rel=1e-9, abs=0)
    with pytest.raises(MeasurementError, match="windows"):
        osc.point_table(edges, windows[:5], codes, vtunes)
    with pytest.raises(MeasurementError, match="repeat"):
        osc.point_table(edges, windows, [15, 16, 15], vtunes)
    with pytest.raises(MeasurementError, match="do not rise"):
        osc.point_table(edges, windows, codes, (0.5, 0.15))
    with pytest.raises(MeasurementError, match="needs 3"):
        osc.point_table(edges[:-12], windows, codes, vtunes)


# overlap and span

def test_overlap_of_a_regular_bank():
    pairs, shares = osc.overlaps(regular_table(), VTUNES, 0.325)
    assert shares == pytest.approx(np.full(pairs.size, (SPAN - STEP) / STEP), rel=1e-9, abs=0)
    # 6.0 to 8.0 GHz holds bands 9 to 30 of a bank from 5.0 GHz, so pairs 8 to 30 count
    assert list(pairs) == list(range(8, 31))


@pytest.mark.parametrize("wide", [12, 25])
def test_overlap_finds_the_gap_wherever_it_is(wide):
    table = regular_table()
    table[wide + 1:] += 100e6
    pairs, shares = osc.overlaps(table, VTUNES, 0.325)
    worst = int(np.argmin(shares))
    assert pairs[worst] == wide
    assert shares[worst] == pytest.approx((SPAN - 2 * STEP) / (2 * STEP), rel=1e-9, abs=0)
    assert np.sort(shares)[1] == pytest.approx(0.6, rel=1e-9, abs=0)


def test_overlap_ignores_bands_outside_the_range_and_fails_a_band_out_of_order():
    table = regular_table()
    table[3:] += 300e6
    assert np.min(osc.overlaps(table, VTUNES, 0.325)[1]) == pytest.approx(0.6, rel=1e-9, abs=0)
    table = regular_table()
    table[20:] -= 150e6
    pairs, shares = osc.overlaps(table, VTUNES, 0.325)
    assert shares[list(pairs).index(19)] < 0


def test_span_in_steps_and_its_worst():
    table = regular_table()
    table[15] += np.array([-30e6, 0, 30e6])
    bands, spans = osc.spans(table, VTUNES, 0.325)
    assert spans[list(bands).index(15)] == pytest.approx(2.2, rel=1e-9, abs=0)
    assert spans[list(bands).index(16)] == pytest.approx(1.6, rel=1e-9, abs=0)
    assert spans[osc.furthest(spans, 1.625)] == pytest.approx(2.2, rel=1e-9, abs=0)


def test_span_step_is_the_mean_of_both_sides():
    table = regular_table()
    table[21:] += 100e6
    bands, spans = osc.spans(table, VTUNES, 0.325)
    assert spans[list(bands).index(20)] == pytest.approx(SPAN / (1.5 * STEP), rel=1e-9, abs=0)
    assert spans[list(bands).index(21)] == pytest.approx(SPAN / (1.5 * STEP), rel=1e-9, abs=0)
    assert spans[list(bands).index(22)] == pytest.approx(1.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("values, expected", [([1.3, 1.9], 1.3), ([1.9, 1.3], 1.3),
                                              ([1.95, 1.4], 1.95), ([1.4, 1.95], 1.95)])
def test_furthest_from_the_middle_in_either_order(values, expected):
    assert values[osc.furthest(values, 1.625)] == expected


@pytest.mark.parametrize("values", [[], [1.5, float("nan")]])
def test_furthest_needs_finite_values(values):
    with pytest.raises(MeasurementError):
        osc.furthest(values, 1.625)


def test_no_band_in_range_raises():
    with pytest.raises(MeasurementError, match="no band"):
        osc.overlaps(regular_table(start=9e9), VTUNES, 0.325)
    with pytest.raises(MeasurementError, match="no band"):
        osc.spans(regular_table(start=9e9), VTUNES, 0.325)
    with pytest.raises(MeasurementError, match="no column"):
        osc.spans(regular_table(), VTUNES, 0.3)
    with pytest.raises(MeasurementError, match="not positive"):
        osc.spans(regular_table() * np.nan, VTUNES, 0.325)


def test_step_ratio_against_the_steps_around_it():
    table = regular_table()
    table[32:] += 0.3 * STEP
    assert osc.step_ratio(table, VTUNES, 0.325, 31) == pytest.approx(1.3, rel=1e-9, abs=0)
    table = regular_table()
    table[32:] -= 0.2 * STEP
    assert osc.step_ratio(table, VTUNES, 0.325, 31) == pytest.approx(0.8, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        osc.step_ratio(table, VTUNES, 0.325, 60)


# fine-path linearity

SWEEP = (0.15, 0.175, 0.25, 0.325, 0.40, 0.475, 0.50)


def bowed(bow, slope=1.2e9):
    v = np.array(SWEEP)
    return 7e9 + slope * (v - 0.175) + bow * slope / 0.3 * (v - 0.175) * (v - 0.475)


def test_linear_path_reads_zero():
    secant, slopes, deviation = osc.linearity(SWEEP, bowed(0.0), 0.175, 0.475)
    assert secant == pytest.approx(1.2e9, rel=1e-9, abs=0)
    assert slopes == pytest.approx(np.full(5, 1.2e9), rel=1e-9, abs=0)
    assert deviation == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bow", [-0.04, 0.04, -0.5, 0.1])
def test_bowed_path_reads_its_bow(bow):
    secant, slopes, deviation = osc.linearity(SWEEP, bowed(bow), 0.175, 0.475)
    assert secant == pytest.approx(1.2e9, rel=1e-9, abs=0)
    assert slopes[0] == pytest.approx(1.2e9 * (1 - bow), rel=1e-9, abs=0)
    assert slopes[-1] == pytest.approx(1.2e9 * (1 + bow), rel=1e-9, abs=0)
    assert deviation == pytest.approx(100 * abs(bow), rel=1e-6, abs=0)


def test_concave_path_flat_at_the_top():
    v = np.array(SWEEP)
    frequencies = 7e9 + 1.4e9 * (v - 0.15) - 2e9 * (v - 0.15) ** 2
    secant, slopes, deviation = osc.linearity(SWEEP, frequencies, 0.175, 0.475)
    assert secant == pytest.approx(1.4e9 - 2e9 * (0.025 + 0.325), rel=1e-9, abs=0)
    assert slopes[-1] == pytest.approx(1.4e9 - 4e9 * 0.325, rel=1e-9, abs=0)
    assert deviation == pytest.approx(100 * 0.6e9 / 0.7e9, rel=1e-9, abs=0)


def test_linearity_refuses_a_sweep_it_cannot_judge():
    with pytest.raises(MeasurementError, match="0.175"):
        osc.linearity((0.15, 0.2, 0.3, 0.475, 0.5), [1, 2, 3, 4, 5], 0.175, 0.475)
    with pytest.raises(MeasurementError, match="beyond"):
        osc.linearity((0.175, 0.25, 0.3, 0.475, 0.5), [1, 2, 3, 4, 5], 0.175, 0.475)
    with pytest.raises(MeasurementError, match="rising"):
        osc.linearity(SWEEP[::-1], bowed(0.0), 0.175, 0.475)
    with pytest.raises(MeasurementError, match="one frequency"):
        osc.linearity(SWEEP, bowed(0.0)[:-1], 0.175, 0.475)
    with pytest.raises(MeasurementError, match="rising"):
        osc.linearity(SWEEP, np.append(bowed(0.0)[:-1], np.nan), 0.175, 0.475)


# output duty

def ramp_wave(time, period, high, edge, delay=0.0, vdd=0.7):
    """Clock of the given high time with linear edges, its rise starting at delay in every period."""
    t = np.mod(time - delay, period)
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - high) / edge, 0, 1)
    return vdd * (rise - fall)


def test_duty_of_two_complementary_waves():
    period, time = 125e-12, np.arange(0, 2e-9, 0.25e-12)
    positive = ramp_wave(time, period, 0.45 * period, 12e-12, delay=7e-12)
    negative = 0.7 - ramp_wave(time, period, 0.45 * period, 12e-12, delay=10e-12)
    assert osc.duty(time, positive, negative, 0.3e-9) == pytest.approx(45.0, abs=0.01)
    assert osc.duty(time, negative, positive, 0.3e-9) == pytest.approx(55.0, abs=0.01)


def test_duty_refuses_garbled_waves():
    period, time = 125e-12, np.arange(0, 2e-9, 0.25e-12)
    positive = ramp_wave(time, period, 0.45 * period, 12e-12)
    negative = 0.7 - positive
    with pytest.raises(MeasurementError, match="every time point"):
        osc.duty(time, positive[:-1], negative, 0.3e-9)
    broken = positive.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        osc.duty(time, broken, negative, 0.3e-9)
    with pytest.raises(MeasurementError, match="whole output cycles"):
        osc.duty(time, positive, negative, 1.6e-9)
    with pytest.raises(MeasurementError, match="whole output cycles"):
        osc.duty(time, np.zeros_like(time), negative, 0.3e-9)


# band and tune for a target

def test_tune_for_lands_in_the_band_nearest_mid_range():
    table = regular_table()
    row, vtune = osc.tune_for(table, VTUNES, 8.0e9 + 50e6)
    assert osc.table_frequency(table, VTUNES, row, vtune) == pytest.approx(8.05e9, rel=1e-12, abs=0)
    # bands 29 and 30 both reach 8.05 GHz, at 0.478 and 0.259 V
    assert (row, vtune) == (30, pytest.approx(0.15 + 0.35 * 50 / 160, rel=1e-12, abs=0))
    with pytest.raises(MeasurementError, match="no band reaches"):
        osc.tune_for(table, VTUNES, 20e9)
    with pytest.raises(MeasurementError, match="outside"):
        osc.table_frequency(table, VTUNES, 3, 0.6)


# netlists with mismatch

CELL = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ pulls down
Np y a vdd vdd pmos_lvt l=20n nfin=2
Cw y vss {cwire*wscale}
.ends
"""


def test_every_transistor_gets_an_offset_before_its_comment():
    text, count = osc.with_mismatch(CELL, 0.015)
    lines = text.splitlines()
    assert count == 2
    assert lines[1] == "Nn y a vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.015,1)} $ pulls down"
    assert lines[2] == "Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,0.015,1)}"
    assert lines[3] == "Cw y vss {cwire*wscale}"
    with pytest.raises(MeasurementError, match="already"):
        osc.with_mismatch(text, 0.015)


def test_includes_are_expanded_from_their_own_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inv.sp").write_text(CELL)
    (tmp_path / "cells" / "all.sp").write_text('* cells\n.include "inv.sp"\n')
    (tmp_path / "top.sp").write_text(".include cells/all.sp\n")
    assert osc.expand_includes(tmp_path / "top.sp") == "* cells\n" + CELL
    (tmp_path / "bad.sp").write_text(".include missing.sp\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        osc.expand_includes(tmp_path / "bad.sp")


def test_seeded_header_replaces_the_seed():
    header = "* tt\n.include models.pm\n.OPTION SEED = 1 \n.temp 25\n"
    assert osc.seeded_header(header, 7) == ".option seed=7\n* tt\n.include models.pm\n\n.temp 25\n"
    for seed in (0, 2.5, "3"):
        with pytest.raises(MeasurementError):
            osc.seeded_header(header, seed)


def test_devices_of_one_subcircuit_and_their_draws():
    text = CELL + ".subckt other a\nNx a a 0 0 nmos_lvt\n.ends\n"
    assert osc.subckt_devices(text, "inv") == ["nn", "np"]
    with pytest.raises(MeasurementError, match="no subcircuit"):
        osc.subckt_devices(text, "ring")
    log = "@n.xring.nn[delvtrand] = -1.2e-02\nnoise\n@n.xring.np[delvtrand] = 3.5e-03\n"
    assert osc.draws(log, ["xring.nn", "xring.np"]) == pytest.approx([-0.012, 0.0035], rel=1e-6, abs=0)
    with pytest.raises(MeasurementError, match="no offset"):
        osc.draws(log, ["xring.nk"])
    with pytest.raises(MeasurementError, match="not a number"):
        osc.draws(log.replace("3.5e-03", "3.5e-0x"), ["xring.np"])


def offsets_drawn(folder, seed):
    cells, _ = osc.with_mismatch(CELL, 0.015)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = osc.seeded_header(f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n", seed)
    (folder / ".spiceinit").write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    names = [f"{instance}.{device}" for instance in ("x1", "x2") for device in ("nn", "np")]
    (folder / "draws.sp").write_text("\n".join([
        "* offsets drawn for two inverters", header, ".param cwire=0.15f wscale=1", cells,
        "Vdd vdd 0 0.7", "X1 a y vdd 0 inv", "X2 y z vdd 0 inv", "Va a 0 0.3",
        ".control", "set num_threads=1", "op", *[f"print @n.{name}[delvtrand]" for name in names], ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return osc.draws(result.stdout + result.stderr, names)


def test_ngspice_draws_each_device_and_seed_apart_and_repeats_a_seed(tmp_path):
    first = offsets_drawn(tmp_path, 3)
    again = offsets_drawn(tmp_path, 3)
    other = offsets_drawn(tmp_path, 4)
    assert np.unique(first).size == 4
    assert np.array_equal(first, again)
    assert not np.any(np.isclose(first, other, rtol=0, atol=1e-9))
    assert np.all(np.abs(np.concatenate([first, other])) < 0.1)


# pass sweep plan

def test_pass_plan_steps_band_and_tune_in_passes():
    ns = 1e-9
    bands, tunes, windows, stop = osc.pass_plan([0, 1, 2, 3], (0.15, 0.5), 1 * ns, 3 * ns,
                                                lambda code: 0.1 * ns * (osc.cleared_bits(code) + 1),
                                                lambda code: 0.2 * ns, 0.0)
    assert [code for _, code in bands] == [0, 1, 2, 3, 0, 1, 2, 3]
    assert [round(t / ns, 9) for t, _ in bands] == [1, 4.2, 4.5, 4.9, 5.2, 8.4, 8.7, 9.1]
    assert [(round(t / ns, 9), v) for t, v in tunes] == [(1, 0.15), (5.2, 0.5)]
    # code 0 at both tune voltages, then code 1, in rising tune voltage
    assert [tuple(round(t / ns, 9) for t in window) for window in windows[:4]] == [(4, 4.2), (8.2, 8.4), (4.3, 4.5),
                                                                                   (8.5, 8.7)]
    assert stop == pytest.approx(9.4 * ns, rel=1e-12, abs=0)


def test_pass_plan_waits_longer_after_a_jump():
    ns = 1e-9
    bands, _, windows, _ = osc.pass_plan([14, 15, 30, 31], (0.15,), 0.0, 2 * ns, lambda code: 0.5 * ns,
                                         lambda code: 1 * ns, 0.0)
    assert [round(t / ns, 9) for t, _ in bands] == [0, 3, 4.5, 7.5]
    assert [round(start / ns, 9) for start, _ in windows] == [2, 3.5, 6.5, 8]
    with pytest.raises(MeasurementError, match="codes and tune"):
        osc.pass_plan([], (0.15,), 0.0, ns, lambda code: ns, lambda code: ns, 0.0)


@pytest.mark.parametrize("code, cleared", [(1, 0), (2, 1), (3, 0), (16, 4), (32, 5), (48, 4), (63, 0)])
def test_cleared_bits(code, cleared):
    assert osc.cleared_bits(code) == cleared


@pytest.mark.parametrize("code", [0, -3, 2.0])
def test_cleared_bits_needs_a_code_below(code):
    with pytest.raises(MeasurementError):
        osc.cleared_bits(code)


# overlap of chosen pairs

def test_pair_overlaps_of_a_regular_bank_in_the_order_asked():
    table = regular_table()
    codes = [14, 15, 16, 17, 46, 47]
    shares = osc.pair_overlaps(table[codes], codes, VTUNES, 0.325, [(15, 16), (46, 47), (14, 15)])
    assert shares == pytest.approx(np.full(3, (SPAN - STEP) / STEP), rel=1e-9, abs=0)


def test_pair_overlaps_of_a_halved_bit():
    # bit 4 of half its weight: 15 to 16 steps down by 7 steps, 31 to 32 up by 9
    bank = np.array([code - 8 * (code >> 4 & 1) for code in range(64)], dtype=float)
    table = np.column_stack([5.0e9 + STEP * bank + SPAN * (v - 0.15) / 0.35 for v in VTUNES])
    codes = [15, 16, 31, 32]
    low, high = osc.pair_overlaps(table[codes], codes, VTUNES, 0.325, [(15, 16), (31, 32)])
    assert low == pytest.approx((SPAN + 7 * STEP) / (-7 * STEP), rel=1e-9, abs=0)
    assert high == pytest.approx((SPAN - 9 * STEP) / (9 * STEP), rel=1e-9, abs=0)


def test_pair_overlaps_refuses_pairs_it_does_not_hold():
    table = regular_table()[[14, 15, 16]]
    for pairs in ([(15, 17)], [(16, 17)], []):
        with pytest.raises(MeasurementError):
            osc.pair_overlaps(table, [14, 15, 16], VTUNES, 0.325, pairs)
    with pytest.raises(MeasurementError, match="rows"):
        osc.pair_overlaps(table, [14, 15], VTUNES, 0.325, [(14, 15)])
    flat = table.copy()
    flat[1, 1] = flat[0, 1]
    with pytest.raises(MeasurementError, match="same frequency"):
        osc.pair_overlaps(flat, [14, 15, 16], VTUNES, 0.325, [(14, 15)])


# decks at the bench's time step

DECK = """* deck
Vsupply vdd 0 0.7
Vrefsrc refsrc 0 PULSE(0 0.7 1e-9 30p 30p 2e-9 4e-9)
Vb0 b0 0 PWL(0 0 1e-9 0 1.01e-9 0.7)
Vforce force 0 0
Rload b0 0 1meg
.control
tran 2p 5.000000e-09 0 2p
.endc
"""


def test_deck_at_the_time_step():
    lines = bench.with_step(DECK, "4p").splitlines()
    assert lines == DECK.replace("tran 2p 5.000000e-09 0 2p", "tran 4p 5.000000e-09 0 4p").splitlines()
    with pytest.raises(bench.BenchError, match="no transient"):
        bench.with_step(DECK.replace("tran 2p", "tran 1p"), "4p")


def test_deck_with_current_sources_drives_gates_through_one_ohm():
    lines = bench.with_current_sources(DECK).splitlines()
    assert lines[1:3] == DECK.splitlines()[1:3]
    assert lines[3:5] == ["Ib0 0 b0 PWL(0 0 1e-9 0 1.01e-9 0.7)", "Rb0 b0 0 1"]
    assert lines[5:7] == ["Iforce 0 force 0", "Rforce force 0 1"]
    assert lines[7:] == DECK.splitlines()[5:]
    with pytest.raises(bench.BenchError, match="named after"):
        bench.with_current_sources(DECK.replace("Rload", "Rforce"))


class FakeBench:
    """Stands in for the simulator: each run writes the next log of logs and fails if it holds a failure."""

    def __init__(self, folder, logs):
        self.folder, self.logs, self.runs = folder, list(logs), []

    def run(self, name, text, waves):
        log = self.logs.pop(0)
        self.runs.append((name, re.search(r"(?m)^tran (\S+) ", text).group(1), "gminsteps=0" in text))
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        (self.folder / name / f"{name}.log").write_text(log)
        if RUN_FAILED.search(log):
            raise bench.BlockError(f"ngspice run {name} failed: {log}")
        return ["waves"]


COLLAPSE = "doAnalyses: TRAN:  Timestep too small; time = 2.07e-09"
UNFOUND = ("Error: Transient op failed, timestep too small\n"
           "Error: The operating point could not be simulated successfully.")
LOOP_DECK = DECK.replace("Rload b0 0 1meg", "Rload b0 0 1meg\n.option method=trap\n.option rshunt=1e9")


@pytest.fixture
def first_step(monkeypatch):
    monkeypatch.setattr(bench, "step_index", 0)
    monkeypatch.setattr(bench, "sources_first", False)


def test_run_deck_moves_to_a_smaller_step_after_a_collapse_and_keeps_it(tmp_path, first_step):
    fake = FakeBench(tmp_path, [COLLAPSE, "", ""])
    assert bench.run_deck(fake, "bands", LOOP_DECK, {}) == (["waves"], "bands_3p")
    assert bench.run_deck(fake, "tune", LOOP_DECK, {}) == (["waves"], "tune")
    assert fake.runs == [("bands", "4p", False), ("bands_3p", "3p", False), ("tune", "3p", False)]


def test_run_deck_goes_to_source_stepping_once_a_run_needed_it(tmp_path, first_step):
    fake = FakeBench(tmp_path, ["Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed", ""])
    bench.run_deck(fake, "bands", LOOP_DECK, {})
    bench.run_deck(fake, "tune", LOOP_DECK, {})
    assert [sources for _, _, sources in fake.runs] == [False, False]
    fake = FakeBench(tmp_path, ["Note: Starting true gmin stepping\nNote: Source stepping completed", ""])
    bench.run_deck(fake, "bands", LOOP_DECK, {})
    bench.run_deck(fake, "tune", LOOP_DECK, {})
    assert [sources for _, _, sources in fake.runs] == [False, True]


def test_run_deck_finds_an_unfound_point_with_gmin_stepping(tmp_path, first_step, monkeypatch):
    monkeypatch.setattr(bench, "sources_first", True)
    fake = FakeBench(tmp_path, [UNFOUND, ""])
    assert bench.run_deck(fake, "duty", LOOP_DECK, {}) == (["waves"], "duty_gmin")
    assert fake.runs == [("duty", "4p", True), ("duty_gmin", "4p", False)]
    fake = FakeBench(tmp_path, [UNFOUND, UNFOUND])
    with pytest.raises(bench.BlockError):
        bench.run_deck(fake, "duty", LOOP_DECK, {})
    assert bench.step_index == 0


def test_run_deck_gives_up_at_the_smallest_step_and_at_a_set_step(tmp_path, first_step):
    fake = FakeBench(tmp_path, [COLLAPSE, COLLAPSE, COLLAPSE])
    with pytest.raises(bench.BlockError, match="Timestep too small"):
        bench.run_deck(fake, "bands", LOOP_DECK, {})
    assert [step for _, step, _ in fake.runs] == ["4p", "3p", "2p"]
    fake = FakeBench(tmp_path, [COLLAPSE])
    with pytest.raises(bench.BlockError):
        bench.run_deck(fake, "tune_7g", LOOP_DECK, {}, step="2p")
    fake = FakeBench(tmp_path, ["Error: no such vector v(n1)"])
    with pytest.raises(bench.BlockError, match="no such vector"):
        bench.run_deck(fake, "top", LOOP_DECK, {})
