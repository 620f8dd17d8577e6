"""Figures of the emevga benches, computed from ngspice's wrdata output.

Each function raises MeasureError when its input cannot give the figure
(missing data, non-finite values, a point that is never reached); a bench
then prints nothing for that figure and exits non-zero.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what}: no data")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: non-finite values")
    return array


def read_wrdata(path, columns):
    """Read a file written by `wrdata` with wr_singlescale and wr_vecnames:
    one header line of vector names, then rows. Returns {name: array} for the
    requested names (the scale is the first column)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: rows do not match the header of {width} columns")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
        table[name] = finite(data[:, header.index(name)], f"{path}:{name}")
    return table


def tone(time, value, frequency, start, stop):
    """Amplitude (peak), phase (rad) and mean of the tone at `frequency` in
    value(time) over [start, stop], by least squares (the samples of a
    transient need not be uniform). The window should hold whole periods."""
    time = finite(time, "time")
    value = finite(value, "signal")
    if stop <= start:
        raise MeasureError("empty window")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise MeasureError(f"too few samples in {start:g}..{stop:g} s")
    if (stop - start) * frequency < 0.99:
        raise MeasureError("window shorter than one period")
    phase = 2 * math.pi * frequency * time[keep]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, mean), *_ = np.linalg.lstsq(basis, value[keep], rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), mean


def line_error(x, y):
    """Largest distance of y from its own least-squares straight line in x."""
    x = finite(x, "x")
    y = finite(y, "y")
    if x.size != y.size or x.size < 3:
        raise MeasureError("need three or more matching points")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + offset)))), float(slope)


def compression_point(input_amplitude, output_amplitude, drop_db=1.0):
    """Output amplitude at which the gain has fallen by drop_db below its value
    at the smallest input, interpolated in log amplitude. Amplitudes must rise."""
    x = finite(input_amplitude, "input amplitude")
    y = finite(output_amplitude, "output amplitude")
    if x.size != y.size or x.size < 2:
        raise MeasureError("need two or more amplitude points")
    if np.any(np.diff(x) <= 0) or np.any(x <= 0) or np.any(y <= 0):
        raise MeasureError("amplitudes must be positive and rising")
    gain = 20 * np.log10(y / x)
    out = first_drop(y, gain, drop_db, f"gain never fell by {drop_db} dB", "compressed at the smallest amplitude")
    return out, float(gain[0])


def first_drop(axis, level_db, drop_db, never, at_start):
    """The axis value, interpolated in log axis, where level_db first falls
    drop_db below its first value."""
    loss = level_db[0] - level_db
    above = np.nonzero(loss >= drop_db)[0]
    if above.size == 0:
        raise MeasureError(f"{never} (largest loss {loss.max():.2f} dB)")
    k = int(above[0])
    if k == 0:
        raise MeasureError(at_start)
    fraction = (drop_db - loss[k - 1]) / (loss[k] - loss[k - 1])
    return math.exp(math.log(axis[k - 1]) + fraction * (math.log(axis[k]) - math.log(axis[k - 1])))


def settle_time(time, good, start):
    """Time from `start` until `good` becomes true and stays true to the end of
    the record; the record's length after `start` if it never does."""
    time = finite(time, "time")
    good = np.asarray(good, dtype=bool)
    if good.size != time.size:
        raise MeasureError("time and condition differ in length")
    if time[-1] <= start:
        raise MeasureError("record ends before the start")
    after = time >= start
    bad = np.nonzero(after & ~good)[0]
    if bad.size == 0:
        return 0.0
    last = int(bad[-1])
    if last == time.size - 1:
        return float(time[-1] - start)
    return float(time[last + 1] - start)


def tone_track(time, value, frequency, start, stop):
    """Amplitude of the tone at `frequency` in value(time), by least squares
    as in tone(), over one-period windows centred on each sample from start to
    stop. Returns the centres and the amplitudes; each window lies in the
    record and holds 16 samples or more."""
    time = finite(time, "time")
    value = finite(value, "signal")
    if time.size != value.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    half = 0.5 / frequency
    slack = 1e-9 * half
    if stop < start or start - half < time[0] - slack or stop + half > time[-1] + slack:
        raise MeasureError(f"record {time[0]:g}..{time[-1]:g} s does not hold the windows over {start:g}..{stop:g} s")
    centres = time[(time >= start) & (time <= stop)]
    first = np.searchsorted(time, centres - half, side="left")
    last = np.searchsorted(time, centres + half + slack, side="right")
    if centres.size == 0 or np.min(last - first) < 16:
        raise MeasureError(f"too few samples a period in {start:g}..{stop:g} s")
    # running sums of the normal equations of the fit a sin + b cos + c
    phase = 2 * math.pi * frequency * (time - time[0])
    sine, cosine = np.sin(phase), np.cos(phase)
    terms = [sine * sine, sine * cosine, sine, cosine * cosine, cosine, np.ones_like(time),
             value * sine, value * cosine, value]
    sums = np.vstack([np.concatenate([[0.0], np.cumsum(term)]) for term in terms])
    window = sums[:, last] - sums[:, first]
    ss, sc, s1, cc, c1, n, ys, yc, y1 = window
    matrix = np.stack([np.stack([ss, sc, s1], -1), np.stack([sc, cc, c1], -1), np.stack([s1, c1, n], -1)], -2)
    solution = np.linalg.solve(matrix, np.stack([ys, yc, y1], -1)[..., None])[..., 0]
    return centres, np.hypot(solution[:, 0], solution[:, 1])


def gain_settle(time, vin, vout, frequency, step, end, tolerance_db=0.5, final=2e-6):
    """Time from `step` until the gain vout/vin at the tone, measured over
    sliding one-period windows, enters and stays within tolerance_db of its
    final value (the gain over the last `final` seconds before `end`). Each
    window's gain counts at its centre. Returns the time and the final gain
    (dB)."""
    time = finite(time, "time")
    vin = finite(vin, "input")
    vout = finite(vout, "output")
    if not time.size == vin.size == vout.size:
        raise MeasureError("time, input and output differ in length")
    if time[-1] < end - 1e-9:
        raise MeasureError(f"record ends at {time[-1]:g} s, before {end:g} s")
    if end - final <= step:
        raise MeasureError("the final window starts before the step")
    amp_in, _, _ = tone(time, vin, frequency, end - final, end)
    amp_out, _, _ = tone(time, vout, frequency, end - final, end)
    if amp_in <= 0 or amp_out <= 0:
        raise MeasureError(f"no tone in {end - final:g}..{end:g} s")
    final_db = 20 * math.log10(amp_out / amp_in)
    return gain_settle_to(time, vin, vout, frequency, step, final_db, tolerance_db, end), final_db


def bandwidth(frequency, magnitude, drop_db=3.0):
    """Frequency where |H| has fallen by drop_db below its value at the lowest
    frequency, interpolated in log frequency."""
    f = finite(frequency, "frequency")
    h = finite(magnitude, "magnitude")
    if f.size != h.size or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(h <= 0):
        raise MeasureError("need a rising frequency axis and positive magnitudes")
    return first_drop(f, 20 * np.log10(h), drop_db, f"no -{drop_db} dB point below {f[-1]:g} Hz",
                      "already down at the lowest frequency")


def loop_gain(v_return, v_forward, i_return, i_injected=1.0):
    """Loop gain T from the two runs of a Tian-Middlebrook probe: a series
    voltage source (run 1: v_return and v_forward either side of it) and a shunt
    current source of value i_injected at the load side (run 2: i_return flows
    from the driver into the load through the series source). T > 0 at low
    frequency for negative feedback."""
    vr = np.asarray(v_return, dtype=complex)
    vf = np.asarray(v_forward, dtype=complex)
    ir = np.asarray(i_return, dtype=complex)
    for array, name in ((vr, "v_return"), (vf, "v_forward"), (ir, "i_return")):
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: missing or non-finite")
    if not (vr.size == vf.size == ir.size):
        raise MeasureError("probe runs differ in length")
    voltage_ratio = -vr / vf
    current_ratio = -ir / (i_injected + ir)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin (deg) of loop gain T(f). The
    first downward crossing of |T| = 1 counts; the loop must have gain > 1 at
    the lowest frequency and a positive real part there (negative feedback)."""
    f = finite(frequency, "frequency")
    t = np.asarray(gain, dtype=complex)
    if t.size != f.size or t.size < 2 or not np.all(np.isfinite(t)):
        raise MeasureError("loop gain missing or non-finite")
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    if t[0].real <= 0:
        raise MeasureError("positive feedback at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"no unity-gain crossing below {f[-1]:g} Hz")
    k = int(below[0])
    fraction = (0 - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    ugf = math.exp(math.log(f[k - 1]) + fraction * (math.log(f[k]) - math.log(f[k - 1])))
    phase = np.unwrap(np.angle(t))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return ugf, 180.0 + math.degrees(phase_at)


def gain_settle_to(time, vin, vout, frequency, start, reference_db, tolerance_db=0.5, end=None):
    """Time from `start` until the gain vout/vin at the tone, measured over
    sliding one-period windows (each window's gain counts at its centre),
    enters and stays within tolerance_db of reference_db up to `end` (the end
    of the record if None); the span after `start` if it never does."""
    time = finite(time, "time")
    vin = finite(vin, "input")
    vout = finite(vout, "output")
    reference_db = float(finite([reference_db], "reference gain")[0])
    if not time.size == vin.size == vout.size:
        raise MeasureError("time, input and output differ in length")
    stop = (time[-1] if end is None else min(end, time[-1])) - 0.5 / frequency
    centres, track_in = tone_track(time, vin, frequency, start, stop)
    _, track_out = tone_track(time, vout, frequency, start, stop)
    if np.any(track_in <= 0):
        raise MeasureError(f"no input tone after {start:g} s")
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(track_out / track_in)
    good = np.abs(gain_db - reference_db) <= tolerance_db
    return settle_time(centres, good, start)


def level_settle(time, value, start, reference, tolerance_db=0.5):
    """Time from `start` until value(time) enters and stays within
    tolerance_db (20 log10 of the ratio) of `reference`; a sample of the other
    sign, or zero, is outside. The record's length after `start` if never."""
    time = finite(time, "time")
    value = finite(value, "value")
    reference = float(finite([reference], "reference")[0])
    if value.size != time.size:
        raise MeasureError("time and value differ in length")
    if reference == 0:
        raise MeasureError("reference is zero")
    ratio = value / reference
    good = np.zeros(ratio.shape, dtype=bool)
    positive = ratio > 0
    good[positive] = np.abs(20 * np.log10(ratio[positive])) <= tolerance_db
    return settle_time(time, good, start)
