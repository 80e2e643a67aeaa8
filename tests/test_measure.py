import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# LINE FIT

def test_line_error_known_bump():
    vctrl = np.arange(10.0)
    gain = 10 * vctrl
    gain[4] += 1
    assert measure.line_error(vctrl, gain) == pytest.approx(0.7, abs=1e-9)


def test_line_error_ignores_points_outside_central_span():
    vctrl = np.arange(10.0)
    gain = 10 * vctrl
    gain[0] -= 5
    gain[9] += 5
    assert measure.line_error(vctrl, gain) == pytest.approx(0.0, abs=1e-9)


def test_line_error_refuses_short_range_and_bad_input():
    with pytest.raises(MeasureError):
        measure.line_error([0.2, 0.5, 0.9], [0.0, 10.0, 20.0])
    with pytest.raises(MeasureError):
        measure.line_error([0.2, 0.5], [0.0, 60.0, 70.0])


def test_read_rows_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0.2 -30.1\n0.3 -20.5\n")
    assert measure.read_rows(str(good), 2).shape == (2, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0.2 -30.1\n0.3 nope\n")
    with pytest.raises(MeasureError):
        measure.read_rows(str(garbled), 2)
    short = tmp_path / "short.dat"
    short.write_text("0.2 -30.1\n0.3\n")
    with pytest.raises(MeasureError):
        measure.read_rows(str(short), 2)
    with pytest.raises(MeasureError):
        measure.read_rows(str(tmp_path / "absent.dat"), 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.read_rows(str(empty), 2)


# ATP

VCTRL = np.array([0.2, 0.375, 0.55, 0.725, 0.9])
FRACTION = np.array([0.06, 0.15, 0.3, 0.6, 0.9])


def test_atp_error_zero_when_law_matches():
    atp = 0.1 * FRACTION
    gain = 60 * np.log10(FRACTION) + 40
    assert measure.atp_error(VCTRL, atp, gain) == pytest.approx(0.0, abs=1e-9)


def test_atp_error_picks_largest_in_both_orders():
    atp = 0.1 * FRACTION
    gain = 60 * np.log10(FRACTION) + 40
    gain[0] += 0.5
    gain[4] -= 0.3
    assert measure.atp_error(VCTRL, atp, gain) == pytest.approx(0.5)
    assert measure.atp_error(VCTRL[::-1], atp[::-1], gain[::-1]) == pytest.approx(0.5)
    gain[0] -= 0.5
    gain[4] -= 0.5
    assert measure.atp_error(VCTRL, atp, gain) == pytest.approx(0.8)


def test_atp_error_scale_is_sixty_log():
    atp = 0.1 * FRACTION
    gain = 20 * np.log10(FRACTION)
    expected = 40 * abs(np.log10(FRACTION[0] / FRACTION[2]))
    assert measure.atp_error(VCTRL, atp, gain) == pytest.approx(expected)


def test_atp_error_refuses_missing_middle_and_bad_reading():
    with pytest.raises(MeasureError):
        measure.atp_error(VCTRL[[0, 1, 3]], FRACTION[[0, 1, 3]], FRACTION[[0, 1, 3]])
    atp = 0.1 * FRACTION
    atp[1] = 0.0
    with pytest.raises(MeasureError):
        measure.atp_error(VCTRL, atp, 60 * np.log10(FRACTION))


# SPECTRA

def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def test_harmonic_dbc_known_answer():
    frequency = 4.092e6
    time = uneven_time(12 / frequency, 40000)
    signal = 0.2 * np.sin(2 * np.pi * frequency * time) + 0.002 * np.sin(3 * 2 * np.pi * frequency * time + 0.4)
    start = 2 / frequency
    assert measure.harmonic_dbc(time, signal, frequency, start, 8) == pytest.approx(-40.0, abs=0.05)
    assert measure.tone_amplitude(time, signal, frequency, start, 8) == pytest.approx(0.2, rel=1e-3)


def test_tone_refuses_window_outside_record():
    frequency = 4.092e6
    time = np.linspace(0, 4 / frequency, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * frequency * time), frequency, 0.0, 8)


# SETTLING

def test_settle_time_exponential():
    tau, period = 5e-6, 1 / 4.092e6
    time = np.linspace(0, 60e-6, 60001)
    difference = 0.1 * np.exp(-time / tau)
    common = 0.6 + 0 * time
    settle = measure.settle_time(time, difference, common, 0.0, 50e-6, 60e-6, period, 0.025, 0.010, 40e-6)
    assert settle == pytest.approx(tau * math.log(4), abs=period)


def test_settle_time_takes_slower_signal_in_both_orders():
    period = 1 / 4.092e6
    time = np.linspace(0, 60e-6, 60001)
    expected = 10e-6 * math.log(4)
    slow_difference = 0.1 * np.exp(-time / 10e-6)
    fast_common = 0.6 + 0.02 * np.exp(-time / 2e-6)
    assert measure.settle_time(time, slow_difference, fast_common, 0.0, 50e-6, 60e-6, period, 0.025, 0.010, 40e-6) == \
        pytest.approx(expected, abs=period)
    fast_difference = 0.1 * np.exp(-time / 2e-6)
    slow_common = 0.6 + 0.04 * np.exp(-time / 10e-6)
    assert measure.settle_time(time, fast_difference, slow_common, 0.0, 50e-6, 60e-6, period, 0.025, 0.010, 40e-6) == \
        pytest.approx(expected, abs=period)


def test_settle_time_refuses_slow_tail():
    # A 100 mV tail of 40 us is 23 mV from final at 21 us, so a plain tolerance test calls it settled there.
    period = 1 / 4.092e6
    time = np.linspace(0, 34e-6, 34001)
    difference = 0.1 * np.exp(-time / 40e-6)
    common = 0.6 + 0 * time
    with pytest.raises(MeasureError, match="drifts"):
        measure.settle_time(time, difference, common, 1e-6, 20e-6, 24e-6, period, 0.025, 0.010, 40e-6)
    with pytest.raises(MeasureError, match="drifts"):
        measure.settle_time(time, common - 0.6, 0.6 + 0.02 * np.exp(-time / 40e-6), 1e-6, 20e-6, 24e-6,
                            period, 0.025, 0.010, 40e-6)


def test_remaining_drift_known_answers():
    ends = np.linspace(20e-6, 24e-6, 401)
    fast = 0.05 * np.exp(-(ends - 20e-6) / 3e-6)
    late_centre = 23e-6
    assert measure.remaining_drift(ends, fast, 40e-6) == pytest.approx(0.05 * math.exp(-3 / 3), rel=0.05)
    ramp = 0.4e3 * ends
    assert measure.remaining_drift(ends, ramp, 40e-6) == pytest.approx(0.4e3 * 40e-6, rel=1e-6)
    assert measure.remaining_drift(ends, -ramp, 40e-6) == pytest.approx(0.4e3 * 40e-6, rel=1e-6)
    assert measure.remaining_drift(ends, 0 * ends + 0.3, 40e-6) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.remaining_drift(ends[:3], fast[:3], 40e-6)
    assert late_centre == pytest.approx(ends[200:].mean(), rel=1e-3)


def test_settle_time_accepts_fast_recovery_in_final_window():
    period = 1 / 4.092e6
    time = np.linspace(0, 34e-6, 34001)
    difference = -0.03 * np.exp(-np.maximum(time - 12e-6, 0) / 2.5e-6) * (time > 8e-6)
    common = 0.6 + 0 * time
    settle = measure.settle_time(time, difference, common, 1e-6, 20e-6, 24e-6, period, 0.025, 0.010, 40e-6)
    assert settle == pytest.approx(12e-6 + 2.5e-6 * math.log(0.03 / 0.025) - 1e-6, abs=period)


def test_settle_time_refuses_windows_out_of_order():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, time, 0.0, 8e-6, 7e-6, 1e-7, 0.025, 0.010, 40e-6)


# LOOPS

def test_middlebrook_recovers_loaded_loop():
    gain, source, load = 100.0, 1e3 + 200j, 3e3
    voltage_ratio = gain + source / load
    current_ratio = (gain + 1) * load / source
    expected = gain * load / (source + load)
    assert measure.middlebrook(voltage_ratio, current_ratio) == pytest.approx(expected)


def test_phase_margin_integrator_with_pole_at_crossing():
    frequency = np.logspace(3, 9, 4001)
    unity = 1e6
    loop = (unity / (1j * frequency)) / (1 + 1j * frequency / unity)
    assert measure.phase_margin(frequency, loop) == pytest.approx(51.83, abs=0.1)


def test_phase_margin_two_poles():
    frequency = np.logspace(1, 9, 8001)
    loop = 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e6)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)
    assert 45 < expected < 55


def test_phase_margin_refuses_wrong_sign_and_no_crossing():
    frequency = np.logspace(3, 9, 601)
    loop = 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:10], loop[:10])
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], loop[::-1])


# POST SCRIPTS

def test_check_log_refuses_transient_operating_point(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Circuit: * bench\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n")
    measure.check_log(str(good))
    bad = tmp_path / "bad.log"
    bad.write_text("Circuit: * bench\nWarning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        measure.check_log(str(bad))
    with pytest.raises(MeasureError):
        measure.check_log(str(tmp_path / "absent.log"))
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.check_log(str(empty))


def test_read_named_refuses_missing_repeated_and_garbled(tmp_path):
    path = tmp_path / "timing.dat"
    path.write_text("ramp_end 1e-6\nhigh_from 2e-05\n")
    assert measure.read_named(str(path), ("ramp_end", "high_from")) == {"ramp_end": 1e-6, "high_from": 2e-5}
    with pytest.raises(MeasureError):
        measure.read_named(str(path), ("ramp_end", "high_from", "high_to"))
    path.write_text("ramp_end 1e-6\nramp_end 2e-6\nhigh_from 2e-05\n")
    with pytest.raises(MeasureError):
        measure.read_named(str(path), ("ramp_end", "high_from"))
    path.write_text("ramp_end 1e-6\nhigh_from soon\n")
    with pytest.raises(MeasureError):
        measure.read_named(str(path), ("ramp_end", "high_from"))


def test_read_wrdata_checks_column_names(tmp_path):
    path = tmp_path / "chain.dat"
    path.write_text("time vdiff vcm\n0 0.1 0.6\n1e-9 0.2 0.6\n")
    time, difference, common = measure.read_wrdata(str(path), ["vdiff", "vcm"])
    assert difference[1] == 0.2 and common[0] == 0.6
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path), ["vcm", "vdiff"])


TIMING = {"ramp_end": 1e-6, "high_from": 20e-6, "high_to": 24e-6, "low_from": 30e-6, "low_to": 34e-6,
          "high_in": 1e-3, "low_in": 50e-3}


def chain_record(gain_high, gain_low, step_at=24e-6):
    time = np.linspace(0, 34e-6, 68001)
    amplitude = np.where(time < step_at, TIMING["high_in"] * gain_high, TIMING["low_in"] * gain_low)
    difference = amplitude * np.sin(2 * np.pi * 4.092e6 * time)
    common = 0.85 + 0.05 * np.exp(-time / 2e-6)
    return time, difference, common


def test_chain_figures_known_gains_in_both_orders():
    figures = measure.chain_figures(TIMING, *chain_record(100.0, 0.1))
    assert figures["high_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["low_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["span_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(2 * math.log(5) - 1, abs=0.3)
    swapped = measure.chain_figures(TIMING, *chain_record(0.1, 100.0))
    assert swapped["span_db"] == pytest.approx(-60.0, abs=0.01)


def test_atp_figures_need_every_point():
    points = np.array([0.2, 0.375, 0.55, 0.725, 0.9, 1.2])
    fraction = np.array([0.06, 0.15, 0.3, 0.6, 0.9, 0.9])
    rows = np.column_stack((points, 0.1 * fraction, 60 * np.log10(fraction)))
    rows[5, 2] += 0.9
    figures = measure.atp_figures(rows)
    assert figures["error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["clamp_error_db"] == pytest.approx(0.9)
    assert measure.atp_figures(rows[::-1])["clamp_error_db"] == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        measure.atp_figures(rows[[0, 1, 2, 4, 5]])
    with pytest.raises(MeasureError):
        measure.atp_figures(rows[:5])


def test_startup_figures_pick_worst_in_both_orders(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("ref 1e-4 5e-6 2e-6\nslow 1.01e-4 5e-6 2e-6\nlate 1e-4 4.85e-6 2e-6\ndwell 1e-4 5e-6 2.02e-6\n")
    figures = measure.startup_figures(measure.read_scenarios(str(path), measure.STARTUP_SCENARIOS, 3))
    assert figures["slow_pct"] == pytest.approx(1.0)
    assert figures["late_pct"] == pytest.approx(3.0)
    assert figures["error_pct"] == pytest.approx(3.0)
    path.write_text("dwell 1e-4 5e-6 2.02e-6\nlate 1e-4 5.15e-6 2e-6\nslow 1.01e-4 5e-6 2e-6\nref 1e-4 5e-6 2e-6\n")
    figures = measure.startup_figures(measure.read_scenarios(str(path), measure.STARTUP_SCENARIOS, 3))
    assert figures["error_pct"] == pytest.approx(3.0)


def test_read_scenarios_refuses_missing_and_garbled(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("ref 1e-4 5e-6 2e-6\nslow 1.01e-4 5e-6 2e-6\nlate 1e-4 4.85e-6 2e-6\n")
    with pytest.raises(MeasureError):
        measure.read_scenarios(str(path), measure.STARTUP_SCENARIOS, 3)
    path.write_text("ref 1e-4 5e-6 2e-6\nslow 1.01e-4 5e-6\nlate 1e-4 4.85e-6 2e-6\ndwell 1e-4 5e-6 2e-6\n")
    with pytest.raises(MeasureError):
        measure.read_scenarios(str(path), measure.STARTUP_SCENARIOS, 3)
    path.write_text("ref 1e-4 5e-6 2e-6\nslow 1.01e-4 5e-6 -2e-6\nlate 1e-4 4.85e-6 2e-6\ndwell 1e-4 5e-6 2e-6\n")
    with pytest.raises(MeasureError):
        measure.read_scenarios(str(path), measure.STARTUP_SCENARIOS, 3)


# CONVERTER AMPLIFIER OFFSET

def amplifier_rows(offsets, gain=2e-4, step=0.5e-3):
    """Rows of a linear amplifier i = gain (vd - offset) at each fraction, signal 0.23 V times f."""
    rows = []
    for fraction, offset in zip((0.06, 0.2, 0.5, 0.9), offsets):
        rows.append([fraction, 0.23 * fraction, -gain * offset, gain * (step - offset)])
    return rows


def test_amplifier_offsets_known_answer():
    figures = measure.amplifier_offsets(amplifier_rows([0.3e-3, -0.1e-3, 0.2e-3, 0.4e-3]))
    assert figures["offset_mv_0p06"] == pytest.approx(0.3, rel=1e-9)
    assert figures["offset_mv_0p2"] == pytest.approx(-0.1, rel=1e-9)
    assert figures["offset_pct_0p06"] == pytest.approx(100 * 0.3e-3 / 0.23, rel=1e-9)
    assert figures["offset_pct_0p9"] == pytest.approx(100 * 0.4e-3 / 0.23, rel=1e-9)
    assert figures["offset_pct"] == pytest.approx(100 * 0.3e-3 / 0.23, rel=1e-9)


def test_amplifier_offsets_sign_and_order():
    rows = amplifier_rows([-0.3e-3, 0.5e-3, 0.5e-3, 0.5e-3], gain=-3e-4)
    figures = measure.amplifier_offsets(rows[::-1])
    assert figures["offset_mv_0p06"] == pytest.approx(-0.3, rel=1e-9)
    assert figures["offset_pct_0p06"] < 0
    assert figures["offset_pct"] == pytest.approx(100 * 0.3e-3 / 0.23, rel=1e-9)


def test_amplifier_offsets_refuse_bad_input(tmp_path):
    rows = amplifier_rows([0.1e-3] * 4)
    with pytest.raises(MeasureError):
        measure.amplifier_offsets(rows[:3])
    flat = [list(row) for row in rows]
    flat[1][3] = flat[1][2]
    with pytest.raises(MeasureError):
        measure.amplifier_offsets(flat)
    negative = [list(row) for row in rows]
    negative[0][1] = -0.01
    with pytest.raises(MeasureError):
        measure.amplifier_offsets(negative)
    garbled = tmp_path / "amplifier.dat"
    garbled.write_text("0.06 0.0138 -6e-8\n")
    with pytest.raises(MeasureError):
        measure.read_rows(str(garbled), 4)
