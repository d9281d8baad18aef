import math

import numpy as np
import pytest

from cunris import model
from cunris.model import ModelError

TUNES = [0.0, 0.6, 1.2]
GATES = [0.2, 0.5, 0.8, 1.1, 1.4]


def linear_table():
    # C falls by 20 fF per volt of Vtune and rises by 10 fF per volt of gate
    capacitance = [[(40 - 20 * tune + 10 * gate) * 1e-15 for gate in GATES] for tune in TUNES]
    conductance = [[1e-3 for _ in GATES] for _ in TUNES]
    return model.VaractorTable(TUNES, GATES, capacitance, conductance)


def block_log(tmp_path, values=None, cv=None, name="blocks.log"):
    values = dict.fromkeys(model.VALUE_NAMES, "1.0") if values is None else values
    if cv is None:
        cv = [f"cv {tune:.3f} {gate:.4f} 40.0 1000.0" for tune in TUNES for gate in GATES]
    lines = ["Circuit: blocks", "Doing analysis at TEMP = 27.000000"]
    lines += [f"value {name} = {value}" for name, value in values.items()] + cv
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# RESONANCE

def test_resonance_of_1nh_and_1pf():
    assert model.resonance(1e-9, 1e-12) == pytest.approx(5.032921e9, rel=1e-6)


def test_resonant_capacitance_inverts_resonance():
    capacitance = model.resonant_capacitance(37.05e-12, 61e9)
    assert capacitance == pytest.approx(183.74e-15, rel=1e-4)
    assert model.resonance(37.05e-12, capacitance) == pytest.approx(61e9, rel=1e-12)


@pytest.mark.parametrize("inductance, capacitance", [(0, 1e-12), (1e-9, -1e-12), (math.nan, 1e-12)])
def test_resonance_refuses_bad_values(inductance, capacitance):
    with pytest.raises(ModelError):
        model.resonance(inductance, capacitance)


# DESCRIBING FUNCTION

def test_constant_cv_gives_itself():
    assert model.describing_capacitance(lambda v: np.full_like(v, 5e-15), 0.8, 0.4) == pytest.approx(5e-15)


def test_linear_cv_gives_its_value_at_dc():
    cv = lambda v: (20 + 30 * v) * 1e-15
    for amplitude in (0.0, 0.1, 0.5):
        assert model.describing_capacitance(cv, 0.8, amplitude) == pytest.approx(44e-15, rel=1e-9)


def test_step_cv_against_closed_form():
    # 10 fF below 1 V, 30 fF above, under 0.8 + 0.4 cos(theta): the step at cos = 0.5
    # gives 10 + 20 (acos(0.5) - 0.5 sqrt(0.75)) / pi = 13.910 fF
    step = lambda v: np.where(v > 1.0, 30e-15, 10e-15)
    assert model.describing_capacitance(step, 0.8, 0.4, points=36000) == pytest.approx(13.910e-15, abs=0.002e-15)


def test_step_gv_against_closed_form():
    # cos^2 weighting: (acos(0.5) + 0.5 sqrt(0.75)) / pi = 0.47117 of the step
    step = lambda v: np.where(v > 1.0, 1.0, 0.0)
    assert model.describing_conductance(step, 0.8, 0.4, points=36000) == pytest.approx(0.47117, abs=2e-4)


def test_step_at_dc_gives_the_mean():
    step = lambda v: np.where(v > 0.8, 30e-15, 10e-15)
    assert model.describing_capacitance(step, 0.8, 0.3) == pytest.approx(20e-15, rel=1e-3)


def test_negative_amplitude_is_refused():
    with pytest.raises(ModelError, match="negative"):
        model.describing_capacitance(lambda v: v, 0.8, -0.1)


def test_table_interpolates_in_vtune_and_averages_over_the_swing():
    capacitance, conductance = linear_table().large_signal(0.3, 0.8, 0.3)
    assert capacitance == pytest.approx((40 - 6 + 8) * 1e-15, rel=1e-9)
    assert conductance == pytest.approx(1e-3)


def test_swing_outside_the_table_is_refused():
    with pytest.raises(ModelError, match="gate range"):
        linear_table().large_signal(0.6, 0.8, 0.7)


def test_vtune_outside_the_table_is_refused():
    with pytest.raises(ModelError, match="outside"):
        linear_table().large_signal(1.3, 0.8, 0.1)


# FREQUENCY MODEL

def fitted():
    return model.fit("tt", 27, 37.05e-12, 61e9, 0.6, 3, 4.4e-15, 0.8, 0.3, linear_table())


def test_bank_units_use_binary_weights():
    assert [model.bank_units(code) for code in model.CODES] == list(range(8))
    assert model.bank_units(4) == 4


@pytest.mark.parametrize("code", [8, -1, 2.0, True, "3"])
def test_bank_refuses_a_bad_code(code):
    with pytest.raises(ModelError):
        model.bank_units(code)


def test_fit_puts_the_fit_point_on_the_measurement():
    vco = fitted()
    assert vco.frequency(0.6, 3) == pytest.approx(61e9, rel=1e-12)
    # 183.74 fF in all: varactor 36 fF (40 - 12 + 8) and three 4.4 fF units
    assert vco.fixed == pytest.approx((183.74 - 36 - 13.2) * 1e-15, rel=1e-4)


def test_code_7_adds_four_units():
    vco = fitted()
    total = model.resonant_capacitance(37.05e-12, 61e9) + 4 * 4.4e-15
    assert vco.frequency(0.6, 7) == pytest.approx(model.resonance(37.05e-12, total), rel=1e-12)
    assert vco.frequency(0.6, 7) < vco.frequency(0.6, 0)


def test_kvco_is_positive_and_near_the_hand_value():
    # dC/dVtune = -20 fF/V, so KVCO = f / (2 C) * 20 fF/V = 61 GHz * 20 / (2 * 183.74) = 3.32 GHz/V
    assert fitted().kvco(3) == pytest.approx(3.32e9, rel=2e-3)


def test_pushing_follows_the_gate_slope():
    # dC/dV of the tank DC = +10 fF/V, so the frequency falls by 1.66 GHz/V
    assert fitted().pushing(3) == pytest.approx(-1.66e9, rel=2e-3)


def test_fit_refuses_a_negative_fixed_capacitance():
    with pytest.raises(ModelError, match="fixed capacitance"):
        model.fit("tt", 27, 37.05e-12, 150e9, 0.6, 3, 4.4e-15, 0.8, 0.3, linear_table())


def test_model_survives_saving(tmp_path):
    vco = fitted()
    vco.save(tmp_path / "model.json")
    again = model.Model.load(tmp_path / "model.json")
    assert again.frequency(0.2, 5) == pytest.approx(vco.frequency(0.2, 5), rel=1e-12)


def test_garbled_saved_model_is_refused(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt"}')
    with pytest.raises(ModelError, match="not a saved model"):
        model.Model.load(tmp_path / "model.json")


# AGREEMENT AND SPREAD

WORST_ORDER = [("code 0", 61.2, 60.0), ("code 7", 59.7, 60.0)]


@pytest.mark.parametrize("points", [WORST_ORDER, WORST_ORDER[::-1]])
def test_worst_error_is_the_largest_in_either_order(points):
    error, label = model.worst_error(points)
    assert error == pytest.approx(2.0)
    assert label == "code 0"


def test_worst_error_counts_a_low_model_too():
    error, label = model.worst_error([("high", 60.3, 60.0), ("low", 58.8, 60.0)])
    assert error == pytest.approx(2.0)
    assert label == "low"


def test_worst_error_refuses_a_missing_frequency():
    with pytest.raises(ModelError, match="transistor"):
        model.worst_error([("code 3", 61.0, None)])
    with pytest.raises(ModelError, match="no points"):
        model.worst_error([])


@pytest.mark.parametrize("kvcos", [{0: 3e9, 4: 4e9, 7: 6e9}, {7: 6e9, 4: 4e9, 0: 3e9}])
def test_spread_is_largest_over_smallest_in_either_order(kvcos):
    assert model.spread(kvcos) == pytest.approx(2.0)


def test_spread_refuses_a_falling_curve():
    with pytest.raises(ModelError, match="not positive"):
        model.spread({0: 3e9, 7: -1e9})


# PHASE NOISE

def test_leeson_hand_case():
    # F 2, 27 C, 1 mW, Q 6, 61 GHz, 1 MHz: 2 F k T / P (1 + (f0 / (2 Q fm))^2) = -93.68 dBc/Hz
    ratio = model.leeson(1e6, 61e9, 6, 2, 1e-3, 27)
    assert model.decibels(ratio) == pytest.approx(-93.68, abs=0.01)


def test_leeson_falls_20_db_per_decade_and_6_db_per_q_doubling():
    near = model.decibels(model.leeson(1e6, 61e9, 6, 2, 1e-3, 27))
    assert model.decibels(model.leeson(10e6, 61e9, 6, 2, 1e-3, 27)) == pytest.approx(near - 20, abs=0.01)
    assert model.decibels(model.leeson(1e6, 61e9, 12, 2, 1e-3, 27)) == pytest.approx(near - 6.02, abs=0.01)


def test_fm_noise_hand_case():
    # 1 GHz/V times 10 nV/rtHz is 10 Hz/rtHz, and 100 / (2 * 1e12) is -103.0 dBc/Hz
    assert model.decibels(model.fm_noise(1e6, 1e9, 10e-9)) == pytest.approx(-103.01, abs=0.01)
    assert model.fm_noise(1e6, -1e9, 10e-9) == model.fm_noise(1e6, 1e9, 10e-9)


def test_noise_factor_hand_case():
    # 1e-22 A^2/Hz against 2 k T G = 8.288e-23 at 27 C and 10 mS
    assert model.noise_factor(1e-11, 10e-3, 27) == pytest.approx(2.2066, abs=1e-4)


@pytest.mark.parametrize("call", [
    lambda: model.leeson(1e6, 61e9, 6, 0.5, 1e-3, 27),
    lambda: model.leeson(1e6, 61e9, 0, 2, 1e-3, 27),
    lambda: model.leeson(1e6, 61e9, 6, 2, -1e-3, 27),
    lambda: model.fm_noise(1e6, 1e9, -1e-9),
    lambda: model.noise_factor(1e-11, 0, 27),
    lambda: model.decibels(0),
])
def test_phase_noise_refuses_bad_inputs(call):
    with pytest.raises(ModelError):
        call()


# BLOCK RESULTS

def test_block_results_are_read(tmp_path):
    values = dict.fromkeys(model.VALUE_NAMES, "2.5")
    values["coil_l_ph"] = "37.05"
    blocks = model.read_blocks(block_log(tmp_path, values))
    assert blocks["coil_l_ph"] == 37.05
    assert blocks.varactor.tunes == TUNES
    assert blocks.varactor.capacitance[1][2] == pytest.approx(40e-15)
    assert blocks.varactor.conductance[0][0] == pytest.approx(1e-3)


def test_block_results_from_two_logs(tmp_path):
    values = block_log(tmp_path, cv=[], name="blocks.log")
    table = block_log(tmp_path, values={}, name="varactor.log")
    blocks = model.read_blocks(table, values)
    assert len(blocks.varactor.gates) == len(GATES)


def test_missing_block_result_is_refused(tmp_path):
    values = dict.fromkeys(model.VALUE_NAMES, "1.0")
    del values["noise_ct_v"]
    with pytest.raises(ModelError, match="noise_ct_v"):
        model.read_blocks(block_log(tmp_path, values))


@pytest.mark.parametrize("value", ["", "abc", "nan", "1.0 2.0"])
def test_garbled_block_value_is_refused(tmp_path, value):
    values = dict.fromkeys(model.VALUE_NAMES, "1.0")
    values["coil_r_ohm"] = value
    with pytest.raises(ModelError, match="coil_r_ohm|line"):
        model.read_blocks(block_log(tmp_path, values))


def test_garbled_cv_line_is_refused(tmp_path):
    cv = [f"cv {tune:.3f} {gate:.4f} 40.0 1000.0" for tune in TUNES for gate in GATES]
    cv[4] = "cv 0.000 1.4000 40.0"
    with pytest.raises(ModelError, match="line"):
        model.read_blocks(block_log(tmp_path, cv=cv))


def test_hole_in_cv_grid_is_refused(tmp_path):
    cv = [f"cv {tune:.3f} {gate:.4f} 40.0 1000.0" for tune in TUNES for gate in GATES][:-1]
    with pytest.raises(ModelError, match="no point"):
        model.read_blocks(block_log(tmp_path, cv=cv))


def test_repeated_block_value_is_refused(tmp_path):
    path = block_log(tmp_path)
    path.write_text(path.read_text() + "value coil_r_ohm = 1.0\n")
    with pytest.raises(ModelError, match="twice"):
        model.read_blocks(path)


def test_missing_block_log_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.read_blocks(tmp_path / "blocks.log")


# ONE CODE'S TUNING CURVE

def flat_gate_table():
    # C falls by 20 fF per volt of Vtune and does not depend on the gate
    capacitance = [[(40 - 20 * tune) * 1e-15 for _ in GATES] for tune in TUNES]
    conductance = [[1e-3 for _ in GATES] for _ in TUNES]
    return model.VaractorTable(TUNES, GATES, capacitance, conductance)


def exact_edges(inductance=60e-12, fixed=80e-15):
    f = lambda tune: model.resonance(inductance, fixed + (40 - 20 * tune) * 1e-15)
    return f, [(0.0, f(0.0), 0.8, 0.2), (1.2, f(1.2), 0.8, 0.2)]


def test_tuning_curve_through_its_edges_finds_l_and_c0():
    f, edges = exact_edges()
    curve = model.tuning_curve(flat_gate_table(), edges)
    for tune in (0.0, 0.3, 0.6, 1.2):
        assert curve(tune) == pytest.approx(f(tune), rel=1e-9)


def test_tuning_curve_takes_the_edges_in_either_order():
    f, edges = exact_edges()
    forward = model.tuning_curve(flat_gate_table(), edges)
    backward = model.tuning_curve(flat_gate_table(), edges[::-1])
    assert forward(0.45) == pytest.approx(backward(0.45), rel=1e-12)


def test_vtune_for_a_known_target():
    # 1 / (2 pi f)^2 = L (C0 + 40 fF - 20 fF/V x Vtune), solved for Vtune
    inductance, fixed = 60e-12, 80e-15
    f, edges = exact_edges(inductance, fixed)
    target = f(0.7)
    expected = (fixed + 40e-15 - 1 / ((2 * math.pi * target) ** 2 * inductance)) / 20e-15
    curve = model.tuning_curve(flat_gate_table(), edges)
    assert model.vtune_for(curve, target, 0.0, 1.2) == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(0.7, abs=1e-9)


def test_vtune_for_outside_the_curve_is_none():
    f, edges = exact_edges()
    curve = model.tuning_curve(flat_gate_table(), edges)
    assert model.vtune_for(curve, f(0.0) * 0.99, 0.0, 1.2) is None
    assert model.vtune_for(curve, f(1.2) * 1.01, 0.0, 1.2) is None


@pytest.mark.parametrize("edges", [
    [(0.0, 60e9, 0.8, 0.2), (0.0, 62e9, 0.8, 0.2)],
    [(0.0, float("nan"), 0.8, 0.2), (1.2, 62e9, 0.8, 0.2)],
    [(0.0, 60e9, 0.8, 0.2), (1.2, -62e9, 0.8, 0.2)],
    [(0.0, 62e9, 0.8, 0.2), (1.2, 60e9, 0.8, 0.2)],
])
def test_tuning_curve_refuses_garbled_edges(edges):
    with pytest.raises(ModelError):
        model.tuning_curve(flat_gate_table(), edges)


def test_read_varactor_alone(tmp_path):
    path = block_log(tmp_path, values={})
    table = model.read_varactor(path)
    assert table.tunes == TUNES and table.gates == GATES


def test_read_varactor_refuses_a_missing_point(tmp_path):
    cv = [f"cv {tune:.3f} {gate:.4f} 40.0 1000.0" for tune in TUNES for gate in GATES][:-1]
    with pytest.raises(ModelError):
        model.read_varactor(block_log(tmp_path, values={}, cv=cv))
