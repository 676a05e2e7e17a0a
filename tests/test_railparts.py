import re

import numpy as np
import pytest

from conftest import ROOT
from lovsa import railparts
from lovsa.railparts import RailPartsError

DECK_PARTS = {"reference": "reference", "filter": "filter resistor", "amp": "amplifier", "divider": "divider"}


def vectors():
    """Two frequencies of a small .noise result, with ngspice's per-component vectors beside two devices."""
    return {
        "frequency": [1e4, 1e6],
        "onoise_spectrum": [9e-9, 9e-9],
        "inoise_spectrum": [1e-3, 1e-3],
        "onoise_n.xbias.xgap3.nhigh": [3e-9, 1e-9],
        "onoise_n.xbias.xgap3.nhigh_1overf": [2.9e-9, 0.2e-9],
        "onoise_n.xbias.xgap3.nhigh_id": [0.5e-9, 0.9e-9],
        "onoise_r.xbias.rg2": [4e-9, 2e-9],
        "onoise_r.xbias.rg2_thermal": [4e-9, 2e-9],
        "onoise_r.xbias.rvstab": [1e-9, 0.5e-9],
        "onoise_n.xbias.xra1.nfb": [2e-9, 2e-9],
        "onoise_n.xbias.nrpass": [1e-9, 1e-9],
        "onoise_r.xbias.rrtop": [3e-9, 0.3e-9],
        "onoise_r.xbias.rrbottom": [4e-9, 0.4e-9],
        "onoise_n.xbias.nvrefn": [6e-9, 6e-9],
    }


def test_known_vectors_sum_into_their_parts():
    sums = railparts.split(vectors(), "Xbias")
    assert set(sums) == set(railparts.NAMES)
    assert np.allclose(sums["reference"], [25e-18, 5e-18], rtol=1e-12, atol=0)
    assert np.allclose(sums["filter resistor"], [1e-18, 0.25e-18], rtol=1e-12, atol=0)
    assert np.allclose(sums["amplifier"], [5e-18, 5e-18], rtol=1e-12, atol=0)
    assert np.allclose(sums["divider"], [25e-18, 0.25e-18], rtol=1e-12, atol=0)
    assert np.allclose(sums["other"], [36e-18, 36e-18], rtol=1e-12, atol=0)


def test_components_count_only_beside_their_device():
    alone = {"onoise_n.xbias.nkick_id": [2e-9]}
    assert np.allclose(railparts.split(alone, "xbias")["other"], [4e-18])


@pytest.mark.parametrize("device, part", [
    ("xgap16.nlow", "reference"), ("xgm4.ndiode", "reference"), ("rg3", "reference"), ("ndrive", "reference"),
    ("nbias", "reference"), ("rgsdrive", "reference"), ("rvstab", "filter resistor"),
    ("nbypassp", "filter resistor"), ("xra4.nout", "amplifier"), ("rrtail", "amplifier"), ("nrpass", "amplifier"),
    ("rrail", "amplifier"), ("rrtop", "divider"), ("rrbottom", "divider"), ("nvrefn", "other"),
    ("xda1.nfb", "other"), ("rg12", "other"), ("nbiasx", "other"), ("rvstab2", "other"), ("ntimer1n", "other"),
])
def test_devices_map_onto_parts(device, part):
    assert railparts.part_of(device) == part
    assert railparts.part_of(device.upper()) == part


def test_a_vector_outside_the_instance_is_refused():
    outside = vectors() | {"onoise_n.xring.nstage1": [1e-9, 1e-9]}
    with pytest.raises(RailPartsError, match="outside"):
        railparts.split(outside, "xbias")


def test_a_longer_instance_name_is_outside():
    with pytest.raises(RailPartsError, match="outside"):
        railparts.split({"onoise_r.xbias2.rvstab": [1e-9]}, "xbias")


@pytest.mark.parametrize("given", [{}, {"frequency": [1e4], "onoise_spectrum": [1e-9]}])
def test_a_set_without_devices_is_refused(given):
    with pytest.raises(RailPartsError, match="no noise vector"):
        railparts.split(given, "xbias")


@pytest.mark.parametrize("values", [["1e-9", "abc"], [np.nan], [[1e-9], [2e-9]]])
def test_garbled_values_are_refused(values):
    with pytest.raises(RailPartsError):
        railparts.split({"onoise_r.xbias.rvstab": values}, "xbias")


def test_vectors_of_unequal_length_are_refused():
    with pytest.raises(RailPartsError, match="points"):
        railparts.split({"onoise_r.xbias.rvstab": [1e-9, 1e-9], "onoise_r.xbias.rg1": [1e-9]}, "xbias")


def block_devices():
    """Instance names of the bias subcircuit that make noise (transistors, resistors, subcircuits)."""
    text = (ROOT / "analog" / "bias.sp").read_text().lower()
    body = re.search(r"^\.subckt bias .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL).group(1)
    return [line.split()[0] for line in body.splitlines() if line[:1] in ("n", "r", "x")]


def deck_devices():
    """Devices named in the bias testbench's noise sums, by the part the testbench adds them to."""
    text = (ROOT / "benches" / "bias_tb.sp").read_text().lower()
    found = {}
    for part, expression in re.findall(r"^\s*let (reference|filter|amp|divider) = (.*)$", text, re.MULTILINE):
        for device in re.findall(r"onoise_[a-z]+\.xdut\.([a-z0-9_.{}$]+)\^2", expression):
            found[device.replace("{$unit}", "1")] = DECK_PARTS[part]
    return found


def test_the_testbench_sums_each_device_into_its_part():
    listed = deck_devices()
    assert len(listed) > 20
    for device, part in listed.items():
        assert railparts.part_of(device) == part, device


def test_every_rail_device_of_the_block_is_in_the_testbench():
    listed = {device.split(".")[0] for device in deck_devices()}
    for device in block_devices():
        if railparts.part_of(device) != "other":
            assert re.sub(r"^(xgap|xgm|xra)\d+$", r"\g<1>1", device) in listed, device
