# =============================================================================
# test_measure.py          known-answer tests for the measurement functions
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from dllx4.measure import (
    MeasurementError, SPUR_FLOOR_DBC, crossings, duty_pct, falling_edges, lock_check, power_mw,
    read_raw, read_wrdata, rising_edges, rms, rms_jitter_ps, settling_cycles, spur_dbc, static_error,
    static_error_ps, worst, worst_of, paired_errors,
)

CASES = Path(__file__).parent / "cases"

FREF   = 150e6
PERIOD = 1 / FREF
FOUT   = 4 * FREF


# ----------------------------------------------------------------------------- helpers
def output_edges(pattern, periods=16, offset=3.7e-9):
    """Rising output edges on a T/4 grid plus a repeating edge-error pattern."""
    index = np.arange(periods * 4)
    return offset + index * PERIOD / 4 + np.tile(pattern, periods)


def sideband_dbc(amplitude):
    return 20 * math.log10(math.pi * FOUT * amplitude)


def pulse_train(high_fraction, period=10e-9, cycles=6, steps=400):
    """Sampled trapezoid clock between 0 and 1 V with 2 % edges."""
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = (time / period) % 1
    edge = 0.02
    value = np.clip(np.minimum(phase / edge, (high_fraction + edge - phase) / edge), 0, 1)
    return time, value


# ----------------------------------------------------------------------------- wrdata
def test_read_pairs_with_names():
    time, columns = read_wrdata(CASES / "waveforms_pairs.txt")
    assert list(columns) == ["v(a)", "v(b)", "i(vdd)"]
    assert time[0] == 0 and time[-1] == pytest.approx(20e-9)
    assert np.all(columns["i(vdd)"] == pytest.approx(-1.8e-3))


def test_read_single_scale_without_names():
    time, columns = read_wrdata(CASES / "waveforms_single.txt")
    paired_time, paired = read_wrdata(CASES / "waveforms_pairs.txt")
    assert list(columns) == [0, 1, 2]
    np.testing.assert_array_equal(time, paired_time)
    np.testing.assert_array_equal(columns[1], paired["v(b)"])


def test_read_forced_layout(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 3.0 1.0 4.0\n")
    _, pairs = read_wrdata(path)
    _, single = read_wrdata(path, singlescale=True)
    assert [list(column) for column in pairs.values()] == [[1.0, 3.0], [2.0, 4.0]]
    assert len(single) == 3


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(path)


def test_read_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time            v(a)\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(path)


def test_read_garbled_line():
    with pytest.raises(MeasurementError, match=r"garbled\.txt:7: unparsable line"):
        read_wrdata(CASES / "garbled.txt")


def test_read_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 3.0 1.0\n")
    with pytest.raises(MeasurementError, match=":2: 3 columns, expected 4"):
        read_wrdata(path)


def test_read_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0 1.0\n 1.0 nan\n")
    with pytest.raises(MeasurementError, match=":2: non-finite"):
        read_wrdata(path)


def test_read_time_going_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n")
    with pytest.raises(MeasurementError, match="not increasing"):
        read_wrdata(path)


def test_read_mismatched_time_columns(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1.0 3.0 1.5 4.0\n")
    with pytest.raises(MeasurementError, match="time column 3 differs"):
        read_wrdata(path)


# ----------------------------------------------------------------------------- crossings
def test_crossings_on_sine():
    frequency = 100e6
    time = np.linspace(0, 5 / frequency, 1001)
    value = np.sin(2 * math.pi * frequency * time)
    rises = crossings(time, value, 0.5, "rise")
    falls = crossings(time, value, 0.5, "fall")
    cycle = np.arange(5) / frequency
    np.testing.assert_allclose(rises, cycle + 1 / (12 * frequency), rtol=0, atol=2e-13)
    np.testing.assert_allclose(falls, cycle + 5 / (12 * frequency), rtol=0, atol=2e-13)
    np.testing.assert_array_equal(rising_edges(time, value, 0.5), rises)


def test_crossings_from_ngspice_file():
    time, columns = read_wrdata(CASES / "waveforms_pairs.txt")
    period = 10e-9
    np.testing.assert_allclose(rising_edges(time, columns["v(a)"], 0.5),
                               [period / 12, period * 13 / 12], rtol=0, atol=1e-12)
    np.testing.assert_allclose(falling_edges(time, columns["v(a)"], 0.5),
                               [period * 5 / 12, period * 17 / 12], rtol=0, atol=1e-12)
    np.testing.assert_allclose(rising_edges(time, columns["v(b)"], 0.9),
                               [1.05e-9, 11.05e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling_edges(time, columns["v(b)"], 0.9),
                               [4.05e-9, 14.05e-9], rtol=0, atol=1e-15)


def test_crossing_on_a_sample_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "fall"), [3.0])


def test_crossings_bad_direction():
    with pytest.raises(MeasurementError, match="'rise' or 'fall'"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_crossings_nan_input():
    with pytest.raises(MeasurementError, match="non-finite value nan at index 1"):
        crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, "rise")


def test_crossings_too_short():
    with pytest.raises(MeasurementError, match="1 values, at least 2 needed"):
        crossings([0.0], [0.0], 0.5, "rise")


def test_crossings_length_mismatch():
    with pytest.raises(MeasurementError, match="3 samples against 2 time points"):
        crossings([0.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


# ----------------------------------------------------------------------------- static error
def test_static_error_sign_and_value():
    offset = 12e-12
    reference = 2e-9 + np.arange(40) * PERIOD
    delayed = reference[:-1] + PERIOD + offset
    error = static_error(reference, delayed, PERIOD)
    assert error.size == 39
    np.testing.assert_allclose(error, offset, rtol=0, atol=1e-18)
    assert static_error_ps(reference, delayed, PERIOD) == pytest.approx(12.0, abs=1e-6)
    np.testing.assert_allclose(static_error(delayed, reference, PERIOD), -offset, rtol=0, atol=1e-18)


def test_static_error_leading_line_is_negative():
    reference = np.arange(30) * PERIOD
    delayed = reference[:-1] + PERIOD - 7e-12
    assert np.all(static_error(reference, delayed, PERIOD) < 0)
    assert static_error_ps(reference, delayed, PERIOD) == pytest.approx(7.0, abs=1e-6)


def test_static_error_mean_of_last_pairs():
    reference = np.arange(41) * PERIOD
    settle = np.concatenate((np.full(24, 40e-12), np.full(16, 5e-12)))
    delayed = reference[:-1] + PERIOD + settle
    assert static_error_ps(reference, delayed, PERIOD) == pytest.approx(5.0, abs=1e-6)


def test_paired_errors_first_index():
    # the line delivers its first edge only before the fourth reference edge
    reference = np.arange(20) * PERIOD
    delayed = reference[2:-1] + PERIOD + 3e-12
    first, error = paired_errors(reference, delayed, PERIOD)
    assert first == 3
    assert error.size == 17
    np.testing.assert_allclose(error, 3e-12, rtol=0, atol=1e-18)


def test_static_error_lost_edge():
    reference = np.arange(20) * PERIOD
    delayed = np.delete(reference[:-1] + PERIOD + 10e-12, 8)
    with pytest.raises(MeasurementError, match="has no t8 edge within half a period"):
        static_error(reference, delayed, PERIOD)


def test_static_error_too_few_pairs():
    reference = np.arange(10) * PERIOD
    delayed = reference[:-1] + PERIOD
    with pytest.raises(MeasurementError, match="9 edge pairs, at least 16 needed"):
        static_error_ps(reference, delayed, PERIOD)


# ----------------------------------------------------------------------------- spur
@pytest.mark.parametrize("step, dbc", [(20e-12, -37.5), (8e-12, -45.4)])
def test_spur_sawtooth(step, dbc):
    worst_dbc, sidebands = spur_dbc(output_edges(np.arange(4) * step / 4), FREF)
    assert sidebands[1] == pytest.approx(sideband_dbc(0.3536 * step), abs=0.5)
    assert sidebands[1] == pytest.approx(dbc, abs=0.1)
    assert sidebands[2] == pytest.approx(sideband_dbc(0.125 * step), abs=0.5)
    assert sidebands[3] == pytest.approx(sidebands[1], abs=1e-6)
    assert worst_dbc == sidebands[1]


@pytest.mark.parametrize("amplitude", [10e-12, 3e-12])
def test_spur_alternate_stages(amplitude):
    worst_dbc, sidebands = spur_dbc(output_edges([0, amplitude, 0, amplitude]), FREF)
    assert sidebands[2] == pytest.approx(sideband_dbc(amplitude / 2), abs=0.5)
    assert sidebands[1] < -150 and sidebands[3] < -150
    assert worst_dbc == sidebands[2]


def test_spur_ignores_period_and_offset():
    edges = output_edges(np.arange(4) * 20e-12 / 4)
    stretched = 1e-9 + 1.001 * edges
    assert spur_dbc(stretched, FREF)[0] == pytest.approx(spur_dbc(edges, FREF)[0], abs=0.05)


def test_spur_clean_edges_at_floor():
    worst_dbc, sidebands = spur_dbc(np.arange(64) * PERIOD / 4, FREF)
    assert worst_dbc == SPUR_FLOOR_DBC
    assert all(value == SPUR_FLOOR_DBC for value in sidebands.values())


def test_spur_partial_period():
    with pytest.raises(MeasurementError, match="not a whole number of reference periods"):
        spur_dbc(output_edges([0, 0, 0, 0])[:-1], FREF)


def test_spur_lost_edge():
    edges = output_edges([0, 0, 0, 0], periods=17)
    with pytest.raises(MeasurementError, match="lost or extra edge"):
        spur_dbc(np.delete(edges, [10, 11, 12, 13]), FREF)


def test_spur_output_frequency_given_as_reference():
    with pytest.raises(MeasurementError, match="does not match"):
        spur_dbc(output_edges([0, 0, 0, 0]), FOUT)


# ----------------------------------------------------------------------------- duty, power, jitter
def test_duty_of_sampled_clock():
    time, value = pulse_train(0.30)
    rises = rising_edges(time, value, 0.5)
    falls = falling_edges(time, value, 0.5)
    assert duty_pct(rises, falls) == pytest.approx(30.0, abs=0.01)
    assert duty_pct(falls, rises) == pytest.approx(70.0, abs=0.01)


def test_duty_from_ngspice_file():
    time, columns = read_wrdata(CASES / "waveforms_single.txt")
    clock = columns[1]
    assert duty_pct(rising_edges(time, clock, 0.9), falling_edges(time, clock, 0.9)) == \
        pytest.approx(30.0, abs=1e-6)


def test_duty_missing_fall():
    with pytest.raises(MeasurementError, match="no falling edge between"):
        duty_pct([0.0, 1.0, 2.0], [0.3, 2.3])


def test_power_of_ramp_current():
    time = np.arange(0, 10.01e-9, 0.3e-9)
    current = -(1e-3 + 1e-3 * time / 10e-9)
    assert power_mw(time, current, 1.8, 2e-9, 6e-9) == pytest.approx(1.8 * 1.4, rel=1e-9)
    assert power_mw(time, -current, 1.8, 2e-9, 6e-9) == pytest.approx(-1.8 * 1.4, rel=1e-9)


def test_power_from_ngspice_file():
    time, columns = read_wrdata(CASES / "waveforms_pairs.txt")
    assert power_mw(time, columns["i(vdd)"], 1.8, 1e-9, 19e-9) == pytest.approx(3.24, rel=1e-6)


def test_power_window_outside():
    with pytest.raises(MeasurementError, match="is not inside"):
        power_mw([0.0, 1.0], [-1.0, -1.0], 1.8, 0.5, 2.0)


def test_rms():
    assert rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))


def test_rms_jitter_of_normal_edges():
    generator = np.random.default_rng(7)
    sigma = 2e-12
    count = 4000
    edges = 5e-9 + np.arange(count) * PERIOD / 4 * 1.0002 + generator.normal(0, sigma, count)
    assert rms_jitter_ps(edges) == pytest.approx(2.0, rel=0.03)


def test_rms_jitter_too_short():
    with pytest.raises(MeasurementError, match="at least 3 needed"):
        rms_jitter_ps([0.0, 1e-9])


# ----------------------------------------------------------------------------- worst case
def test_worst_both_orders():
    assert worst([1.0, -2.0]) == -2.0
    assert worst([-2.0, 1.0]) == -2.0
    assert worst([3.0, 5.0], key=lambda value: -value) == 3.0
    assert worst([5.0, 3.0], key=lambda value: -value) == 3.0


def test_worst_of_both_orders():
    assert worst_of([-40.0, -35.0], better="low") == -35.0
    assert worst_of([-35.0, -40.0], better="low") == -35.0
    assert worst_of([300.0, 290.0], better="high") == 290.0
    assert worst_of([290.0, 300.0], better="high") == 290.0
    assert worst_of({"tt": 1.2, "ss": 1.5}, better="low") == 1.5


def test_worst_empty():
    with pytest.raises(MeasurementError, match="no values"):
        worst([])
    with pytest.raises(MeasurementError, match="no values"):
        worst_of([], better="low")


def test_worst_of_nan():
    with pytest.raises(MeasurementError, match="not a finite number"):
        worst_of([1.0, math.nan], better="high")


def test_worst_of_bad_direction():
    with pytest.raises(MeasurementError, match="'low' or 'high'"):
        worst_of([1.0], better="max")


# ----------------------------------------------------------------------------- loop
@pytest.mark.parametrize("gain", [0.05, 0.1, 0.2])
def test_settling_of_geometric_decay(gain):
    before = np.full(12, 1e-12)
    decay = -100e-12 * (1 - gain) ** np.arange(300)
    cycles = settling_cycles(np.concatenate((before, decay)), start=12)
    assert cycles == pytest.approx(math.log(9) / -math.log(1 - gain), abs=0.02)


def test_settling_never_reaches():
    with pytest.raises(MeasurementError, match="never falls to"):
        settling_cycles(0.99 ** np.arange(50), start=0)


def test_settling_zero_step():
    with pytest.raises(MeasurementError, match="is zero"):
        settling_cycles(np.zeros(10), start=0)


def test_lock_check():
    settled = np.full(32, 5e-12)
    assert lock_check(settled)
    assert lock_check(-settled)

    outlier = settled.copy()
    outlier[3] = 60e-12
    assert not lock_check(outlier)
    assert not lock_check(-outlier)

    drifting = settled.copy()
    drifting[-8:] += 4e-12
    assert not lock_check(drifting)

    slow = settled.copy()
    slow[-8:] += 2e-12
    assert lock_check(slow)


def test_lock_check_too_short():
    with pytest.raises(MeasurementError, match="at least 16 needed"):
        lock_check(np.zeros(10))


# ----------------------------------------------------------------------------- binary raw files
def _raw(path, names, rows, cut=0):
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_read_raw_gives_named_vectors(tmp_path):
    rows = [[0.0, 0.0, 1.8], [1e-9, 0.9, 0.9], [2e-9, 1.8, 0.0]]
    time, vectors = read_raw(_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], rows))
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert vectors["v(a)"].tolist() == [0.0, 0.9, 1.8]
    assert vectors["v(b)"].tolist() == [1.8, 0.9, 0.0]


def test_read_raw_drops_a_record_cut_short(tmp_path):
    rows = [[0.0, 0.0], [1e-9, 0.5], [2e-9, 1.0]]
    time, vectors = read_raw(_raw(tmp_path / "a.raw", ["time", "v(a)"], rows, cut=4))
    assert time.tolist() == [0.0, 1e-9]
    assert vectors["v(a)"].tolist() == [0.0, 0.5]


def test_read_raw_refuses_a_file_without_binary_section(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasurementError, match="Binary"):
        read_raw(path)


def test_read_raw_refuses_a_wrong_variable_count(tmp_path):
    path = _raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(MeasurementError, match="variables"):
        read_raw(path)


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------- line step
def _line_step_edges(top=PERIOD - 2e-12, move=60e-12, decay=0.5, sensitivity=0.04, step=100e-12):
    from dllx4 import bench

    launches = bench.STEP_SETTLE + 2 * bench.STEP_WATCH
    periods = [PERIOD if n < bench.STEP_SETTLE + bench.STEP_WATCH else PERIOD + step for n in range(launches)]
    t0 = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))[:launches]
    delays = np.full(launches, top)
    after = np.arange(launches) >= bench.STEP_SETTLE
    delays[after] += move * (1 - decay ** (np.arange(launches)[after] - bench.STEP_SETTLE + 1))
    delays[bench.STEP_SETTLE + bench.STEP_WATCH:] += sensitivity * step
    return t0, t0 + delays


def test_line_step_figures_of_a_known_response():
    from dllx4 import bench

    t0, t8 = _line_step_edges()
    found = bench.step_figures(t0, t8, t0)
    assert found["delay_top_s"] == pytest.approx(PERIOD - 2e-12, abs=1e-15)
    assert found["delay_bottom_s"] == pytest.approx(PERIOD + 58e-12, abs=0.1e-12)
    assert (found["delay_longer_s"] - found["delay_bottom_s"]) / 100e-12 == pytest.approx(0.04, abs=1e-3)
    assert found["share"][:3] == pytest.approx([0.5, 0.75, 0.875], abs=1e-3)


def test_line_step_of_a_rising_delay_gives_the_same_shares():
    from dllx4 import bench

    t0, t8 = _line_step_edges(move=-60e-12)
    found = bench.step_figures(t0, t8, t0)
    assert found["delay_bottom_s"] < found["delay_top_s"]
    assert found["share"][:2] == pytest.approx([0.5, 0.75], abs=1e-3)


def test_line_step_refuses_a_lost_t8_edge():
    from dllx4 import bench

    t0, t8 = _line_step_edges()
    with pytest.raises(bench.BenchError, match="no single t8"):
        bench.step_figures(t0, np.delete(t8, bench.STEP_SETTLE + 3), t0)


def test_line_step_refuses_a_missing_t0_edge():
    from dllx4 import bench

    t0, t8 = _line_step_edges()
    with pytest.raises(bench.BenchError, match="t0 edge is missing"):
        bench.step_figures(np.delete(t0, bench.STEP_SETTLE + 2), t8, t0)


def test_line_step_takes_a_line_that_dropped_its_first_launches():
    from dllx4 import bench

    t0, t8 = _line_step_edges()
    found = bench.step_figures(t0[3:], t8[3:], t0)
    assert found["share"][:2] == pytest.approx([0.5, 0.75], abs=1e-3)


def test_line_step_refuses_a_step_that_moved_nothing():
    from dllx4 import bench

    t0, t8 = _line_step_edges(move=1e-12)
    with pytest.raises(bench.BenchError, match="moved D"):
        bench.step_figures(t0, t8, t0)
