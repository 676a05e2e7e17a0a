import math

import numpy as np
import pytest

from lovsa import gainterms, kpdtable, loopgain, params
from lovsa.gainterms import GainTermError

LOW_V = 0.10 + 85 * 0.45 / 511
HIGH_V = 0.10 + 426 * 0.45 / 511
MIDDLE_V = (LOW_V + HIGH_V) / 2
RING_HZ = 7e9
N = 28
# 3.2 V a ring period through zero at 0.05
PHASES = [-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
HELD = [0.05, -0.1, -0.3, -0.3, -0.25, -0.16, 0.16, 0.3, 0.3, 0.2]
KPD = 3.2 / (2 * math.pi)
# a slope that makes exact counts give a code of 100.4
EXACT_CODE = 100.4
SLOPE = 13300 * 250e6 / (256.0 * 256.0 * EXACT_CODE * 0.45 / 511)
# the pulse is 45% of the reference period at 7 GHz and N = 28
PULSE_ON_S = 0.05 * N / RING_HZ


def ring_rows(below=SLOPE, above=SLOPE):
    vtune = [0.10, MIDDLE_V, 0.55]
    row = [RING_HZ - below * (MIDDLE_V - 0.10), RING_HZ, RING_HZ + above * (0.55 - MIDDLE_V)]
    return vtune, [row, [f * 1.5 for f in row]]


def parameter_set(below=SLOPE, above=SLOPE, gm_unit=gainterms.GM_UNIT_A_PER_V, dac_top=0.55, **changes):
    vtune, rows = ring_rows(below, above)
    vin = np.array([-0.2, 0.0, 0.2])
    fields = dict(
        corner="tt", vdd_v=0.7, temp_c=25.0,
        t_sample_s=30e-12, t_pulse_on_s=PULSE_ON_S, t_pulse_off_s=0.0, t_refclk_s=18e-12,
        t_stage0_s=49e-12, t_stage1_s=70e-12, t_stage2_s=90e-12, t_stage3_s=108e-12,
        r_filter_ohm=10e3, c1_f=12.2e-12, c2_f=0.12e-12, r_force_ohm=470.0, kpush_hz_per_v=0.0,
        ring_codes=[0, 63], ring_vtune=vtune, ring_freq_hz=rows,
        held_freq_hz=[8e9], held_phase=PHASES, held_v=[HELD],
        pump_codes=[1, 255], pump_vin_v=vin, pump_i_a=[gm_unit * 1 * vin, gm_unit * 255 * vin],
        dac_codes=[0, 511], dac_v=[0.10, dac_top])
    fields.update(changes)
    return params.ParameterSet(**fields)


def flat_table(scale):
    return [1000 + 100 * k for k in range(kpdtable.BINS - 1)], [[scale] * 9 for _ in range(kpdtable.BINS)]


def deviations(ratios):
    return {name: gainterms.percent(value) for name, value in ratios.items()}


def loop_gain(parameter_set, vtune, code):
    terms, _, _, _ = loopgain.loop_parameters(parameter_set, 0, vtune, code, N)
    return (terms.kpd_v_per_rad * terms.gm_a_per_v * terms.pulse_share * terms.r_filter_ohm * 2 * math.pi
            * terms.kvco_hz_per_v)


def test_design_point_gives_only_the_trim_rounding():
    ratios = gainterms.terms(parameter_set(), 0, MIDDLE_V, 100, N, reference_kpd=KPD)
    assert ratios["trim_step"] == pytest.approx(100 / EXACT_CODE, rel=1e-9)
    for name in gainterms.NAMES:
        if name != "trim_step":
            assert ratios[name] == pytest.approx(1.0, abs=1e-6), name
    assert ratios["product"] == pytest.approx(100 / EXACT_CODE, rel=1e-6)
    assert ratios["sum"] == pytest.approx(100 / EXACT_CODE, rel=1e-6)


@pytest.mark.parametrize("vtune, code, table", [(MIDDLE_V, 100, None), (0.2, 97, None), (0.45, 100, flat_table(96))])
def test_product_is_the_loop_gain_over_the_nominal(vtune, code, table):
    chosen = parameter_set(below=0.8 * SLOPE, above=1.3 * SLOPE, gm_unit=1.1 * gainterms.GM_UNIT_A_PER_V,
                           dac_top=0.56, r_filter_ohm=11e3, t_pulse_on_s=0.1e-9)
    ratios = gainterms.terms(chosen, 0, vtune, code, N, table=table, reference_kpd=0.45, cold_code=code + 3)
    expected = loop_gain(chosen, vtune, code) / gainterms.nominal_gain(0.45)
    assert ratios["product"] == pytest.approx(expected, rel=1e-6)
    assert ratios["sum"] == pytest.approx(1 + sum(ratios[name] - 1 for name in gainterms.NAMES))


def test_nominal_gain_crosses_near_the_design_crossover():
    # a type-II loop crosses where K R 2 pi K_VCO / omega is one
    assert gainterms.nominal_gain(0.48) / (2 * math.pi) == pytest.approx(12.6e6, rel=0.02)


def test_doubled_pump_and_resistor_give_the_gm_r_term():
    doubled = gainterms.terms(parameter_set(gm_unit=2 * gainterms.GM_UNIT_A_PER_V), 0, MIDDLE_V, 100, N,
                              reference_kpd=KPD)
    assert doubled["gm_r"] == pytest.approx(2.0, rel=1e-6)
    wider = gainterms.terms(parameter_set(r_filter_ohm=12e3), 0, MIDDLE_V, 100, N, reference_kpd=KPD)
    assert wider["gm_r"] == pytest.approx(1.2, rel=1e-6)


def test_kinked_ring_gives_the_local_slope_over_the_secant():
    kinked = parameter_set(below=SLOPE, above=2 * SLOPE)
    below = gainterms.terms(kinked, 0, 0.2, 100, N, reference_kpd=KPD)
    above = gainterms.terms(kinked, 0, 0.45, 100, N, reference_kpd=KPD)
    assert below["secant_local"] == pytest.approx(1 / 1.5, rel=1e-6)
    assert above["secant_local"] == pytest.approx(2 / 1.5, rel=1e-6)


def test_wide_dac_reads_as_a_high_kvco_and_lowers_the_gain():
    ratios = gainterms.terms(parameter_set(dac_top=0.10 + 0.45 * 1.1), 0, MIDDLE_V, 100, N, reference_kpd=KPD)
    assert ratios["dac"] == pytest.approx(1 / 1.1, rel=1e-9)


def test_table_scale_raises_the_detector_term_and_rounds_the_code():
    ratios = gainterms.terms(parameter_set(), 0, MIDDLE_V, 150, N, table=flat_table(96), reference_kpd=KPD)
    assert ratios["kpd"] == pytest.approx(1.5, rel=1e-6)
    # the trim rounds to 100, and the table makes 150 of it against 150.6
    assert ratios["trim_step"] == pytest.approx(150 / (EXACT_CODE * 1.5), rel=1e-9)
    assert ratios["kvco_count"] == pytest.approx(1.0)


def test_table_is_read_by_speed_bin_and_n():
    edges, entries = flat_table(64)
    entries[3][N - 24] = 80
    chosen = parameter_set()
    speed = kpdtable.speed_count(chosen.ring_frequency(32, chosen.dac_voltage(256)))
    edges = [speed - 300, speed - 200, speed - 100, speed + 100, speed + 200, speed + 300, speed + 400]
    ratios = gainterms.terms(chosen, 0, MIDDLE_V, 100, N, table=(edges, entries), reference_kpd=KPD)
    assert ratios["kpd"] == pytest.approx(80 / 64, rel=1e-6)
    other = gainterms.terms(chosen, 0, MIDDLE_V, 100, N + 1, table=(edges, entries), reference_kpd=KPD)
    assert other["kpd"] == pytest.approx(1.0, rel=1e-6)


def test_detector_term_against_the_caller_reference():
    ratios = gainterms.terms(parameter_set(), 0, MIDDLE_V, 100, N, reference_kpd=2 * KPD)
    assert ratios["kpd"] == pytest.approx(0.5, rel=1e-6)


def test_pulse_share_term():
    ratios = gainterms.terms(parameter_set(t_pulse_on_s=0.0), 0, MIDDLE_V, 100, N, reference_kpd=KPD)
    assert ratios["pulse_share"] == pytest.approx(0.5 / 0.45, rel=1e-6)


def test_count_and_relock_terms_come_from_the_codes():
    counted = gainterms.terms(parameter_set(), 0, MIDDLE_V, 101, N, reference_kpd=KPD)
    assert counted["kvco_count"] == pytest.approx(1.01)
    assert counted["relock_rescale"] == 1.0
    relocked = gainterms.terms(parameter_set(), 0, MIDDLE_V, 90, N, reference_kpd=KPD, cold_code=100)
    assert relocked["relock_rescale"] == pytest.approx(0.9)
    assert relocked["kvco_count"] == pytest.approx(1.0)


@pytest.mark.parametrize("values, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([-3.0, 5.0], 5.0),
                                              ([5.0, -3.0], 5.0)])
def test_worst_is_the_largest_magnitude_with_its_sign(values, expected):
    assert gainterms.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(GainTermError):
        gainterms.worst([])


def short_row():
    edges, entries = flat_table(64)
    entries[5] = entries[5][:-1]
    return edges, entries


def zero_entry():
    edges, entries = flat_table(64)
    entries[2][4] = 0
    return edges, entries


@pytest.mark.parametrize("change", [
    dict(n=23), dict(n=33), dict(code=0), dict(code=256), dict(code=100.5), dict(cold_code=0),
    dict(reference_kpd=None), dict(reference_kpd=-0.5), dict(reference_kpd=float("nan")),
    dict(table=short_row()), dict(table=zero_entry()), dict(table=(flat_table(64)[0][:-1], flat_table(64)[1])),
    dict(table=([1000, 900, 1100, 1200, 1300, 1400, 1500], flat_table(64)[1])),
    dict(fcode_low=426, fcode_high=85), dict(vtune=0.6)])
def test_garbled_inputs_fail(change):
    arguments = dict(band=0, vtune=MIDDLE_V, code=100, n=N, reference_kpd=KPD)
    arguments.update(change)
    with pytest.raises(GainTermError):
        gainterms.terms(parameter_set(), **arguments)


def test_falling_ring_fails():
    with pytest.raises(GainTermError):
        gainterms.terms(parameter_set(below=-SLOPE, above=-SLOPE), 0, MIDDLE_V, 100, N, reference_kpd=KPD)


def test_falling_local_slope_fails():
    with pytest.raises(GainTermError):
        gainterms.terms(parameter_set(below=-0.5 * SLOPE, above=3 * SLOPE), 0, 0.2, 100, N, reference_kpd=KPD)


def write_table(path, scale, reference="reference 0.5 V/rad"):
    edges, entries = flat_table(scale)
    path.write_text(kpdtable.render(edges, entries, f"the sampler testbench, {reference}"))


def test_read_table_takes_the_reference_from_the_first_line(tmp_path):
    write_table(tmp_path / "table.sv", 70)
    edges, entries, reference = gainterms.read_table(tmp_path / "table.sv")
    assert reference == 0.5
    assert entries[0][0] == 70 and edges == flat_table(70)[0]


def test_missing_table_is_no_table_only_when_asked(tmp_path):
    assert gainterms.read_table(tmp_path / "none.sv", missing_ok=True) is None
    with pytest.raises(GainTermError):
        gainterms.read_table(tmp_path / "none.sv")


@pytest.mark.parametrize("damage", [lambda text: text.replace("reference 0.5 V/rad", "scale by speed"),
                                    lambda text: text.replace("reference 0.5", "reference -0.5"),
                                    lambda text: text.replace("6'd30}: scale = 8'd70;", ""),
                                    lambda text: ""])
def test_garbled_table_file_fails(tmp_path, damage):
    write_table(tmp_path / "table.sv", 70)
    path = tmp_path / "table.sv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(GainTermError):
        gainterms.read_table(path, missing_ok=True)


def test_show_prints_each_term_and_the_worst(tmp_path):
    lines = []
    states = {24: {"band": 0, "trim": 100, "vtune": MIDDLE_V}, 28: {"band": 0, "trim": 101, "vtune": MIDDLE_V}}
    worsts = gainterms.show(parameter_set(), states, tmp_path / "none.sv", lines.append)
    assert any("no detector-gain table" in line for line in lines)
    printed = dict(line.split(" = ") for line in lines if line.startswith("term_"))
    assert set(printed) == {f"term_{name}_{suffix}" for name in gainterms.NAMES + gainterms.TOTALS
                            for suffix in ("n24", "n28", "worst")}
    assert float(printed["term_kvco_count_n28"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["term_kvco_count_worst"]) == pytest.approx(1.0, abs=1e-3)
    assert worsts["trim_step"] == pytest.approx(gainterms.percent(100 / EXACT_CODE))


def test_show_uses_the_table_and_its_reference(tmp_path):
    write_table(tmp_path / "table.sv", 96, f"reference {KPD:.6f} V/rad")
    lines = []
    worsts = gainterms.show(parameter_set(), {N: {"band": 0, "trim": 150, "vtune": MIDDLE_V}},
                            tmp_path / "table.sv", lines.append)
    assert any("logic table" in line for line in lines)
    assert worsts["kpd"] == pytest.approx(50.0, abs=1e-3)


def test_show_notes_a_state_without_terms(tmp_path):
    lines = []
    worsts = gainterms.show(parameter_set(), {N: {"band": 0, "trim": 100, "vtune": 0.7}}, tmp_path / "none.sv",
                            lines.append)
    assert worsts == {}
    assert any(line.startswith(f"note: no loop-gain terms at N = {N}") for line in lines)
