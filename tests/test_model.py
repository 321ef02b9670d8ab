import dataclasses
import math

import numpy as np
import pytest

import agreement
import fpn
import model
import model_params
import parabolic
import snr

IDEAL = model.Parameters(a=1.0, bi=0.5, bd=0.5, oc=0.0, o=0.0, k=0.0, r=0.0, voc=0.0, sigma=0.0,
                         tau=0.0, slew=1.0, window=7.5, v0=0.0, v0_slope=0.0, cm_gain=0.0, cm_pole=0.0)
LEAKY = model.Parameters(a=0.97, bi=0.52, bd=0.49, oc=3e-3, o=2e-4, k=0.013, r=0.14, voc=1e-3, sigma=0.0,
                         tau=0.0, slew=1.0, window=7.5, v0=-4e-3, v0_slope=0.0, cm_gain=-0.011,
                         cm_pole=0.67)


def recurrence(parameters, vin, bits):
    """The model's equations, written out again for the test."""
    p = parameters
    v, s, z, previous, chop, states = p.v0 + p.v0_slope * vin, vin, vin, -1, 1, []
    for bit in bits:
        y = 2 * bit - 1
        s = vin + p.k * (previous * parabolic.VREF - vin) + p.r * (s - vin)
        v = p.a * v + p.bi * s - p.bd * y * parabolic.VREF + chop * p.oc + p.o + p.cm_gain * z
        z *= p.cm_pole
        states.append(v)
        previous, chop = y, -chop
    return np.array(states)


# MODEL
def test_ideal_model_decodes_its_input(tmp_path):
    for vin in (0.17, -0.15, 0.01):
        conversion, = model.convert(tmp_path, IDEAL, [vin], 128)
        assert abs(parabolic.decode(conversion.bits, 128) - vin) < 3e-4


def test_forced_bits_follow_the_equations(tmp_path):
    bits = np.array([0] + [1, 1, 0, 1, 1, 1, 0] * 18 + [1])
    conversion, = model.convert(tmp_path, LEAKY, [0.17], 128, bits=bits)
    assert np.array_equal(conversion.bits, bits)
    assert np.max(np.abs(conversion.states - recurrence(LEAKY, 0.17, bits))) < 1e-9


def test_leakage_lowers_the_decoded_input(tmp_path):
    leaky = dataclasses.replace(IDEAL, a=0.9725)
    conversion, = model.convert(tmp_path, leaky, [0.17], 128)
    error = 100 * (parabolic.decode(conversion.bits, 128) - 0.17) / parabolic.FULL_SCALE
    assert -1.6 < error < -0.9


def test_settling_and_slew_limit(tmp_path):
    # All ones at vin = 0 asks for -0.11 V a cycle. With a fast slew the step settles linearly, and at
    # 0.01 V/ns it slews for the whole 7.5 ns window.
    settled = dataclasses.replace(IDEAL, tau=1.0, slew=1.0)
    conversion, = model.convert(tmp_path, settled, [0.0], 8, bits=[1] * 8)
    assert np.allclose(np.diff(conversion.states), -0.11 * (1 - math.exp(-7.5)), rtol=1e-9)
    slewing = dataclasses.replace(IDEAL, tau=1.0, slew=0.01)
    conversion, = model.convert(tmp_path, slewing, [0.0], 8, bits=[1] * 8, name="slewing")
    assert np.allclose(np.diff(conversion.states), -0.075, rtol=1e-9)


def test_forced_bits_of_the_wrong_length_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.convert(tmp_path, IDEAL, [0.1], 128, bits=[1] * 127)


def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("input 0 1.0e-01\ncycle 0 1 x\n")
    with pytest.raises(model.ModelError):
        model.read(path, 1, 1)


def test_parameters_missing_a_field_fail(tmp_path):
    path = tmp_path / "parameters.json"
    IDEAL.save(path)
    assert model.Parameters.load(path) == IDEAL
    path.write_text('{"a": 1.0}')
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)


# PARAMETER FIT
def synthetic_conversion(p, vin, count, rng):
    v, s, z, previous = p.v0 + p.v0_slope * vin, vin, vin, -1
    states, bits, phases = [v], [], []
    for n in range(count):
        y = 1 if v - p.voc + 2e-3 * rng.standard_normal() > 0 else -1
        chop = 1 - 2 * (n % 2)
        s = vin + p.k * (previous * parabolic.VREF - vin) + p.r * (s - vin)
        v = p.a * v + p.bi * s - p.bd * y * parabolic.VREF + chop * p.oc + p.o + p.cm_gain * z
        z *= p.cm_pole
        states.append(v)
        bits.append(y)
        phases.append(chop)
        previous = y
    return vin, np.array(states), np.array(bits + [1]), np.array(phases + [1])


@pytest.mark.parametrize("cycles", [40, model_params.FIT_CYCLES])
def test_fit_recovers_known_terms(cycles):
    rng = np.random.default_rng(3)
    p = dataclasses.replace(LEAKY, v0_slope=0.06)
    found = model_params.fit([synthetic_conversion(p, -0.08, cycles, rng),
                              synthetic_conversion(p, 0.12, cycles, rng)])
    assert found["a"] == pytest.approx(p.a, abs=1e-3)
    assert found["bd"] == pytest.approx(p.bd, rel=1e-3)
    assert found["bi"] == pytest.approx(p.bi, rel=3e-3)
    assert found["oc"] == pytest.approx(p.oc, rel=1e-2)
    assert found["k"] == pytest.approx(p.k, rel=0.1)
    assert found["o"] == pytest.approx(p.o, abs=1e-4)
    assert found["cm_pole"] == pytest.approx(p.cm_pole, abs=0.015)
    assert found["cm_gain"] == pytest.approx(p.cm_gain, rel=0.1)
    # The fit's bus holds two bits, so its first steps differ from the full recursion by about bi k r vref.
    assert found["v0"] == pytest.approx(p.v0, abs=5e-4)
    assert found["v0_slope"] == pytest.approx(0.06, abs=5e-3)


def test_fit_needs_two_inputs():
    rng = np.random.default_rng(4)
    with pytest.raises(model.ModelError):
        model_params.fit([synthetic_conversion(LEAKY, 0.05, 40, rng)])
    with pytest.raises(model.ModelError):
        model_params.fit([synthetic_conversion(LEAKY, 0.05, 8, rng), synthetic_conversion(LEAKY, 0.1, 8, rng)])


# FIGURES
def test_snr_of_a_known_deviation():
    vin = snr.inputs()
    # +1 -1 -1 +1 has no part along a constant or a ramp, so the fit leaves all of it
    deviation = 159e-6 * np.tile([1.0, -1.0, -1.0, 1.0], 16)
    decoded = 0.98 * vin + 2e-3 + deviation
    assert snr.snr_db(vin, decoded) == pytest.approx(20 * math.log10(0.4 / 159e-6), abs=1e-6)
    assert snr.snr_db(vin, 0.98 * vin + 2e-3 + 2 * deviation) == pytest.approx(20 * math.log10(0.4 / 318e-6), abs=1e-6)


def test_snr_of_garbled_conversions_fails():
    with pytest.raises(ValueError):
        snr.snr_db(snr.inputs(), np.full(64, np.nan))
    with pytest.raises(ValueError):
        snr.snr_db(snr.inputs(), np.zeros(63))


def test_agreement_compares_cycle_ends():
    transistor = np.linspace(0, 0.2, agreement.OSR + 1)
    assert np.max(agreement.compare(transistor, transistor[1:])) == 0
    assert np.max(agreement.compare(transistor, transistor[:-1])) > 1e-3
    with pytest.raises(model.ModelError):
        agreement.compare(transistor[:-2], transistor[1:])


def test_step_terms_of_a_known_memory():
    bits = np.random.default_rng(1).integers(0, 2, 128)
    signs = 2 * bits - 1
    states = [0.0]
    for n in range(1, 128):
        states.append(0.9995 * states[-1] + 0.08 - 0.1 * signs[n] + 0.002 * signs[n - 1] - 0.001 * signs[n - 2]
                      - 0.0005 * (-1.0) ** n)
    found = agreement.step_terms(states, bits)
    assert found == pytest.approx([0.08, -0.1, 0.002, -0.001, -0.0005, 0.0005], abs=1e-9)


def test_capacitor_weights():
    charge = {(source, port): 0.0 for source in ("vsbp", "vsbn", "vfbp", "vfbn")
              for port in ("vstp", "vstn", "vvgp", "vvgn")}
    charge.update({("vsbp", "vstp"): 64.0, ("vsbn", "vstn"): 60.0, ("vfbp", "vvgp"): 128.0, ("vfbn", "vvgn"): 128.0})
    bi, bd, cs = model_params.weights(charge)
    assert bi == pytest.approx(0.5)
    assert bd == pytest.approx(62 / 128)
    assert cs == pytest.approx(64e-15)
    del charge[("vfbn", "vvgn")]
    with pytest.raises(KeyError):
        model_params.weights(charge)


def test_fpn_residuals_after_trim():
    import calibration
    trim = calibration.Trim(offset=2e-3, gain=0.98)
    readings = {name: 2e-3 + 0.98 * vin for name, vin in fpn.CHECKS.items()}
    readings["mid"] += 0.4e-4
    errors = fpn.residuals(trim, readings)
    assert errors["mid"] == pytest.approx(100 * 0.4e-4 / 0.98 / 0.4)
    assert abs(errors["low"]) < 1e-9 and abs(errors["end_high"]) < 1e-9


def test_fpn_column_that_reads_one_word_keeps_the_nominal_decode():
    import calibration
    trim, trimmed = calibration.trim_or_nominal([0.05], [0.05])
    assert not trimmed and trim.offset == 0.0 and trim.gain == 1.0
    errors = fpn.residuals(trim, {name: 0.05 for name in fpn.CHECKS})
    assert errors["mid"] == pytest.approx(100 * 0.04 / 0.4) and errors["low"] > 50


def test_fpn_column_with_two_levels_is_trimmed():
    import calibration
    trim, trimmed = calibration.trim_or_nominal([-0.1234 * 0.98], [0.1357 * 0.98])
    assert trimmed and trim.gain == pytest.approx(0.98)


def test_capacitor_log_must_be_whole():
    with pytest.raises(model.ModelError):
        model_params.capacitances("vsbp vstp = 1.0\n")


# HOLD RUN
def held(a, start, count, oc=3e-3, o=-4e-4, first_loss=0.01):
    """Cycle ends of a hold: the first cycle loses first_loss of the state, then v = a v + chop oc + o."""
    states = [start, (1 - first_loss) * start]
    for n in range(1, count):
        states.append(a * states[-1] + (-1) ** n * oc + o)
    return np.array(states)


def test_hold_leakage_from_either_sign():
    plus, minus = held(0.9984, 0.25, 3), held(0.9984, -0.25, 3)
    assert model_params.hold_leakage(plus, minus) == pytest.approx(0.9984, abs=1e-9)
    # a single hold carries the offsets, and a plain ratio of its ends misses a by far more than the tolerance
    assert abs((plus[3] / plus[1]) ** 0.5 - 0.9984) > 1e-3
    longer = model_params.hold_leakage(held(0.997, 0.25, 7), held(0.997, -0.25, 7))
    assert longer == pytest.approx(0.997, abs=1e-9)


def test_hold_leakage_needs_a_chop_period_and_a_positive_state():
    with pytest.raises(model.ModelError):
        model_params.hold_leakage(held(0.998, 0.25, 2), held(0.998, -0.25, 2))
    with pytest.raises(model.ModelError):
        model_params.hold_leakage(held(0.998, -0.25, 3), held(0.998, 0.25, 3))


def test_hold_states_before_each_clock_rise(tmp_path):
    time = np.arange(0, 50.001, 0.01) * 1e-9
    clk = np.where((time * 1e9 - 5) % 15 < 7.5, 1.2, 0.0) * (time >= 5e-9)
    state = 0.25 - 1e-3 * np.floor((time * 1e9 - 5) / 15 + 1)
    path = tmp_path / "hold_run.txt"
    np.savetxt(path, np.column_stack([time, clk, state]), header="time clk held", comments="")
    assert model_params.hold_states(path) == pytest.approx([0.25, 0.249, 0.248, 0.247], abs=1e-12)
    np.savetxt(path, np.column_stack([time, clk]), header="time clk", comments="")
    with pytest.raises(model.ModelError):
        model_params.hold_states(path)


def test_leakage_difference_sign():
    assert snr.leakage_difference_pct(0.9968, 0.9984) == pytest.approx(-0.16)
