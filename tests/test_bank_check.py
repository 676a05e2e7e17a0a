import numpy as np
import pytest

import bank_check
import osc as bench
from lovsa import osc

STEP = 100e6
SPAN = 160e6
ROOT_LIMITS = bank_check.LIMITS


def bank_table(codes, bit4_units=16):
    """Band frequencies of a bank whose bit 4 has bit4_units unit cells, each unit one step."""
    units = np.array([code - (16 - bit4_units) * (code >> 4 & 1) for code in codes], dtype=float)
    return np.column_stack([5.0e9 + STEP * units + SPAN * (v - 0.15) / 0.35 for v in bench.BAND_VTUNE])


def measured(codes, table):
    """Table read back from ring edges at the check's own sweep windows."""
    _, _, windows, _ = osc.pass_plan(codes, bench.BAND_VTUNE, bench.SWEEP_START_S, bench.PASS_SETTLE_S,
                                     bench.band_settle, lambda code: bench.BAND_PERIODS * bench.ceiling(code),
                                     bench.EDGE_GUARD_S)
    edges = []
    for (start, stop), frequency in zip(windows, table.reshape(-1)):
        edges += list(np.arange(start + 1e-12, stop, 1 / frequency))
    return osc.point_table(np.array(edges), windows, codes, bench.BAND_VTUNE, least=2)


def test_limit_is_the_specifications_least_overlap():
    assert bank_check.overlap_limit(ROOT_LIMITS) == 25


def test_limit_refused_when_missing_or_garbled(tmp_path):
    with pytest.raises(bank_check.CheckError, match="cannot read"):
        bank_check.overlap_limit(tmp_path / "missing.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[spec]\nname = 'band_overlap'\n")
    with pytest.raises(bank_check.CheckError, match="cannot read"):
        bank_check.overlap_limit(broken)
    for text in ("[[spec]]\nname = 'band_low'\nmax = 6.0\n", "[[spec]]\nname = 'band_overlap'\nmin = 'x'\n",
                 "[[spec]]\nname = 'band_overlap'\nmin = 25\n[[spec]]\nname = 'band_overlap'\nmin = 30\n"):
        other = tmp_path / "other.toml"
        other.write_text(text)
        with pytest.raises(bank_check.CheckError, match="no single"):
            bank_check.overlap_limit(other)


def test_pairs_cover_the_bit4_steps_and_their_neighbours():
    pairs = bank_check.adjacent_pairs(bank_check.GROUPS)
    assert len(pairs) == 9
    assert {(15, 16), (31, 32), (47, 48)} <= set(pairs)
    assert all(high == low + 1 for low, high in pairs)


def test_regular_bank_passes_and_halved_bit4_fails():
    codes = [code for group in bank_check.GROUPS for code in group]
    pairs = bank_check.adjacent_pairs(bank_check.GROUPS)

    shares = osc.pair_overlaps(measured(codes, bank_table(codes)), codes, bench.BAND_VTUNE, bench.MID_VTUNE, pairs)
    assert 100 * shares == pytest.approx(np.full(9, 100 * (SPAN - STEP) / STEP), abs=0.01)
    assert bank_check.judge(pairs, shares, 25)[0] == []

    shares = osc.pair_overlaps(measured(codes, bank_table(codes, 8)), codes, bench.BAND_VTUNE, bench.MID_VTUNE,
                               pairs)
    below, least = bank_check.judge(pairs, shares, 25)
    assert below == [(15, 16), (31, 32), (47, 48)]
    # 31 to 32 leaves a gap of 9 steps less the span, 15 to 16 and 47 to 48 step down by 7
    assert 100 * shares[pairs.index((31, 32))] == pytest.approx(100 * (SPAN - 9 * STEP) / (9 * STEP), abs=0.01)
    assert 100 * shares[pairs.index((15, 16))] == pytest.approx(-100 * (SPAN + 7 * STEP) / (7 * STEP), abs=0.01)
    assert pairs[least] in ((15, 16), (47, 48))


@pytest.mark.parametrize("shares, least", [([0.6, 0.2, 0.5], 1), ([0.2, 0.6, 0.5], 0), ([0.5, 0.6, 0.2], 2)])
def test_judge_finds_the_least_in_any_order(shares, least):
    pairs = [(14, 15), (15, 16), (16, 17)]
    below, found = bank_check.judge(pairs, shares, 25)
    assert found == least
    assert below == [pairs[least]]
    assert bank_check.judge(pairs, shares, 10)[0] == []


def test_judge_refuses_overlaps_that_do_not_fit():
    pairs = [(14, 15), (15, 16)]
    for shares in ([0.6], [0.6, float("nan")], []):
        with pytest.raises(bank_check.CheckError):
            bank_check.judge(pairs, shares, 25)


def test_unknown_corner_has_no_header(tmp_path):
    with pytest.raises(bank_check.CheckError, match="no header"):
        bank_check.corner_files(tmp_path, "nokit")
    header, netlist, vdd = bank_check.corner_files(tmp_path, "ss")
    assert vdd == 0.665
    assert ".include" in netlist.read_text() and "ring.sp" in netlist.read_text()
    assert "7nm_SS.pm" in header.read_text()
