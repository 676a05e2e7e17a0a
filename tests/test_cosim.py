import re
from pathlib import Path

import numpy as np
import pytest

from lovsa import cosim
from lovsa.cosim import CosimError

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def count_columns(values, times, vdd=VDD):
    """Count outputs holding each value from its time on, as dac_bridge levels."""
    columns = {}
    for k, node in enumerate(cosim.COUNT_NODES):
        levels = np.array([vdd if value >> k & 1 else 0.0 for value in values])
        columns[f"v({node})"] = np.repeat(levels, 2)
    edges = np.repeat(np.asarray(times, dtype=float), 2)
    edges[1::2] += 0.99e-9
    return edges, columns


def test_decode_counts_reads_each_bit_with_its_weight():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    edges, columns = count_columns([32, 31, 33, 1], times)
    counts = cosim.decode_counts(edges, columns, np.array(times), VDD, delay=0.1e-9)
    assert list(counts) == [32, 31, 33, 1]


def test_decode_counts_rejects_a_level_between_the_rails_and_a_missing_bit():
    times = [0.0, 1e-9]
    edges, columns = count_columns([32, 32], times)
    columns["v(count3)"] = np.full(edges.size, VDD / 2)
    with pytest.raises(CosimError):
        cosim.decode_counts(edges, columns, np.array(times), VDD, delay=0.1e-9)
    edges, columns = count_columns([32, 32], times)
    del columns["v(count0)"]
    with pytest.raises(CosimError):
        cosim.decode_counts(edges, columns, np.array(times), VDD, delay=0.1e-9)
    with pytest.raises(CosimError):
        cosim.decode_counts(edges, count_columns([32, 32], times)[1], np.array([]), VDD)


def test_host_writes_end_with_the_enable_and_fit_the_burst():
    writes = cosim.host_writes(46, 113, True)
    assert [write for _, write in writes] == [(cosim.CTRL, cosim.MANUAL), (cosim.BAND, 46), (cosim.TRIM, 113),
                                             (cosim.CTRL, cosim.MANUAL | cosim.ENABLE)]
    assert writes[-1][0] < cosim.BURST_END
    assert cosim.host_writes(46, 113, False)[-1][1] == (cosim.CTRL, cosim.MANUAL)
    with pytest.raises(CosimError):
        cosim.host_writes(64, 113, True)
    with pytest.raises(CosimError):
        cosim.host_writes(46, 256, True)


def pwl_points(line):
    values = [float(token) for token in line[line.index("PWL(") + 4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_host_sources_hold_each_write_around_its_edge():
    writes = cosim.host_writes(46, 113, True)
    lines = {line.split()[0]: line for line in cosim.host_sources(writes, VDD)}
    for line in lines.values():
        times, _ = pwl_points(line)
        assert np.all(np.diff(times) > 0)
    times, levels = pwl_points(lines["Vreg_we"])
    for edge, _ in writes:
        assert np.interp(edge, times, levels) == pytest.approx(VDD, rel=1e-6, abs=0)
    # band 46 is 101110, so address bit 1 and data bit 5 are high at the band write
    band_edge = writes[1][0]
    for name, expected in (("Vreg_a1", VDD), ("Vreg_a0", 0.0), ("Vreg_w5", VDD), ("Vreg_w0", 0.0)):
        times, levels = pwl_points(lines[name])
        assert np.interp(band_edge, times, levels) == pytest.approx(expected, rel=1e-6, abs=0)


def wrapper_ports(text):
    """Wrapper port of lovsa_ctrl mapped to its bits of din, most significant first."""
    ports = {}
    for port, high, low in re.findall(r"\.(\w+)\s*\(din\[(\d+)(?::(\d+))?\]\)", text):
        ports[port] = list(range(int(high), int(low or high) - 1, -1))
    width = re.search(r"input\s+wire\s+\[(\d+):0\]\s+din", text)
    if not ports or not width:
        raise ValueError("no din port map in the wrapper")
    return ports, int(width.group(1)) + 1


def test_inputs_follow_the_wrapper_bit_for_bit():
    ports, width = wrapper_ports((ROOT / "rtl" / "lovsa_cosim.v").read_text())
    assert width == len(cosim.INPUTS) == 30
    names = {"rst_n": ["rst_n"], "refclk": ["refclk"], "stage": ["s3", "s2", "s1", "s0"],
             "stage_copy": ["sc3", "sc2", "sc1"], "reg_we": ["reg_we"], "reg_re": ["reg_re"],
             "reg_addr": [f"reg_a{k}" for k in (2, 1, 0)], "reg_wdata": [f"reg_w{k}" for k in range(15, -1, -1)]}
    assert set(ports) == set(names)
    for port, bits in ports.items():
        # INPUTS lists din from its most significant bit
        assert [cosim.INPUTS[width - 1 - bit] for bit in bits] == names[port], port


def test_wrapper_ports_reject_a_text_without_din():
    with pytest.raises(ValueError):
        wrapper_ports("module lovsa_cosim (input wire clock);")
