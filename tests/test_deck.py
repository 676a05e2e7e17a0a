from pathlib import Path

import pytest

from lovsa import deck

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
PERIOD = 4e-9


def test_reference_is_a_pulse_with_30_ps_edges():
    source = deck.reference_source(VDD, 7e-9, PERIOD)
    assert source == f"PULSE(0 {VDD} 7.000000e-09 30p 30p 1.970000e-09 4.000000e-09)"


def loop_text(**settings):
    kinds = {block: "tx" for block in deck.BLOCKS}
    return deck.loop_deck("header.spice", "cells.spice", kinds, band=40, trim=128, vtune=0.33, ref_delay=20e-9,
                          stop=40e-9, vdd=VDD, **settings)


def test_rail_start_sets_both_nodes_once():
    text = loop_text(rail={"vring": 0.5436, "xbias.rgate": 0.4926})
    lines = [line for line in text.splitlines() if line.startswith(".ic") and "vring" in line]
    assert lines == [".ic v(vring)=0.543600 v(xbias.rgate)=0.492600"]


def test_a_deck_without_a_rail_start_has_none():
    assert "v(xbias.rgate)" not in loop_text()


@pytest.mark.parametrize("rail", [{"vring": 0.5436}, {"vring": 0.5436, "xbias.rgate": 0.49, "vstab": 0.35}])
def test_a_rail_start_missing_a_node_or_with_another_is_refused(rail):
    with pytest.raises(ValueError):
        loop_text(rail=rail)


def test_a_rail_start_on_the_behavioural_bias_is_refused():
    kinds = {block: "tx" for block in deck.BLOCKS}
    kinds["bias"] = "beh"
    with pytest.raises(ValueError):
        deck.loop_deck("header.spice", "cells.spice", kinds, band=40, trim=128, vtune=0.33, ref_delay=20e-9,
                       stop=40e-9, vdd=VDD, rail={"vring": 0.5436, "xbias.rgate": 0.4926})


def test_saved_vectors_replace_the_default_in_save_and_wrdata():
    text = loop_text(saved=["v(n1)", "v(vring)"])
    assert "save v(n1) v(vring)\n" in text
    assert "wrdata waves.txt v(n1) v(vring)\n" in text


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
