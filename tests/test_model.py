# =============================================================================
# test_model.py            known answers of the z-domain loop model
# =============================================================================

import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dllx4 import bench, jitter, model

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FREF = 150e6
PERIOD = 1 / FREF


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL_BENCH = load_model_bench()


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


# ----------------------------------------------------------------------------- pump against vctrl
def pump_table(volts, icp, offset=0.0):
    return {"vctrl_v": volts, "error_s": [-1e-9, 1e-9],
            "charge_c": [icp * (offset + 1e-9), icp * (offset - 1e-9)]}


def two_pump_params(offset_low=0.0, offset_high=0.0):
    params = linear_params(icp=40e-6)
    params["pumps"] = [pump_table(0.5, 20e-6, offset_low), pump_table(1.3, 60e-6, offset_high)]
    return params


def test_pump_current_interpolated_in_vctrl():
    params = two_pump_params()
    assert model.pump_current(params, 0.5) == pytest.approx(20e-6, rel=1e-9)
    assert model.pump_current(params, 0.9) == pytest.approx(40e-6, rel=1e-9)
    assert model.pump_current(params, 1.1) == pytest.approx(50e-6, rel=1e-9)
    assert model.pump_current(params, 1.3) == pytest.approx(60e-6, rel=1e-9)


def test_pump_current_held_beyond_the_outer_tables():
    params = two_pump_params()
    assert model.pump_current(params, 0.2) == pytest.approx(20e-6, rel=1e-9)
    assert model.pump_current(params, 1.7) == pytest.approx(60e-6, rel=1e-9)


def test_single_pump_table_serves_every_vctrl():
    params = linear_params(icp=40e-6)
    for volts in (None, 0.4, 0.9, 1.4):
        assert model.pump_current(params, volts) == pytest.approx(40e-6, rel=1e-9)
    params = two_pump_params()
    assert model.pump_current(params) == pytest.approx(40e-6, rel=1e-9)


def test_gain_follows_pump_at_vctrl():
    params = two_pump_params()
    # Kv is -5 ns/V everywhere, C = 2.5 pF
    assert model.loop_gain(params, 0, 0.7) == pytest.approx(30e-6 * 5e-9 / 2.5e-12, rel=0.02)
    assert model.loop_gain(params, 0, 1.1) == pytest.approx(50e-6 * 5e-9 / 2.5e-12, rel=0.02)
    assert model.loop_gain(params, 0, 1.1) > model.loop_gain(params, 0, 0.7)


def test_pump_offset_interpolated_in_vctrl():
    # halfway the net charge 0.5 * 20 uA (50 ps - u) + 0.5 * 60 uA (-50 ps - u) is zero at u = -25 ps
    params = two_pump_params(offset_low=50e-12, offset_high=-50e-12)
    assert model.pump_offset(params, 0.5) == pytest.approx(50e-12, abs=1e-15)
    assert model.pump_offset(params, 1.3) == pytest.approx(-50e-12, abs=1e-15)
    assert model.pump_offset(params, 0.9) == pytest.approx(-25e-12, abs=1e-15)
    assert model.static_error(params, 0.9) == pytest.approx(25e-12, abs=1e-15)


def test_loop_decays_with_gain_at_its_vctrl():
    params = two_pump_params()
    for volts in (0.7, 1.1):
        # a line with D = T at this vctrl in band 0
        shifted = copy.deepcopy(params)
        shifted["tuning"]["delay_s"][0] = [PERIOD - 5e-9 * (value - volts) for value in params["tuning"]["vctrl_v"]]
        gain = model.loop_gain(shifted, 0, volts)
        errors = model.step_errors(shifted, FREF, 0, cycles=30)
        assert errors[10] / errors[9] == pytest.approx(1 - gain, abs=0.005)


def test_pumps_out_of_order_fail():
    params = two_pump_params()
    params["pumps"] = params["pumps"][::-1]
    with pytest.raises(model.ModelError):
        model.check_params(params)


def test_pump_table_of_wrong_sign_at_one_vctrl_fails():
    params = two_pump_params()
    params["pumps"][1]["charge_c"] = params["pumps"][1]["charge_c"][::-1]
    with pytest.raises(model.ModelError):
        model.check_params(params)


def test_pump_table_with_a_local_rise_gives_negative_gain_there():
    params = two_pump_params()
    # falls from end to end, rises by 0.4 fC across zero error
    params["pumps"][0] = {"vctrl_v": 0.5, "error_s": [-200e-12, -20e-12, 20e-12, 200e-12],
                          "charge_c": [4e-15, -0.2e-15, 0.2e-15, -4e-15]}
    model.check_params(params)
    assert model.pump_current(params, 0.5) == pytest.approx(-10e-6, rel=1e-6)
    assert model.loop_gain(params, 0, 0.5) < 0


# ----------------------------------------------------------------------------- bias path
def test_fit_recovers_a_doublet():
    doublet = {"pole_hz": 8e6, "zero_hz": 20e6}
    share = model.bias_step_share(doublet, PERIOD, 16)
    fitted = model.fit_doublet(share, PERIOD)
    assert fitted["pole_hz"] == pytest.approx(8e6, rel=0.02)
    assert fitted["zero_hz"] == pytest.approx(20e6, rel=0.05)


def test_fit_recovers_a_pure_pole():
    # a = 0.6 a period: launch 0 shows 40 %, launch 1 64 %
    share = 1 - 0.6 ** np.arange(1, 17)
    fitted = model.fit_doublet(share, PERIOD)
    assert fitted["pole_hz"] == pytest.approx(-math.log(0.6) / (2 * math.pi * PERIOD), rel=0.01)
    assert fitted["zero_hz"] is None or fitted["zero_hz"] > 100 * fitted["pole_hz"]


def test_fit_of_an_instant_path_puts_the_pole_far_above_the_reference():
    fitted = model.fit_doublet(np.ones(16), PERIOD)
    assert fitted["pole_hz"] > FREF


def test_fit_of_too_few_launches_fails():
    with pytest.raises(model.ModelError):
        model.fit_doublet([0.5, 1.0], PERIOD)


def test_bias_lag_holds_back_the_first_correction():
    params = linear_params(icp=20e-6, cap=2.5e-12, kv=-5e-9)
    plain = model.step_errors(params, FREF, 0, cycles=30)
    params["doublet"] = {"pole_hz": 10e6, "zero_hz": None}
    lagged = model.step_errors(params, FREF, 0, cycles=30)
    gain = model.loop_gain(params, 0, 0.9)
    assert plain[1] / plain[0] == pytest.approx(1 - gain, abs=2e-3)
    # the line shows 1 - exp(-2 pi 10 MHz T) = 34 % of the first correction
    share = 1 - math.exp(-2 * math.pi * 10e6 * PERIOD)
    assert lagged[1] / lagged[0] == pytest.approx(1 - share * gain, abs=2e-3)


def test_doublet_without_pole_fails():
    params = linear_params()
    params["doublet"] = {"pole_hz": 0.0, "zero_hz": None}
    with pytest.raises(model.ModelError):
        model.check_params(params)


# ----------------------------------------------------------------------------- bands not measured
def test_band_not_measured_is_refused():
    params = linear_params()
    params["tuning"]["delay_s"][2] = None
    model.check_params(params)
    assert model.line_delay(params, 0, 0.9) == pytest.approx(PERIOD)
    with pytest.raises(model.ModelError):
        model.line_delay(params, 2, 0.9)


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


# ----------------------------------------------------------------------------- pump memory
def test_delivered_charge_keeps_a_steady_charge():
    out = model.delivered_charges(np.full(20, 3e-15), 0.7, 0.8)
    assert out == pytest.approx(np.full(20, 3e-15), rel=1e-12)


def test_delivered_charge_of_a_step():
    # r = 0.7, a = 0.5: the first event brings 0.7 + 0.3 * 0.5, the second 0.7 + 0.3 * 0.75
    charges = np.concatenate((np.zeros(3), np.full(5, 4e-15)))
    out = model.delivered_charges(charges, 0.7, 0.5)
    assert out[3] == pytest.approx(0.85 * 4e-15, rel=1e-12)
    assert out[4] == pytest.approx(0.925 * 4e-15, rel=1e-12)


def test_pump_memory_fit_recovers_levels_and_doublet():
    levels = np.array([0] * 8 + [1] * 12 + [0] * 4)
    truth = np.array([0.2e-15, -5e-15])
    # memory left by earlier events: 1 fC on the slow state at the start
    measured = model.delivered_charges(truth[levels], 0.75, 0.7, start=1.2e-15)
    fitted, doublet = model.fit_pump_memory(levels, measured, PERIOD)
    assert fitted == pytest.approx(truth, abs=2e-18)
    ratio, decay = model.doublet_share(doublet, PERIOD)
    assert ratio == pytest.approx(0.75, abs=0.005)
    assert decay == pytest.approx(0.7, abs=0.005)


def test_pump_memory_speeds_the_loop_after_its_first_events():
    params = linear_params(icp=20e-6, cap=2.5e-12, kv=-5e-9)
    plain = model.step_errors(params, FREF, 0, cycles=40)
    params["pump_doublet"] = {"pole_hz": 5e6, "zero_hz": 10e6}
    slow = model.step_errors(params, FREF, 0, cycles=40)
    # half the first event's charge comes later, so the first correction is smaller
    assert abs(slow[1]) > abs(plain[1])
    assert slow[1] / slow[0] == pytest.approx(1 - (0.5 + 0.5 * (1 - math.exp(-2 * math.pi * 5e6 * PERIOD)))
                                              * model.loop_gain(params, 0, 0.9), abs=2e-3)


def test_pump_memory_fit_refuses_too_few_events():
    with pytest.raises(model.ModelError):
        model.fit_pump_memory([0, 1, 1], [0.0, 1e-15, 1e-15], PERIOD)


# ----------------------------------------------------------------------------- pump of every band code
def band_pump_params(scales=(1.0, 0.8, 0.6, 0.4)):
    params = linear_params(icp=40e-6)
    params["band_pumps"] = [[pump_table(0.5, 20e-6 * scale), pump_table(1.3, 60e-6 * scale)] for scale in scales]
    return params


def test_gain_takes_the_band_code_of_its_own_pump():
    params = band_pump_params()
    # every band has Kv = -5 ns/V, so K follows the code's pump alone
    for band, scale in enumerate((1.0, 0.8, 0.6, 0.4)):
        assert model.pump_current(params, 0.9, band) == pytest.approx(40e-6 * scale, rel=1e-9)
        assert model.loop_gain(params, band, 0.9) == pytest.approx(40e-6 * scale * 5e-9 / 2.5e-12, rel=0.02)


def test_pump_without_a_band_uses_the_shared_tables():
    params = band_pump_params()
    assert model.pump_current(params, 0.9) == pytest.approx(40e-6, rel=1e-9)


def test_loop_decays_with_the_pump_of_its_band():
    params = band_pump_params()
    for band in (0, 3):
        shifted = copy.deepcopy(params)
        shifted["tuning"]["delay_s"][band] = [PERIOD - 5e-9 * (value - 0.9) for value in params["tuning"]["vctrl_v"]]
        gain = model.loop_gain(shifted, band, 0.9)
        errors = model.step_errors(shifted, FREF, band, cycles=30)
        assert errors[10] / errors[9] == pytest.approx(1 - gain, abs=0.005)


def test_static_error_follows_the_band_code():
    params = band_pump_params()
    params["band_pumps"][2] = [pump_table(0.5, 20e-6, 30e-12), pump_table(1.3, 60e-6, 30e-12)]
    assert model.static_error(params, 0.9, 2) == pytest.approx(-30e-12, abs=1e-15)
    assert model.static_error(params, 0.9, 1) == pytest.approx(0.0, abs=1e-15)


def test_band_memory_is_the_middle_table_of_its_code():
    params = band_pump_params()
    params["band_pumps"][1][0]["pump_doublet"] = {"pole_hz": 5e6, "zero_hz": 10e6}
    params["band_pumps"][1][1]["pump_doublet"] = {"pole_hz": 7e6, "zero_hz": 10e6}
    params["pump_doublet"] = {"pole_hz": 9e6, "zero_hz": 10e6}
    assert model.pump_memory(params, 1)["pole_hz"] == 5e6
    assert model.pump_memory(params, 0)["pole_hz"] == 9e6


def test_band_change_takes_the_new_band_memory():
    params = band_pump_params(scales=(1.0, 1.0, 1.0, 1.0))
    params["band_pumps"][1][0]["pump_doublet"] = {"pole_hz": 5e6, "zero_hz": 10e6}
    loop = model.LoopModel(params, FREF)
    model.start_lock(loop, 0, 0.9)
    loop.step(0, 0, 1)
    assert loop.memory_share is None

    # r = 0.5 in band 1, so the first event after the change brings 0.5 + 0.5 (1 - a) of its charge
    loop.shift_phase(-100e-12)
    before = loop.vctrl
    loop.step(1, 0, 1)
    ratio, decay = model.doublet_share({"pole_hz": 5e6, "zero_hz": 10e6}, PERIOD)
    assert loop.memory_share == pytest.approx((ratio, decay), rel=1e-12)
    table = model.pump_charge(params, loop.last_error, before, 1)
    assert (loop.vctrl - before) * params["loop_cap_f"] == pytest.approx((0.5 + 0.5 * (1 - decay)) * table, rel=1e-9)


@pytest.mark.parametrize("damage", ["short", "order", "sign", "no_vctrl"])
def test_garbled_band_pumps_fail(damage):
    params = band_pump_params()
    if damage == "short":
        params["band_pumps"] = params["band_pumps"][:3]
    elif damage == "order":
        params["band_pumps"][2] = params["band_pumps"][2][::-1]
    elif damage == "sign":
        params["band_pumps"][1][0]["charge_c"] = params["band_pumps"][1][0]["charge_c"][::-1]
    else:
        del params["band_pumps"][3][1]["vctrl_v"]
    with pytest.raises(model.ModelError):
        model.check_params(params)


def test_gain_range_finds_each_end_in_both_orders():
    first = band_pump_params(scales=(1.0, 0.5, 0.5, 0.5))
    second = band_pump_params(scales=(0.5, 1.0, 0.5, 0.5))
    for params in (first, second):
        for band in range(model.BANDS):
            params["tuning"]["delay_s"][band] = [1 / 110e6 - 5e-9 * (value - 0.9) for value in params["tuning"]["vctrl_v"]]
    for params, strong in ((first, 0), (second, 1)):
        (k_min, band_min, _, _), (k_max, band_max, _, _) = MODEL_BENCH.gain_range(params)
        assert band_max == strong
        assert band_min != strong
        assert k_max > 1.5 * k_min


# ----------------------------------------------------------------------------- line points
def test_fixed_point_moves_delay_by_the_period_sensitivity():
    # D(T) = D* + s (T - D*) with D* = 6 ns and s = -0.02, taken at T = 6.18 ns and 5.82 ns
    tuning = {"vctrl_v": [0.5, 1.0], "delay_s": [[6e-9 - 0.02 * 0.18e-9, 6e-9 + 0.02 * 0.18e-9]],
              "period_s": [[6.18e-9, 5.82e-9]]}
    moved = MODEL_BENCH.fixed_point_table(tuning, -0.02)
    assert moved["delay_s"][0] == pytest.approx([6e-9, 6e-9], abs=1e-16)
    assert moved["period_s"] == tuning["period_s"]
    # a point far from its period is left as measured
    far = {**tuning, "period_s": [[9e-9, 5.4e-9]]}
    assert MODEL_BENCH.fixed_point_table(far, -0.02)["delay_s"][0][0] == tuning["delay_s"][0][0]
    assert MODEL_BENCH.at_fixed_point(6e-9 - 0.018 * 0.18e-9, 6.18e-9) == pytest.approx(6e-9, abs=1e-16)


# ----------------------------------------------------------------------------- merged kicks
def test_kicks_share_periods_only_across_lanes():
    reference = {node: 1e-9 for node, *_ in MODEL_BENCH.KICKS.values()}
    plan, cycles = MODEL_BENCH.kick_plan(reference, 0.3e-9)
    for cell, (_, _, _, _, _, count) in MODEL_BENCH.KICKS.items():
        assert sum(kick["cell"] == cell for kick in plan) == count
    by_cycle = {}
    for kick in plan:
        by_cycle.setdefault(kick["cycle"], []).append(kick)
        assert (kick["cycle"] - MODEL_BENCH.KICK_WARMUP) % 2 == 0
    for kicks in by_cycle.values():
        victims = [MODEL_BENCH.VICTIM[kick["cell"]] for kick in kicks]
        assert len(victims) == len(set(victims))
        assert not {"t8", "p8"} <= set(victims)
    assert cycles == max(by_cycle) + 4
