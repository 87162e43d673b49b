# =============================================================================
# test_model.py            known answers of the z-domain loop model
# =============================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dllx4 import jitter, model

CASES = Path(__file__).resolve().parent / "cases"
FREF = 150e6
PERIOD = 1 / FREF


# ----------------------------------------------------------------------------- synthetic parameters
def linear_params(icp=40e-6, cap=2.5e-12, kv=-5e-9, period=PERIOD):
    """A line whose delay is exactly linear in vctrl, with D = T at 0.9 V in band 0."""
    volts = [round(value, 3) for value in np.linspace(0.0, 1.8, 37)]
    delays = []
    for band in range(model.BANDS):
        centre = period * (1 + 0.6 * band)
        delays.append([centre + kv * (volts_ - 0.9) for volts_ in volts])
    return {
        "vdd": 1.8,
        "loop_cap_f": cap,
        "tuning": {"vctrl_v": volts, "delay_s": delays},
        "pump": {"error_s": [-1e-9, 1e-9], "charge_c": [icp * 1e-9, -icp * 1e-9]},
        "window": {"vc_lo_v": 0.59, "vc_hi_v": 1.21},
        "sampler": {"early_s": 80e-12, "late_s": 80e-12},
    }


# ----------------------------------------------------------------------------- loop gain
def test_gain_from_pump_capacitor_and_delay_gain():
    params = linear_params(icp=40e-6, cap=2.5e-12, kv=-5e-9)
    assert model.pump_current(params) == pytest.approx(40e-6, rel=1e-9)
    gain = model.loop_gain(params, 0, 0.9)
    assert gain == pytest.approx(40e-6 * 5e-9 / 2.5e-12, rel=0.02)


def test_gain_scales_with_k_scale():
    params = linear_params()
    assert model.loop_gain(params, 0, 0.9, k_scale=2.0) == pytest.approx(2 * model.loop_gain(params, 0, 0.9))


def test_error_decays_by_one_minus_k_each_cycle():
    params = linear_params(icp=20e-6, cap=2.5e-12, kv=-5e-9)
    gain = model.loop_gain(params, 0, 0.9)
    errors = model.step_response(params, FREF, 0, step_s=100e-12, cycles=30)
    assert errors[0] == pytest.approx(-(1 - gain) * 100e-12, rel=0.03)
    ratio = errors[10] / errors[9]
    assert ratio == pytest.approx(1 - gain, abs=0.005)


def test_line_too_fast_lowers_vctrl():
    params = linear_params()
    loop = model.LoopModel(params, FREF)
    model.start_lock(loop, 0, 1.0)
    assert loop.delay < PERIOD
    before = loop.vctrl
    loop.step(0, 0, 1)
    assert loop.vctrl < before


def test_period_sensitivity_scales_gain():
    params = linear_params(icp=20e-6, cap=2.5e-12, kv=-5e-9)
    plain = model.loop_gain(params, 0, 0.9)
    params["period_sensitivity"] = -1.0
    assert model.loop_gain(params, 0, 0.9) == pytest.approx(2 * plain, rel=1e-9)
    errors = model.step_response(params, FREF, 0, cycles=30)
    assert errors[10] / errors[9] == pytest.approx(1 - 2 * plain, abs=0.005)


# ----------------------------------------------------------------------------- settling
@pytest.mark.parametrize("gain", [0.03, 0.05, 0.2])
def test_first_order_settling(gain):
    assert model.settling_cycles_first_order(gain) == pytest.approx(math.log(9) / -math.log(1 - gain))


def test_settling_of_known_gain():
    assert model.settling_cycles_first_order(0.05) == pytest.approx(42.84, abs=0.01)


def test_model_step_settles_as_first_order():
    from dllx4 import measure

    params = linear_params(icp=20e-6, cap=2.5e-12, kv=-5e-9)
    gain = model.loop_gain(params, 0, 0.9)
    errors = model.step_response(params, FREF, 0, cycles=200)
    series = np.concatenate(([-100e-12], errors))
    cycles = measure.settling_cycles(series, 0)
    assert cycles == pytest.approx(model.settling_cycles_first_order(gain), rel=0.05)


# ----------------------------------------------------------------------------- spur
def test_sideband_of_20ps_at_600mhz():
    assert model.sideband_dbc(20e-12, 600e6) == pytest.approx(-37.5, abs=0.05)


def test_spur_from_edge_train_matches_formula():
    assert model.spur_dbc(20e-12, FREF) == pytest.approx(-37.5, abs=0.1)
    assert model.spur_dbc(-20e-12, FREF) == pytest.approx(-37.5, abs=0.1)


def test_spur_doubles_with_error():
    assert model.spur_dbc(40e-12, FREF) - model.spur_dbc(20e-12, FREF) == pytest.approx(6.02, abs=0.1)


def test_static_error_is_pump_offset():
    params = linear_params(icp=40e-6)
    # 4 fC of net charge at zero error: the loop settles where the pump cancels it
    params["pump"]["charge_c"] = [value + 4e-15 for value in params["pump"]["charge_c"]]
    assert model.pump_offset(params) == pytest.approx(100e-12, rel=1e-6)
    assert model.static_error(params) == pytest.approx(-100e-12, rel=1e-6)
    loop = model.LoopModel(params, FREF)
    model.start_lock(loop, 0, 0.9)
    for _ in range(400):
        loop.step(0, 0, 1)
    assert loop.error == pytest.approx(-100e-12, abs=1e-13)


# ----------------------------------------------------------------------------- noise transfer
def test_reference_transfer_ends():
    gain = 0.1
    assert abs(model.reference_transfer(1e3, FREF, gain)) == pytest.approx(1.0, abs=1e-3)
    assert abs(model.reference_transfer(FREF / 2, FREF, gain)) == pytest.approx((2 + gain) / (2 - gain), rel=1e-9)


def test_line_transfer_ends():
    gain = 0.1
    low = 10e3
    expected = 2 * math.pi * low / FREF / gain
    assert abs(model.line_transfer(low, FREF, gain)) == pytest.approx(expected, rel=0.01)
    assert abs(model.line_transfer(FREF / 2, FREF, gain)) == pytest.approx(2 / (2 - gain), rel=1e-9)


# ----------------------------------------------------------------------------- controls and samplers
def test_preset_holds_vctrl_at_vdd():
    params = linear_params()
    loop = model.LoopModel(params, FREF)
    model.start_lock(loop, 0, 0.5)
    loop.step(0, 1, 1)
    assert loop.vctrl == pytest.approx(1.8)
    assert loop.delay == pytest.approx(model.line_delay(params, 0, 1.8))


def test_en_low_stops_the_pump():
    params = linear_params()
    loop = model.LoopModel(params, FREF)
    model.start_lock(loop, 0, 1.0)
    loop.step(0, 0, 0)
    assert loop.vctrl == 1.0


def test_window_flags():
    params = linear_params()
    loop = model.LoopModel(params, FREF)
    assert loop.step(0, 1, 0)["vc_hi"] == 1
    model.start_lock(loop, 0, 0.4)
    out = loop.step(0, 0, 0)
    assert (out["vc_lo"], out["vc_hi"]) == (1, 0)


def test_sampler_thresholds_both_ways():
    sampler = {"early_s": 80e-12, "late_s": 80e-12}
    assert model.sampler_flags(PERIOD, PERIOD, sampler) == (0, 0)
    assert model.sampler_flags(PERIOD - 100e-12, PERIOD, sampler) == (1, 0)
    assert model.sampler_flags(PERIOD + 100e-12, PERIOD, sampler) == (0, 1)
    assert model.sampler_flags(PERIOD - 60e-12, PERIOD, sampler) == (0, 0)
    assert model.sampler_flags(PERIOD + 60e-12, PERIOD, sampler) == (0, 0)


@pytest.mark.parametrize("multiple, expected", [(1, (0, 0)), (2, (0, 1)), (3, (1, 0))])
def test_harmonic_flags(multiple, expected):
    for offset in (-PERIOD / 10, 0.0, PERIOD / 10):
        assert model.harmonic_flags(multiple * PERIOD + offset, PERIOD) == expected


def test_start_above_2t_locks_to_3t():
    params = linear_params()
    loop = model.LoopModel(params, FREF)
    # From preset band 3 runs at 2.1 T, so the first t8 edge after en is paired three periods on.
    loop.step(3, 1, 0)
    for _ in range(2000):
        out = loop.step(3, 0, 1)
    assert loop.harmonic == 2
    assert abs(loop.error) < 1e-12
    assert (out["hm2"], out["hm3"]) == (1, 0)


# ----------------------------------------------------------------------------- parameter files
def test_committed_parameters_load():
    params = model.load_params(CASES / "model_params_tt.json")
    for band in range(model.BANDS):
        assert model.delay_gain(params, band, 0.9) < 0
    assert 0.01 < model.loop_gain(params, 0, 0.9) < 0.5


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ vdd: 1.8")
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_missing_key_fails(tmp_path):
    params = linear_params()
    del params["pump"]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_pump_of_wrong_sign_fails():
    params = copy.deepcopy(linear_params())
    params["pump"]["charge_c"] = params["pump"]["charge_c"][::-1]
    with pytest.raises(model.ModelError):
        model.LoopModel(params, FREF)


# ----------------------------------------------------------------------------- jitter estimate
def test_sensitivity_of_a_box():
    taus = np.linspace(-100e-12, 100e-12, 11)
    shifts = np.full(taus.size, 2e-12)
    area, square = jitter.sensitivity(taus[::-1], shifts[::-1], 1e-15)
    assert area == pytest.approx(2e-12 / 1e-15 * 200e-12, rel=1e-9)
    assert square == pytest.approx((2e-12 / 1e-15) ** 2 * 200e-12, rel=1e-9)


def test_white_noise_gives_known_rms():
    # S = 1e-22 A^2/Hz on a box of 2 ps/fC over 200 ps gives sigma^2 = S/2 * (2e3)^2 * 200e-12 an edge.
    freq = np.logspace(3, 10, 50)
    source = jitter.split_noise(freq, np.full(freq.size, 1e-11))
    gamma = 2e-12 / 1e-15
    area, square = gamma * 200e-12, gamma ** 2 * 200e-12
    spectrum = jitter.edge_spectrum(jitter.band_grid(), source, area, square, FREF)
    expected = math.sqrt(1e-22 / 2 * square * (jitter.BAND_HIGH_HZ - jitter.BAND_LOW_HZ) / (FREF / 2))
    assert jitter.integrate(jitter.band_grid(), spectrum) == pytest.approx(expected, rel=1e-3)


def test_flicker_scales_with_sensitivity_area():
    freq = np.logspace(3, 10, 71)
    density = np.sqrt(1e-24 + 1e-19 * 1e3 / freq)
    source = jitter.split_noise(freq, density)
    one = jitter.edge_spectrum(np.array([1e5]), source, 1e-6, 0.0, FREF)
    two = jitter.edge_spectrum(np.array([1e5]), source, 2e-6, 0.0, FREF)
    assert two[0] == pytest.approx(4 * one[0], rel=1e-9)
    assert one[0] == pytest.approx(1e-19 * 1e3 / 1e5 * 1e-12, rel=0.02)


def test_missing_source_fails():
    freq = np.logspace(3, 10, 50)
    source = (jitter.split_noise(freq, np.full(freq.size, 1e-12)), 1e-6, 1e-3)
    with pytest.raises(jitter.JitterError):
        jitter.estimate({"stage": source}, FREF, 0.05)
