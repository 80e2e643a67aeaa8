import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# FILES

def read_rows(path, columns):
    """Rows of `columns` numbers from a plain data file; anything else is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} numbers, read {line.strip()!r}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header {header} does not hold the scale and {names}")
    table = np.loadtxt(path, skiprows=1, ndmin=2) if os.path.getsize(path) else None
    if table is None or table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: no usable rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    return [table[:, column] for column in range(table.shape[1])]


# GAIN LAW

def central_window(gain_db, span_db=40.0):
    """Mask of the points inside the central span_db of the measured gain range."""
    gain_db = np.asarray(gain_db, dtype=float)
    middle = (gain_db.max() + gain_db.min()) / 2
    if gain_db.max() - gain_db.min() < span_db:
        raise MeasureError(f"measured range {gain_db.max() - gain_db.min():.2f} dB is under {span_db} dB")
    return np.abs(gain_db - middle) <= span_db / 2


def line_error(vctrl, gain_db, span_db=40.0):
    """Largest deviation of gain (dB) from its least-squares line in VCTRL over the central span."""
    vctrl = np.asarray(vctrl, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vctrl.shape != gain_db.shape or vctrl.size < 3:
        raise MeasureError("line fit needs three or more (VCTRL, gain) pairs")
    inside = central_window(gain_db, span_db)
    if inside.sum() < 3:
        raise MeasureError("fewer than three points inside the central window")
    slope, offset = np.polyfit(vctrl[inside], gain_db[inside], 1)
    return float(np.max(np.abs(gain_db[inside] - (slope * vctrl[inside] + offset))))


def atp_error(vctrl, atp_volts, gain_db, middle=0.55):
    """Largest |60 log10(V_ATP / V_ATP(middle)) - (G - G(middle))| over the given points."""
    vctrl = np.asarray(vctrl, dtype=float)
    atp_volts = np.asarray(atp_volts, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not (vctrl.shape == atp_volts.shape == gain_db.shape) or vctrl.size < 2:
        raise MeasureError("ATP error needs matching VCTRL, ATP and gain points")
    reference = np.flatnonzero(np.isclose(vctrl, middle, atol=1e-6))
    if reference.size != 1:
        raise MeasureError(f"no single point at VCTRL {middle} V")
    if np.any(atp_volts <= 0):
        raise MeasureError("ATP reading not positive")
    predicted = 60 * np.log10(atp_volts / atp_volts[reference[0]])
    measured = gain_db - gain_db[reference[0]]
    return float(np.max(np.abs(predicted - measured)))


# SPECTRA

def tone(time, signal, frequency, start, cycles, points_per_cycle=64):
    """Complex amplitude of each harmonic of `frequency` over whole cycles from `start`."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is outside the record {time[0]:.4g} s to {time[-1]:.4g} s")
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) / (frequency * points_per_cycle)
    samples = np.interp(grid, time, signal)
    spectrum = 2 * np.fft.rfft(samples) / count
    return {order: spectrum[order * cycles] for order in range(1, points_per_cycle // 2) if order * cycles < spectrum.size}


def tone_amplitude(time, signal, frequency, start, cycles):
    return float(abs(tone(time, signal, frequency, start, cycles)[1]))


def harmonic_dbc(time, signal, frequency, start, cycles, order=3):
    harmonics = tone(time, signal, frequency, start, cycles)
    if abs(harmonics[1]) == 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(abs(harmonics[order]), 1e-30) / abs(harmonics[1])))


# SETTLING

def running_mean(time, signal, period, step):
    """Mean over the last `period` at each point of a uniform grid of `step`."""
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = int(round(period / step))
    if width < 1 or width > grid.size:
        raise MeasureError("averaging window does not fit the record")
    cumulative = np.concatenate(([0.0], np.cumsum(values)))
    means = (cumulative[width:] - cumulative[:-width]) / width
    return grid[width - 1:], means


def settle_time(time, difference, common, start, final_from, final_to, period, difference_tol, common_tol):
    """Time after `start` from which the one-period means of both signals stay within tolerance of final."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < final_from < final_to <= time[-1] * (1 + 1e-9):
        raise MeasureError("settling windows are not inside the record in order")
    step = period / 32
    ends, difference_mean = running_mean(time, np.asarray(difference, dtype=float), period, step)
    _, common_mean = running_mean(time, np.asarray(common, dtype=float), period, step)
    final = (ends >= final_from) & (ends <= final_to)
    if final.sum() < 2:
        raise MeasureError("final window holds no averaged points")
    away = (np.abs(difference_mean - difference_mean[final].mean()) > difference_tol) | \
           (np.abs(common_mean - common_mean[final].mean()) > common_tol)
    away &= (ends >= start) & (ends <= final_to)
    if not away.any():
        return 0.0
    return float(ends[np.flatnonzero(away)[-1]] - start)


# LOOPS

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Middlebrook's double injection)."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs two or more points at rising frequency")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if not -120 <= np.angle(loop_gain[0], deg=True) <= 30:
        raise MeasureError("loop gain phase at the lowest frequency is outside -120 to 30 degrees (sign of the probe)")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("loop gain does not cross unity inside the sweep")
    index = below[0]
    fraction = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + crossing_phase)


# POST SCRIPTS

def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def post_linearity():
    rows = read_rows(os.path.join(folder(), "linearity.dat"), 2)
    print(f"error_db = {line_error(rows[:, 0], rows[:, 1]):.4f}")


def post_atp():
    rows = read_rows(os.path.join(folder(), "atp.dat"), 3)
    law = rows[rows[:, 0] <= 0.9 + 1e-9]
    print(f"error_db = {atp_error(law[:, 0], law[:, 1], law[:, 2]):.4f}")
    print(f"clamp_error_db = {atp_error(rows[:, 0], rows[:, 1], rows[:, 2]):.4f}")


def post_hd3():
    results = {}
    for name in ("high_gain", "low_gain"):
        time, difference = read_wrdata(os.path.join(folder(), f"hd3_{name}.dat"), ["vout"])
        start = time[-1] - 8 / 4.092e6
        results[name] = harmonic_dbc(time, difference, 4.092e6, start, 8)
        amplitude = tone_amplitude(time, difference, 4.092e6, start, 8)
        print(f"{name}_dbc = {results[name]:.2f}")
        print(f"{name}_out_mvpp = {2000 * amplitude:.1f}")


def post_chain():
    timing = read_rows(os.path.join(folder(), "chain_timing.dat"), 2)
    values = dict(zip(("ramp_end", "high_from", "high_to", "low_from", "low_to", "high_in", "low_in"), timing[:, 1]))
    time, difference, common = read_wrdata(os.path.join(folder(), "chain.dat"), ["vdiff", "vcm"])
    frequency, period = 4.092e6, 1 / 4.092e6
    cycles_high = int((values["high_to"] - values["high_from"]) * frequency)
    cycles_low = int((values["low_to"] - values["low_from"]) * frequency)
    gain_high = tone_amplitude(time, difference, frequency, values["high_from"], cycles_high) / values["high_in"]
    gain_low = tone_amplitude(time, difference, frequency, values["low_from"], cycles_low) / values["low_in"]
    settle = settle_time(time, difference, common, values["ramp_end"], values["high_from"], values["high_to"],
                         period, 0.025, 0.010)
    print(f"high_db = {20 * np.log10(gain_high):.3f}")
    print(f"low_db = {20 * np.log10(gain_low):.3f}")
    print(f"span_db = {20 * np.log10(gain_high / gain_low):.3f}")
    print(f"settle_us = {settle * 1e6:.3f}")


def post_windup():
    time, difference, common = read_wrdata(os.path.join(folder(), "windup.dat"), ["vdiff", "vcm"])
    recovery = settle_time(time, difference, common, 350.1e-6, 410e-6, 420e-6, 1 / 4.092e6, 0.025, 0.010)
    print(f"recovery_us = {recovery * 1e6:.3f}")


POSTS = {"linearity": post_linearity, "atp": post_atp, "hd3": post_hd3, "chain": post_chain, "windup": post_windup}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: measure.py {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[arguments[0]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
