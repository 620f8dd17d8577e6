"""Post-processing of the macro benches: `python3 -m emevga.bench NAME [DIR]`
reads what the deck NAME wrote in DIR (default $SIGNOFF_DIR) and prints its
figures as `name = number`. It prints nothing for a figure it cannot measure
and exits non-zero with the reason."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

TONE_HZ = 100e3

# func.sp: vctrl levels, step length and measuring window inside each step (s)
FUNC_LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1]
FUNC_STEP = 25e-6
FUNC_WINDOW = (15e-6, 25e-6)

# p1db.sp: window of each amplitude's run
P1DB_WINDOW = (20e-6, 40e-6)

# func.sp, its second record: tone, vctrl steps up and down, end of the record (s)
SETTLE_TONE_HZ = 1e6
SETTLE_UP = 20e-6
SETTLE_DOWN = 40e-6
SETTLE_END = 60e-6

# buffer.sp: the control generator's loops, each broken once
BUFFER_LOOPS = ["amp_in", "amp_sum", "reference", "level"]

# startup.sp: output CM band and core CM tolerance; the tone and the gain's tolerance
VOCM_BAND = (0.85, 0.95)
CORE_CM_TOLERANCE = 0.05
STARTUP_TONE_HZ = 1e6
STARTUP_GAIN_DB = 0.5
# its two runs: file, end of the last ramp (supply; PTAT 10 us late), end of the record (s)
STARTUP_CASES = [("normal", "startup.dat", 5e-6, 40e-6), ("late", "startup_late.dat", 15e-6, 50e-6)]


def fmt(value):
    return f"{value:.6g}"


def func(directory):
    data = measure.read_wrdata(directory / "func.dat", ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    time = data["time"]
    vin = data["v(inp)"] - data["v(inn)"]
    vout = data["v(outp)"] - data["v(outn)"]
    vcm = (data["v(outp)"] + data["v(outn)"]) / 2
    gains, cm_low, cm_high = [], math.inf, -math.inf
    for index, level in enumerate(FUNC_LEVELS):
        start = index * FUNC_STEP + FUNC_WINDOW[0]
        stop = index * FUNC_STEP + FUNC_WINDOW[1]
        if time[-1] < stop - 1e-9:
            raise MeasureError(f"record ends at {time[-1]:g} s, before the window at {level} V")
        amp_in, _, _ = measure.tone(time, vin, TONE_HZ, start, stop)
        amp_out, _, _ = measure.tone(time, vout, TONE_HZ, start, stop)
        if amp_in <= 0 or amp_out <= 0:
            raise MeasureError(f"no tone at {level} V")
        gain = 20 * math.log10(amp_out / amp_in)
        gains.append(gain)
        window = (time >= start) & (time <= stop)
        cm_low = min(cm_low, float(vcm[window].min()))
        cm_high = max(cm_high, float(vcm[window].max()))
        print(f"gain_{str(level).replace('.', 'v')}_db = {fmt(gain)}")
    error, slope = measure.line_error(FUNC_LEVELS, gains)
    print(f"slope_dbv = {fmt(slope)}")
    print(f"lin_err_db = {fmt(error)}")
    print(f"vocm_v = {fmt(cm_low)}")
    print(f"vocm_v = {fmt(cm_high)}")


def p1db_points(directory):
    """(input, output) differential amplitudes, peak, of each amplitude run of p1db.sp, by rising input."""
    files = list(directory.glob("p1db_*"))
    if len(files) < 2:
        raise MeasureError(f"found {len(files)} amplitude runs in {directory}")
    points = []
    for path in files:
        data = measure.read_wrdata(path, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
        amp_in, _, _ = measure.tone(data["time"], data["v(inp)"] - data["v(inn)"], TONE_HZ, *P1DB_WINDOW)
        amp_out, _, _ = measure.tone(data["time"], data["v(outp)"] - data["v(outn)"], TONE_HZ, *P1DB_WINDOW)
        points.append((amp_in, amp_out))
    return sorted(points)


def p1db(directory):
    points = p1db_points(directory)
    out_1db, gain_ss = measure.compression_point([p[0] for p in points], [p[1] for p in points])
    print(f"gain_ss_db = {fmt(gain_ss)}")
    print(f"op1db_mvpp = {fmt(2 * out_1db * 1e3)}")


def startup_reference(directory):
    """Gain at the tone (dB) and Vc - Vr (V) at the operating point with the supply up."""
    ac = measure.read_wrdata(directory / "startup_ac.dat", ["frequency", "vin_re", "vin_im", "vout_re", "vout_im"])
    if ac["frequency"].size != 1 or abs(ac["frequency"][0] / STARTUP_TONE_HZ - 1) > 1e-6:
        raise MeasureError(f"startup_ac.dat: expected one point at {STARTUP_TONE_HZ:g} Hz")
    vin = abs(complex(ac["vin_re"][0], ac["vin_im"][0]))
    vout = abs(complex(ac["vout_re"][0], ac["vout_im"][0]))
    if vin <= 0 or vout <= 0:
        raise MeasureError("startup_ac.dat: no signal")
    vcvr = measure.read_wrdata(directory / "startup_op.dat", ["vcvr"])["vcvr"]
    if vcvr.size != 1:
        raise MeasureError("startup_op.dat: expected one operating point")
    return 20 * math.log10(vout / vin), float(vcvr[0])


def startup_case(path, start, end, gain_ref_db, vcvr_ref):
    """Settling times (s) of one run, from `start`: output and core CM, gain at the tone, Vc - Vr;
    the gain over the record's last 2 us (dB) and the output CM at its end (V)."""
    names = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.xmacro.coutp)", "v(xdut.xmacro.coutn)",
             "v(xdut.xmacro.vcmref)", "v(xdut.xmacro.vc)", "v(xdut.xmacro.vr)"]
    data = measure.read_wrdata(path, names)
    time = data["time"]
    if time[-1] < end - 1e-9:
        raise MeasureError(f"{path.name}: record ends at {time[-1]:g} s, before {end:g} s")
    vocm = (data["v(outp)"] + data["v(outn)"]) / 2
    core_cm = (data["v(xdut.xmacro.coutp)"] + data["v(xdut.xmacro.coutn)"]) / 2
    good = (vocm >= VOCM_BAND[0]) & (vocm <= VOCM_BAND[1])
    good &= np.abs(core_cm - data["v(xdut.xmacro.vcmref)"]) <= CORE_CM_TOLERANCE
    vin = data["v(inp)"] - data["v(inn)"]
    vout = data["v(outp)"] - data["v(outn)"]
    amp_in, _, _ = measure.tone(time, vin, STARTUP_TONE_HZ, end - 2e-6, end)
    amp_out, _, _ = measure.tone(time, vout, STARTUP_TONE_HZ, end - 2e-6, end)
    if amp_in <= 0 or amp_out <= 0:
        raise MeasureError(f"{path.name}: no tone at the end")
    return {
        "settle": measure.settle_time(time, good, start),
        "gain_settle": measure.gain_settle_to(time, vin, vout, STARTUP_TONE_HZ, start, gain_ref_db, STARTUP_GAIN_DB),
        "vcvr_settle": measure.level_settle(time, data["v(xdut.xmacro.vc)"] - data["v(xdut.xmacro.vr)"], start,
                                            vcvr_ref, STARTUP_GAIN_DB),
        "gain_end": 20 * math.log10(amp_out / amp_in),
        "vocm_end": float(vocm[-1]),
    }


def startup(directory):
    """The normal run counts from the end of the supply ramp, the late-PTAT run from the end of the PTAT ramp;
    settle_us and gain_settle_us are the worse of the two."""
    gain_ref_db, vcvr_ref = startup_reference(directory)
    cases = {name: startup_case(directory / file, start, end, gain_ref_db, vcvr_ref)
             for name, file, start, end in STARTUP_CASES}
    print(f"gain_ref_db = {fmt(gain_ref_db)}")
    print(f"vcvr_ref_mv = {fmt(vcvr_ref * 1e3)}")
    for name, case in cases.items():
        print(f"settle_{name}_us = {fmt(case['settle'] * 1e6)}")
        print(f"gain_settle_{name}_us = {fmt(case['gain_settle'] * 1e6)}")
        print(f"vcvr_settle_{name}_us = {fmt(case['vcvr_settle'] * 1e6)}")
        print(f"gain_end_{name}_db = {fmt(case['gain_end'])}")
        print(f"vocm_end_{name}_v = {fmt(case['vocm_end'])}")
    print(f"settle_us = {fmt(max(case['settle'] for case in cases.values()) * 1e6)}")
    print(f"gain_settle_us = {fmt(max(case['gain_settle'] for case in cases.values()) * 1e6)}")


def tian(directory, name):
    """Loop gain from NAME_voltage.dat and NAME_current.dat, the two runs of a
    Tian probe."""
    voltage = measure.read_wrdata(
        directory / f"{name}_voltage.dat",
        ["frequency", "drive_re", "drive_im", "load_re", "load_im"],
    )
    current = measure.read_wrdata(directory / f"{name}_current.dat", ["frequency", "probe_re", "probe_im"])
    if voltage["frequency"].shape != current["frequency"].shape or not np.allclose(voltage["frequency"],
                                                                                   current["frequency"]):
        raise MeasureError(f"{name}: the two probe runs have different frequency axes")
    v_return = voltage["drive_re"] + 1j * voltage["drive_im"]
    v_forward = voltage["load_re"] + 1j * voltage["load_im"]
    # vprobe's current flows from the load side to the driver side
    i_return = -(current["probe_re"] + 1j * current["probe_im"])
    return voltage["frequency"], measure.loop_gain(v_return, v_forward, i_return)


def cmfb(directory):
    frequency, gain = tian(directory, "cmfb")
    ugf, margin = measure.phase_margin(frequency, gain)
    print(f"loop_dc_db = {fmt(20 * math.log10(abs(gain[0])))}")
    print(f"ugf_mhz = {fmt(ugf / 1e6)}")
    print(f"pm_deg = {fmt(margin)}")


def buffer(directory):
    margins, failures = [], []
    for loop in BUFFER_LOOPS:
        try:
            ugf, margin = measure.phase_margin(*tian(directory, f"buffer_{loop}"))
        except MeasureError as error:
            failures.append(f"{loop}: {error}")
            continue
        margins.append(margin)
        print(f"pm_{loop}_deg = {fmt(margin)}")
        print(f"ugf_{loop}_mhz = {fmt(ugf / 1e6)}")
    if failures:
        raise MeasureError("; ".join(failures))
    print(f"pm_deg = {fmt(min(margins))}")


def settle(directory):
    data = measure.read_wrdata(directory / "settle.dat", ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    vin = data["v(inp)"] - data["v(inn)"]
    vout = data["v(outp)"] - data["v(outn)"]
    up, high = measure.gain_settle(data["time"], vin, vout, SETTLE_TONE_HZ, SETTLE_UP, SETTLE_DOWN)
    down, low = measure.gain_settle(data["time"], vin, vout, SETTLE_TONE_HZ, SETTLE_DOWN, SETTLE_END)
    print(f"settle_up_us = {fmt(up * 1e6)}")
    print(f"settle_down_us = {fmt(down * 1e6)}")
    print(f"gain_high_db = {fmt(high)}")
    print(f"gain_low_db = {fmt(low)}")


def function(directory):
    """The func deck runs both records: the law at five points, then the settling after a control step."""
    func(directory)
    settle(directory)


BENCHES = {"function": function, "func": func, "p1db": p1db, "startup": startup, "cmfb": cmfb, "buffer": buffer, "settle": settle}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m emevga.bench {{{','.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("emevga.bench: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Path(folder))
    except MeasureError as error:
        print(f"emevga.bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
