import math
from pathlib import Path

import numpy as np
import pytest

from lovsa import loopgain, loopnoise, params
from lovsa.loopnoise import LoopNoiseError
from noise import phase_noise as pn
from noise.phase_noise import NoiseError

CASES = Path(__file__).parent / "cases"
K_BOLTZMANN = pn.BOLTZMANN_J_PER_K
OFFSETS = np.logspace(3, 9, 61)
# white out to past 400 reference harmonics
FLAT = np.logspace(2, 11.2, 93)


def terms(**change):
    values = dict(kpd_v_per_rad=0.5, gm_a_per_v=13e-6, pulse_share=0.45, kvco_hz_per_v=0.5e9, r_filter_ohm=10e3,
                  c1_f=12.2e-12, c2_f=0.12e-12, delay_s=1e-9)
    values.update(change)
    return loopgain.LoopParameters(**values)


# filter resistor
def test_resistor_below_the_c2_pole_is_4ktr_times_the_capacitor_share():
    low = loopnoise.resistor_tune_density(10e3, 12.2e-12, 0.12e-12, 300.0, np.array([1.0, 10.0]))
    expected = 4 * K_BOLTZMANN * 300 * 10e3 * (12.2 / 12.32) ** 2
    assert low == pytest.approx([expected, expected], rel=1e-6, abs=0)


def test_resistor_above_the_c2_pole_falls_as_one_over_f_squared():
    high = loopnoise.resistor_tune_density(10e3, 12.2e-12, 0.12e-12, 300.0, np.array([1e11, 1e12]))
    expected = 4 * K_BOLTZMANN * 300 * 10e3 / (2 * math.pi * np.array([1e11, 1e12]) * 10e3 * 0.12e-12) ** 2
    assert high == pytest.approx(expected, rel=1e-4, abs=0)
    assert high[0] / high[1] == pytest.approx(100, rel=1e-4, abs=0)


def test_resistor_halves_at_the_c2_pole_and_tells_c1_from_c2():
    pole = (12.32e-12) / (2 * math.pi * 10e3 * 12.2e-12 * 0.12e-12)
    density = loopnoise.resistor_tune_density(10e3, 12.2e-12, 0.12e-12, 300.0, np.array([1.0, pole]))
    assert density[1] / density[0] == pytest.approx(0.5, rel=1e-6, abs=0)
    swapped = loopnoise.resistor_tune_density(10e3, 0.12e-12, 12.2e-12, 300.0, np.array([1.0, 2.0]))
    assert swapped[0] < density[0] / 1000


def test_resistor_source_is_the_tune_line_of_that_density():
    source = loopnoise.resistor_source(terms(), 27.0, OFFSETS)
    sv = loopnoise.resistor_tune_density(10e3, 12.2e-12, 0.12e-12, 300.15, OFFSETS)
    assert source.path == "vco"
    assert source.s_phi == pytest.approx(0.25e18 * sv / OFFSETS ** 2, rel=1e-9, abs=0)


# gating and sampling
@pytest.mark.parametrize("share", [0.3, 0.44, 0.7])
def test_gated_white_noise_is_the_share_times_the_density(share):
    gated = loopnoise.gated_density(FLAT, np.full(FLAT.size, 2e-24), share, 250e6, np.array([1e3, 1e6]))
    assert gated == pytest.approx([share * 2e-24] * 2, rel=1e-9, abs=0)


def test_gated_flicker_is_the_share_squared_times_the_density():
    flicker = 1e-20 / FLAT
    gated = loopnoise.gated_density(FLAT, flicker, 0.3, 250e6, np.array([1e3]))
    assert gated[0] == pytest.approx(0.09 * 1e-23, rel=1e-4, abs=0)


@pytest.mark.parametrize("share", [0.0, 1.5, float("nan")])
def test_gated_share_outside_the_period_fails(share):
    with pytest.raises(NoiseError):
        loopnoise.gated_density(FLAT, np.full(FLAT.size, 1e-24), share, 250e6, np.array([1e3]))


def rolled_off(level, corner):
    return level / (1 + (FLAT / corner) ** 2)


def test_sampled_noise_folds_into_the_variance_over_half_the_reference():
    # S0 / (1 + (f/fc)^2) read at 250 MHz: sum over all k of S(k f_ref) is S0 (pi/a) coth(pi/a), a = f_ref / fc
    a = 250e6 / 1e9
    expected = 1e-18 * (math.pi / a) / math.tanh(math.pi / a)
    sampled = loopnoise.sampled_density(FLAT, rolled_off(1e-18, 1e9), 250e6, np.array([1e3]))
    assert sampled[0] == pytest.approx(expected, rel=0.01, abs=0)
    variance = 1e-18 * math.pi / 2 * 1e9
    assert sampled[0] == pytest.approx(2 * variance / 250e6, rel=0.01, abs=0)


def test_sampled_noise_that_never_rolls_off_fails():
    with pytest.raises(NoiseError):
        loopnoise.sampled_density(FLAT, np.full(FLAT.size, 1e-18), 250e6, np.array([1e3]))


def test_edge_jitter_of_a_rolled_off_timing_spectrum():
    # the folded part holds the variance above half the reference, S0 (pi fc / 2 - f_ref / 2)
    jitter = loopnoise.edge_jitter_s(FLAT, rolled_off(1e-34, 1e9), 250e6)
    assert jitter ** 2 == pytest.approx(1e-34 * (math.pi / 2 * 1e9 - 125e6), rel=0.02, abs=0)


def test_pump_source_of_white_noise():
    loop = terms()
    source = loopnoise.pump_source(FLAT, np.full(FLAT.size, 4e-24), loop, 250e6, OFFSETS)
    z = np.abs(loop.impedance(2j * math.pi * OFFSETS)) ** 2
    assert source.path == "vco"
    assert source.s_phi == pytest.approx(0.45 * 4e-24 * z * 0.25e18 / OFFSETS ** 2, rel=1e-9, abs=0)


def test_tune_density_at_low_offset_is_the_integrating_capacitance():
    density = loopnoise.tune_density(1e-24, terms().impedance, np.array([1.0, 2.0]))
    expected = 1e-24 / (2 * math.pi * np.array([1.0, 2.0]) * 12.32e-12) ** 2
    assert density == pytest.approx(expected, rel=1e-6, abs=0)


# timing
def test_timing_density_divides_by_the_slope_squared_whatever_its_sign():
    assert loopnoise.timing_density(1e-12, 5e10) == pytest.approx(4e-34, rel=1e-12, abs=0)
    assert loopnoise.timing_density(1e-12, -5e10) == pytest.approx(4e-34, rel=1e-12, abs=0)
    assert loopnoise.timing_density(1e-12, 1e11) == pytest.approx(1e-34, rel=1e-12, abs=0)


@pytest.mark.parametrize("slope", [0.0, float("nan"), float("inf")])
def test_timing_density_of_a_flat_edge_fails(slope):
    with pytest.raises(NoiseError):
        loopnoise.timing_density(1e-12, slope)


def test_refbuf_source_is_the_folded_timing_noise_times_the_ring_frequency():
    timing = rolled_off(1e-34, 1e9)
    source = loopnoise.refbuf_source(FLAT, timing, 8e9, 250e6, OFFSETS)
    folded = loopnoise.sampled_density(FLAT, timing, 250e6, OFFSETS)
    assert source.path == "input"
    assert source.s_phi == pytest.approx((2 * math.pi * 8e9) ** 2 * folded, rel=1e-9, abs=0)
    assert loopnoise.refbuf_source(FLAT, timing, 6e9, 250e6, OFFSETS).s_phi == pytest.approx(
        source.s_phi * (6 / 8) ** 2, rel=1e-9, abs=0)


def edges():
    # falls from 0.7 V at 50 V/ns from 100 ps, rises back at 25 V/ns from 300 ps
    time = np.arange(0, 500e-12, 0.5e-12)
    value = np.clip(0.7 - 50e9 * (time - 100e-12), 0, 0.7)
    value = np.where(time > 300e-12, np.clip(25e9 * (time - 300e-12), 0, 0.7), value)
    return time, value


def test_edge_slope_of_the_first_edge_after_the_start():
    time, value = edges()
    edge, slope, crossing = loopnoise.edge_slope(time, value, 0.35, 50e-12)
    assert edge == "fall"
    assert slope == pytest.approx(-50e9, rel=1e-6, abs=0)
    assert crossing == pytest.approx(107e-12, abs=1e-15)
    edge, slope, crossing = loopnoise.edge_slope(time, value, 0.35, 200e-12)
    assert edge == "rise"
    assert slope == pytest.approx(25e9, rel=1e-6, abs=0)
    assert crossing == pytest.approx(314e-12, abs=1e-15)


def test_edge_slope_without_an_edge_or_with_too_few_points_fails():
    time, value = edges()
    with pytest.raises(NoiseError):
        loopnoise.edge_slope(time, value, 0.35, 400e-12)
    with pytest.raises(NoiseError):
        loopnoise.edge_slope(time[::10], value[::10], 0.35, 50e-12)


# hold capacitance
def test_hold_capacitance_from_the_admittance():
    frequency = np.array([1e9, 4e9])
    voltage = 1 / (1e-9 + 2j * math.pi * frequency * 4e-15)
    assert loopnoise.hold_capacitance(frequency, voltage) == pytest.approx(4e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("voltage", [
    1 / (2j * math.pi * np.array([1e9, 4e9]) * np.array([4e-15, 5e-15])),
    np.array([1e-3, np.nan]),
    1 / (-2j * math.pi * np.array([1e9, 4e9]) * 4e-15),
    np.array([1e-3]),
])
def test_hold_capacitance_that_is_not_one_capacitor_fails(voltage):
    with pytest.raises(NoiseError):
        loopnoise.hold_capacitance(np.array([1e9, 4e9]), voltage)


def test_detector_source_is_the_sampled_ktc_of_the_hold_capacitance():
    source = loopnoise.detector_source(4e-15, 125.0, terms(kpd_v_per_rad=0.29), 250e6, OFFSETS)
    expected = 2 * K_BOLTZMANN * 398.15 / 4e-15 / 250e6 / 0.29 ** 2
    assert source.path == "input"
    assert source.s_phi == pytest.approx(np.full(OFFSETS.size, expected), rel=1e-9, abs=0)


# supply
def test_supply_source_known_answer():
    # 2 MHz/mV on 30 nV/sqrt(Hz) is 60 Hz/sqrt(Hz), 3.6e-9 rad^2/Hz at 1 MHz
    source = loopnoise.supply_source(2e12 / 1e3, np.array([1e6, 2e6]))
    assert source.path == "vco"
    assert source.s_phi == pytest.approx([3.6e-9, 0.9e-9], rel=1e-9, abs=0)


def test_rail_source_known_answer():
    # 10 MHz/mV on a rail of 10 nV/sqrt(Hz) white with a 100 kHz flicker corner
    frequency = np.logspace(3, 9, 61)
    density = 1e-16 * (1 + 1e5 / frequency)
    source = loopnoise.rail_source(1e13 / 1e3, frequency, density, np.array([1e6, 2e6]))
    assert source.path == "vco"
    assert source.s_phi == pytest.approx([1.1e-8, 2.625e-9], rel=1e-4, abs=0)
    half = loopnoise.rail_source(0.5e13 / 1e3, frequency, density, np.array([1e6, 2e6]))
    assert half.s_phi == pytest.approx(source.s_phi / 4, rel=1e-9, abs=0)


def test_rail_source_outside_its_spectrum_fails():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises((LoopNoiseError, NoiseError)):
        loopnoise.rail_source(1e10, frequency, np.full(41, 1e-16), np.array([1e6, 1e8]))


def test_flicker_corner_where_the_density_doubles():
    frequency = np.logspace(2, 9, 701)
    assert loopnoise.flicker_corner_hz(frequency, 1e-24 * (1 + 1e5 / frequency), 1e-24) == pytest.approx(1e5, rel=0.01, abs=0)
    assert loopnoise.flicker_corner_hz(frequency, np.full(701, 1e-24), 1e-24) == frequency[0]


# netlist
NETLIST = """* two stages
.subckt buf in out mid vdd vss
Na_n mid in vss vss nmos_lvt l=20n nfin=2 $ first stage
Na_p mid in vdd vdd pmos_lvt
+ l=20n nfin=2
Nb_n out mid vss vss nmos_lvt l=20n nfin=2
Nb_s out other s vss nmos_lvt l=20n nfin=1
Nb_t s vdd vss vss nmos_lvt l=20n nfin=1
Nb_p out mid vdd vdd pmos_lvt l=20n nfin=2
Rload out vss 1k
.ends
"""


def write_netlist(folder, text):
    (folder / "buf.sp").write_text(text)
    top = folder / "cells.spice"
    top.write_text(f'.include "{folder / "buf.sp"}"\n')
    return top


def test_stage_follows_channels_and_lists_its_gate_inputs(tmp_path):
    body = loopnoise.subcircuit(write_netlist(tmp_path, NETLIST), "buf")
    assert loopnoise.stage(body, "mid") == (["na_n", "na_p"], ["in"])
    assert loopnoise.stage(body, "out") == (["nb_n", "nb_p", "nb_s", "nb_t"], ["mid", "other"])


def test_missing_or_broken_subcircuit_fails(tmp_path):
    with pytest.raises(LoopNoiseError):
        loopnoise.subcircuit(write_netlist(tmp_path, NETLIST), "refbuf")
    with pytest.raises(LoopNoiseError):
        loopnoise.subcircuit(write_netlist(tmp_path, NETLIST.replace(".ends", "")), "buf")
    with pytest.raises(LoopNoiseError):
        loopnoise.subcircuit(tmp_path / "nothing.spice", "buf")
    body = loopnoise.subcircuit(write_netlist(tmp_path, NETLIST), "buf")
    with pytest.raises(LoopNoiseError):
        loopnoise.stage(body, "in")


def test_garbled_transistor_line_fails(tmp_path):
    body = loopnoise.subcircuit(write_netlist(tmp_path, NETLIST.replace("Nb_t s vdd vss vss", "Nb_t s")), "buf")
    with pytest.raises(LoopNoiseError):
        loopnoise.stage(body, "out")


# operating point and arguments
def test_tune_voltage_lands_on_the_target():
    parameter_set = params.read(CASES / "params_nominal.txt")
    band = 40
    middle = parameter_set.ring_frequency(band, 0.325)
    vtune = loopnoise.tune_voltage(parameter_set, band, middle)
    assert vtune == pytest.approx(0.325, abs=1e-6)
    with pytest.raises(LoopNoiseError):
        loopnoise.tune_voltage(parameter_set, band, 2 * middle)


@pytest.mark.parametrize("change", [{"terms": None}, {"trim": 0}, {"trim": 256},
                                    {"offset_hz": np.array([1e6, 1e3])}, {"ring_hz": 0.0},
                                    {"vtune": 0.8}, {"band": None}, {"band": 64}])
def test_bad_arguments_fail_before_any_simulation(tmp_path, change):
    arguments = dict(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=0.7,
                     temp_c=25.0, terms=terms(), trim=128, vtune=0.3, ring_hz=8e9, kpush_hz_per_v=1e10,
                     offset_hz=OFFSETS, band=40)
    arguments.update(change)
    with pytest.raises((LoopNoiseError, NoiseError)):
        loopnoise.loop_sources(**arguments)
    assert not any(tmp_path.iterdir())


# the rail's parts

RAIL_FREQUENCIES = np.logspace(3, 8, 6)


def rail_vectors(**change):
    """Per-device noise vectors (V/sqrt(Hz)) of a made-up rail, one device or two a part, each with the vectors
    of its separate sources that must not be counted again, and the bench's own load outside the instance."""
    flat = np.ones(RAIL_FREQUENCIES.size)
    devices = {"onoise_n.xbias.xgap1.nhigh": 80e-9 * flat, "onoise_n.xbias.nextra": 60e-9 * flat,
               "onoise_r.xbias.rvstab": 30e-9 * flat, "onoise_n.xbias.xra2.nfb": 9e-9 * flat,
               "onoise_r.xbias.rrtop": 5e-9 * flat, "onoise_n.xbias.nl3p": 2e-9 * flat,
               "onoise_n.nload_ibias": 1e-9 * flat}
    devices.update(change)
    vectors = dict(devices)
    for name, value in devices.items():
        vectors[name + "_id"] = 0.8 * value
        vectors[name + "_1overf"] = 0.6 * value
    vectors["onoise_spectrum"] = np.sqrt(sum(value ** 2 for value in devices.values()))
    vectors["inoise_spectrum"] = vectors["onoise_spectrum"] / 3
    return vectors


def test_device_totals_leave_out_each_device_source_and_the_run_totals():
    totals = loopnoise.device_totals(rail_vectors())
    assert sorted(totals) == sorted(["onoise_n.xbias.xgap1.nhigh", "onoise_n.xbias.nextra", "onoise_r.xbias.rvstab",
                                     "onoise_n.xbias.xra2.nfb", "onoise_r.xbias.rrtop", "onoise_n.xbias.nl3p",
                                     "onoise_n.nload_ibias"])


def test_rail_parts_known_answer():
    parts, total = loopnoise.rail_parts(rail_vectors())
    assert list(parts) == ["reference", "filter resistor", "amplifier", "divider", "other"]
    assert parts["reference"] == pytest.approx(np.full(6, 1e-14), rel=1e-9, abs=0)
    assert parts["filter resistor"] == pytest.approx(np.full(6, 9e-16), rel=1e-9, abs=0)
    assert parts["amplifier"] == pytest.approx(np.full(6, 81e-18), rel=1e-9, abs=0)
    assert parts["divider"] == pytest.approx(np.full(6, 25e-18), rel=1e-9, abs=0)
    # a device of the DAC and the bench's own load
    assert parts["other"] == pytest.approx(np.full(6, 5e-18), rel=1e-9, abs=0)
    assert total == pytest.approx(np.full(6, 1.1011e-14), rel=1e-9, abs=0)


@pytest.mark.parametrize("scale", [1.012, 0.988])
def test_rail_parts_that_miss_the_total_fail(scale):
    vectors = rail_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"].copy()
    vectors["onoise_spectrum"][3] *= math.sqrt(scale)
    with pytest.raises(LoopNoiseError, match="point 3"):
        loopnoise.rail_parts(vectors)
    vectors["onoise_spectrum"][3] /= math.sqrt(scale) ** 0.5
    loopnoise.rail_parts(vectors)


@pytest.mark.parametrize("change", ["no spectrum", "no divider", "nan", "zero", "no instance"])
def test_garbled_rail_vectors_fail(change):
    vectors = rail_vectors()
    if change == "no spectrum":
        del vectors["onoise_spectrum"]
    elif change == "no divider":
        vectors = rail_vectors(**{"onoise_r.xbias.rrtop": np.zeros(6)})
        for name in [name for name in vectors if name.startswith("onoise_r.xbias.rrtop")]:
            del vectors[name]
    elif change == "nan":
        vectors["onoise_n.xbias.nextra"] = np.full(6, np.nan)
    elif change == "zero":
        vectors["onoise_spectrum"] = np.zeros(6)
    elif change == "no instance":
        vectors = {name.replace("xbias", "xother"): value for name, value in vectors.items()}
    with pytest.raises(LoopNoiseError):
        loopnoise.rail_parts(vectors)


def test_rail_sources_are_named_by_part_and_add_up_to_the_whole_rail():
    parts, total = loopnoise.rail_parts(rail_vectors())
    krail = 30e9
    sources = loopnoise.rail_sources(krail, RAIL_FREQUENCIES, parts, np.array([1e5, 1e6]))
    assert [source.name for source in sources] == ["rail: reference", "rail: filter resistor", "rail: amplifier",
                                                   "rail: divider", "rail: other"]
    assert all(source.path == "vco" for source in sources)
    # 30 MHz/mV on 100 nV/sqrt(Hz) is 3 kHz/sqrt(Hz), 9e-6 rad^2/Hz at 1 MHz
    assert sources[0].s_phi[1] == pytest.approx(9e-6, rel=1e-9, abs=0)
    whole = loopnoise.rail_source(krail, RAIL_FREQUENCIES, total, np.array([1e5, 1e6]))
    assert sum(source.s_phi for source in sources) == pytest.approx(whole.s_phi, rel=1e-9, abs=0)


def test_rail_figures_by_part_at_the_report_frequencies():
    frequency = np.logspace(3, 9, 61)
    parts = {"reference": 1e-14 * (1 + 1e5 / frequency), "divider": np.full(61, 4e-16)}
    figures = loopnoise.rail_figures(frequency, parts, parts["reference"] + parts["divider"])
    assert figures["rail_noise_reference_100khz_nv_per_rthz"] == pytest.approx(math.sqrt(2) * 100, rel=1e-6, abs=0)
    assert figures["rail_noise_divider_30mhz_nv_per_rthz"] == pytest.approx(20, rel=1e-9, abs=0)
    assert figures["rail_noise_total_10khz_nv_per_rthz"] == pytest.approx(math.sqrt(11e-14 + 4e-16) * 1e9, rel=1e-6,
                                                                          abs=0)
    assert len(figures) == 3 * 5


def test_every_column_of_a_wrdata_file(tmp_path):
    path = tmp_path / "rail_noise.txt"
    path.write_text(" frequency frequency onoise_spectrum onoise_n.xbias.nextra\n"
                    " 1e3 1e3 2e-9 1e-9\n 1e4 1e4 3e-9 2e-9\n")
    frequency, columns = loopnoise.every_column(path)
    assert frequency == pytest.approx([1e3, 1e4])
    assert columns["onoise_n.xbias.nextra"] == pytest.approx([1e-9, 2e-9])
    path.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3\n")
    with pytest.raises(LoopNoiseError):
        loopnoise.every_column(path)
    with pytest.raises(LoopNoiseError):
        loopnoise.every_column(tmp_path / "none.txt")
