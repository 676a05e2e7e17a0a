import re
from pathlib import Path

import numpy as np
import pytest

from lovsa import deck

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
PERIOD = 4e-9


def rising_starts(source):
    values = [float(word) for word in re.search(r"PWL\((.*)\)", source).group(1).split()]
    points = np.array(values).reshape(-1, 2)
    starts = [points[i, 0] for i in range(1, len(points) - 1) if points[i, 1] == 0 and points[i + 1, 1] == VDD]
    return np.array(starts)


def test_reference_without_a_step_is_a_pulse():
    source = deck.reference_source(VDD, 7e-9, PERIOD, 100e-9)
    assert source == f"PULSE(0 {VDD} 7.000000e-09 30p 30p 1.970000e-09 4.000000e-09)"


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_reference_step_moves_every_edge_from_its_own(shift):
    starts = rising_starts(deck.reference_source(VDD, 7e-9, PERIOD, 80e-9, phase_step=(3, shift)))
    expected = 7e-9 + PERIOD * np.arange(starts.size)
    expected[3:] += shift
    assert starts.size == 19
    assert np.allclose(starts, expected, rtol=0, atol=1e-16)


@pytest.mark.parametrize("step", [(0, 3e-12), (30, 3e-12), (3, 1.5e-9)])
def test_reference_step_that_does_not_fit_is_refused(step):
    with pytest.raises(ValueError):
        deck.reference_source(VDD, 7e-9, PERIOD, 80e-9, phase_step=step)


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_prescaler_instance_brings_out_the_stage_copies_with_wire_loads():
    line = deck.INSTANCES["prescaler"].format(cell="prescaler").split()
    nodes = line[1:-1]
    assert nodes == ["n2", "s0", "s1", "s2", "s3", "sc1", "sc2", "sc3", "vdd", "0"]
    for cell, path in (("prescaler", ROOT / "analog" / "prescaler.sp"),
                       ("beh_prescaler", ROOT / "benches" / "behavioural.sp")):
        assert len(subckt_ports(path, cell)) == len(nodes)
    for net in ("sc1", "sc2", "sc3", "s3"):
        assert net in deck.NETS
    assert deck.NETS.count("sc1") == 1


def test_subckt_ports_reject_a_missing_cell(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(AssertionError):
        subckt_ports(netlist, "prescaler")
