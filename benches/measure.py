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


def read_named(path, names):
    """Values of a file of `name value` lines, each of `names` exactly once and nothing else."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in names or words[0] in values:
                raise MeasureError(f"{path}:{number}: unexpected line {line.strip()!r}")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(names) + 1 or [word.lower() for word in header[1:]] != [name.lower() for name in names]:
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


def remaining_drift(ends, means, horizon):
    """How far a mean may still move after a window, from the slopes of the window's two halves.

    The decay time comes from the ratio of the two slopes and is taken as `horizon` where the slopes
    do not fall (a ramp or a turn), so only tails slower than `horizon` can go unseen."""
    half = ends.size // 2
    if half < 2:
        raise MeasureError("final window holds too few averaged points")
    early = np.polyfit(ends[:half], means[:half], 1)[0]
    late = np.polyfit(ends[half:], means[half:], 1)[0]
    spacing = ends[half:].mean() - ends[:half].mean()
    decay = horizon
    if early * late > 0 and abs(late) < abs(early):
        decay = min(horizon, spacing / math.log(early / late))
    return abs(late) * decay


def settle_time(time, difference, common, start, final_from, final_to, period, difference_tol, common_tol, horizon):
    """Time after `start` from which the one-period means of both signals stay within tolerance of final.

    The final window counts as final only if neither mean can still move by half its tolerance,
    judged by remaining_drift with tails up to `horizon`; a slow tail is an error, not a settled output."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < final_from < final_to <= time[-1] * (1 + 1e-9):
        raise MeasureError("settling windows are not inside the record in order")
    step = period / 32
    ends, difference_mean = running_mean(time, np.asarray(difference, dtype=float), period, step)
    _, common_mean = running_mean(time, np.asarray(common, dtype=float), period, step)
    final = (ends >= final_from) & (ends <= final_to)
    if final.sum() < 2:
        raise MeasureError("final window holds no averaged points")
    for name, means, tolerance in (("difference", difference_mean, difference_tol), ("common mode", common_mean, common_tol)):
        drift = remaining_drift(ends[final], means[final], horizon)
        if drift > tolerance / 2:
            raise MeasureError(f"{name} still drifts in the final window, by up to {drift * 1e3:.3g} mV")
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


FALSE_OPERATING_POINT = ("source stepping failed", "transient op started")


def check_log(path=None):
    """Refuse a run whose operating point fell back to a transient one, which can sit at a false state."""
    path = path or os.path.join(folder(), "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no ngspice log")
    text = open(path, errors="replace").read().lower()
    if "ngspice" not in text and "circuit:" not in text:
        raise MeasureError(f"{path}: not an ngspice log")
    for phrase in FALSE_OPERATING_POINT:
        if phrase in text:
            raise MeasureError(f"{path}: '{phrase}', so the operating point may be a false state")


def post_operating_point():
    check_log()


def post_linearity():
    check_log()
    rows = read_rows(os.path.join(folder(), "linearity.dat"), 2)
    print(f"error_db = {line_error(rows[:, 0], rows[:, 1]):.4f}")


ATP_POINTS = (0.2, 0.375, 0.55, 0.725, 0.9)
ATP_CLAMP_POINT = 1.2


def atp_figures(rows):
    """ATP prediction error at the five law points, and with the point above the clamp added."""
    expected = sorted(ATP_POINTS + (ATP_CLAMP_POINT,))
    if rows.shape[0] != len(expected) or not np.allclose(np.sort(rows[:, 0]), expected, atol=1e-6):
        raise MeasureError(f"ATP points {rows[:, 0].tolist()} are not exactly {expected}")
    law = rows[rows[:, 0] < ATP_CLAMP_POINT - 1e-6]
    return {"error_db": atp_error(law[:, 0], law[:, 1], law[:, 2]),
            "clamp_error_db": atp_error(rows[:, 0], rows[:, 1], rows[:, 2])}


def post_atp():
    check_log()
    figures = atp_figures(read_rows(os.path.join(folder(), "atp.dat"), 3))
    print(f"error_db = {figures['error_db']:.4f}")
    print(f"clamp_error_db = {figures['clamp_error_db']:.4f}")


def post_hd3():
    check_log()
    results = {}
    for name in ("high_gain", "low_gain"):
        time, difference = read_wrdata(os.path.join(folder(), f"hd3_{name}.dat"), ["vout"])
        start = time[-1] - 8 / 4.092e6
        results[name] = harmonic_dbc(time, difference, 4.092e6, start, 8)
        amplitude = tone_amplitude(time, difference, 4.092e6, start, 8)
        print(f"{name}_dbc = {results[name]:.2f}")
        print(f"{name}_out_mvpp = {2000 * amplitude:.1f}")


CHAIN_TIMES = ("ramp_end", "high_from", "high_to", "low_from", "low_to", "high_in", "low_in")
IF_HZ = 4.092e6
STARTUP_LIMIT_S = 40e-6


def chain_figures(timing, time, difference, common):
    """Tone gains at VCTRL 0.9 V and 0.2 V, their difference and the output DC settling time, from the chain record."""
    period = 1 / IF_HZ
    cycles_high = int((timing["high_to"] - timing["high_from"]) * IF_HZ + 1e-6)
    cycles_low = int((timing["low_to"] - timing["low_from"]) * IF_HZ + 1e-6)
    gain_high = tone_amplitude(time, difference, IF_HZ, timing["high_from"], cycles_high) / timing["high_in"]
    gain_low = tone_amplitude(time, difference, IF_HZ, timing["low_from"], cycles_low) / timing["low_in"]
    settle = settle_time(time, difference, common, timing["ramp_end"], timing["high_from"], timing["high_to"],
                         period, 0.025, 0.010, STARTUP_LIMIT_S)
    return {"high_db": 20 * np.log10(gain_high), "low_db": 20 * np.log10(gain_low),
            "span_db": 20 * np.log10(gain_high / gain_low), "settle_us": settle * 1e6}


def post_chain():
    check_log()
    timing = read_named(os.path.join(folder(), "chain_timing.dat"), CHAIN_TIMES)
    time, difference, common = read_wrdata(os.path.join(folder(), "chain.dat"), ["vdiff", "vcm"])
    figures = chain_figures(timing, time, difference, common)
    for name in ("high_db", "low_db", "span_db", "settle_us"):
        print(f"{name} = {figures[name]:.3f}")


def post_windup():
    time, difference, common = read_wrdata(os.path.join(folder(), "windup.dat"), ["vdiff", "vcm"])
    recovery = settle_time(time, difference, common, 350.1e-6, 410e-6, 420e-6, 1 / IF_HZ, 0.025, 0.010, STARTUP_LIMIT_S)
    print(f"recovery_us = {recovery * 1e6:.3f}")


STARTUP_SCENARIOS = ("ref", "slow", "late", "dwell")


def read_scenarios(path, names, columns):
    """Rows of `name value...` with each of `names` exactly once and `columns` positive numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns + 1 or words[0] not in names or words[0] in rows:
                raise MeasureError(f"{path}:{number}: unexpected line {line.strip()!r}")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise MeasureError(f"{path}:{number}: a value is not a positive number")
            rows[words[0]] = np.array(values)
    missing = [name for name in names if name not in rows]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return rows


def startup_figures(rows):
    """Largest deviation in percent of each scenario's currents from the reference scenario's."""
    reference = rows["ref"]
    figures = {}
    for name, values in rows.items():
        if name != "ref":
            figures[f"{name}_pct"] = float(100 * np.max(np.abs(values / reference - 1)))
    figures["error_pct"] = max(figures.values())
    return figures


def post_control_startup():
    check_log()
    rows = read_scenarios(os.path.join(folder(), "control_startup.dat"), STARTUP_SCENARIOS, 3)
    for name, value in startup_figures(rows).items():
        print(f"{name} = {value:.4f}")


AMPLIFIER_FRACTIONS = (0.06, 0.2, 0.5, 0.9)
AMPLIFIER_STEP = 0.5e-3


def amplifier_offsets(rows, step=AMPLIFIER_STEP):
    """Input offset of the converter amplifier at each fraction, from its held output current.

    Each row is f, the compared signal V(Y) - V(XA) in volts, and the output current with the input
    difference at 0 and at `step`. The offset is the input difference at which that current is
    zero, and its share of IT is offset over signal times f, in percent. An offset that grows as f
    is a gain error, which the ATP ratio removes, so the figure is the share at the smallest f.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise MeasureError("amplifier rows must have four columns")
    if rows.shape[0] != len(AMPLIFIER_FRACTIONS) or not np.allclose(np.sort(rows[:, 0]), AMPLIFIER_FRACTIONS, atol=1e-9):
        raise MeasureError(f"amplifier fractions {rows[:, 0].tolist()} are not exactly {list(AMPLIFIER_FRACTIONS)}")
    figures = {}
    for fraction, signal, current_zero, current_step in rows[np.argsort(rows[:, 0])]:
        if not signal > 0:
            raise MeasureError(f"compared signal {signal} V at f = {fraction} is not positive")
        slope = (current_step - current_zero) / step
        if not abs(slope) > 1e-9:
            raise MeasureError(f"amplifier has no gain at f = {fraction} ({slope} A/V)")
        offset = -current_zero / slope
        tag = f"{fraction:g}".replace(".", "p")
        figures[f"offset_mv_{tag}"] = 1000 * offset
        figures[f"offset_pct_{tag}"] = 100 * fraction * offset / signal
    figures["offset_pct"] = abs(figures["offset_pct_0p06"])
    return figures


def post_converter_amplifier():
    check_log()
    for name, value in amplifier_offsets(read_rows(os.path.join(folder(), "amplifier.dat"), 4)).items():
        print(f"{name} = {value:.5g}")


POSTS = {"control_startup": post_control_startup, "converter_amplifier": post_converter_amplifier, "operating_point": post_operating_point, "linearity": post_linearity, "atp": post_atp, "hd3": post_hd3, "chain": post_chain, "windup": post_windup}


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
