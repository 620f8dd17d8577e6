import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from emevga import bench, measure
from emevga.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(amplitude, phase=0.0, offset=0.0, frequency=100e3, stop=40e-6, points=4001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_tone_amplitude_phase_and_mean():
    time, value = sine(0.25, phase=0.3, offset=0.9)
    amplitude, phase, mean = measure.tone(time, value, 100e3, 20e-6, 40e-6)
    assert amplitude == pytest.approx(0.25, rel=1e-6)
    assert phase == pytest.approx(0.3, abs=1e-6)
    assert mean == pytest.approx(0.9, abs=1e-9)
    _, inverted = sine(0.25, phase=0.3 + math.pi)
    assert measure.tone(time, inverted, 100e3, 20e-6, 40e-6)[1] == pytest.approx(0.3 - math.pi, abs=1e-6)


def test_tone_ignores_a_harmonic_and_takes_uneven_samples():
    time, value = sine(0.1)
    value += 0.02 * np.sin(2 * math.pi * 300e3 * time)
    assert measure.tone(time, value, 100e3, 20e-6, 40e-6)[0] == pytest.approx(0.1, rel=1e-6)
    time = np.sort(np.random.default_rng(7).uniform(0, 40e-6, 3000))
    value = 0.1 * np.sin(2 * math.pi * 100e3 * time)
    assert measure.tone(time, value, 100e3, 20e-6, 40e-6)[0] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(20e-6, 20e-6), (39e-6, 40e-6), (50e-6, 60e-6)])
def test_tone_rejects_short_or_empty_windows(start, stop):
    time, value = sine(0.1)
    with pytest.raises(MeasureError):
        measure.tone(time, value, 100e3, start, stop)


def test_tone_rejects_non_finite():
    time, value = sine(0.1)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(time, value, 100e3, 0, 40e-6)


def test_line_error_and_slope():
    x = [0.3, 0.5, 0.7, 0.9, 1.1]
    y = [-5.0, 5.0, 15.0, 25.0, 35.0]
    assert measure.line_error(x, y) == pytest.approx((0.0, 50.0), abs=1e-9)
    y[2] += 1.0
    error, slope = measure.line_error(x, y)
    assert slope == pytest.approx(50.0)
    assert error == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        measure.line_error(x[:2], y[:2])


def compressing(gain, limit, amplitudes):
    return [limit * math.tanh(gain * a / limit) for a in amplitudes]


def test_compression_point_of_a_tanh():
    amplitudes = list(np.geomspace(1e-4, 0.1, 40))
    out = compressing(56.0, 0.5, amplitudes)
    out_1db, gain = measure.compression_point(amplitudes, out)
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if math.tanh(middle) / middle > 10 ** (-1 / 20) else (low, middle)
    assert out_1db == pytest.approx(0.5 * math.tanh(low), rel=0.01)
    assert gain == pytest.approx(20 * math.log10(56.0), abs=0.01)


def test_compression_point_takes_the_first_crossing_and_needs_one():
    amplitudes = [1e-3, 2e-3, 4e-3, 8e-3]
    assert measure.compression_point(amplitudes, [0.1, 0.2, 0.3, 0.8])[0] < 0.3
    with pytest.raises(MeasureError):
        measure.compression_point(amplitudes, [0.1, 0.2, 0.4, 0.8])
    with pytest.raises(MeasureError):
        measure.compression_point([2e-3, 1e-3], [0.2, 0.1])


def test_settle_time_from_the_last_bad_sample():
    time = np.linspace(0, 39e-6, 40)
    good = np.ones_like(time, dtype=bool)
    good[:9] = False
    assert measure.settle_time(time, good, 5e-6) == pytest.approx(4e-6)
    good[20] = False
    assert measure.settle_time(time, good, 5e-6) == pytest.approx(16e-6)
    good[:] = True
    assert measure.settle_time(time, good, 5e-6) == 0.0
    good[-1] = False
    assert measure.settle_time(time, good, 5e-6) == pytest.approx(34e-6)


def test_bandwidth_of_one_pole():
    frequency = np.geomspace(1e3, 100e6, 400)
    magnitude = 56 / np.abs(1 + 1j * frequency / 2e6)
    assert measure.bandwidth(frequency, magnitude) == pytest.approx(2e6, rel=0.01)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency[:50], magnitude[:50])


def single_loop(a0, pole, zo, zi_cap, frequency):
    """Driver of gain -a0/(1 + s/pole) and output resistance zo into a load of
    capacitance zi_cap; returns the probe readings and the expected loop gain."""
    s = 2j * math.pi * frequency
    a = a0 / (1 + s / (2 * math.pi * pole))
    zi = 1 / (s * zi_cap)
    v_forward = np.ones_like(s)
    v_return = -a * v_forward - zo * v_forward / zi
    v_node = zi * zo / (zo + zi * (1 + a))
    i_return = (-a * v_node - v_node) / zo
    expected = a * zi / (zi + zo)
    return v_return, v_forward, i_return, expected


def test_loop_gain_matches_a_known_loop():
    frequency = np.geomspace(10, 1e9, 300)
    v_return, v_forward, i_return, expected = single_loop(1000, 10e3, 50e3, 1e-12, frequency)
    gain = measure.loop_gain(v_return, v_forward, i_return)
    assert np.allclose(gain, expected, rtol=1e-9)
    ugf, margin = measure.phase_margin(frequency, gain)
    # poles at 10 kHz and 1/(2 pi 50k 1p) = 3.18 MHz
    exact = [f for f in np.geomspace(1e6, 1e8, 20001) if abs(1000 / ((1 + 1j * f / 10e3) * (1 + 1j * f / 3.183e6))) <= 1][0]
    assert ugf == pytest.approx(exact, rel=0.02)
    phase = -math.degrees(math.atan(exact / 10e3) + math.atan(exact / 3.183e6))
    assert margin == pytest.approx(180 + phase, abs=0.5)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.geomspace(10, 1e6, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 1e6 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-6 1.5 2.5\n")
    table = measure.read_wrdata(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2.0, 2.5]
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(c)"])
    path.write_text(" time v(a)\n 0 1\n 1e-6 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["time"])


def stepped_gain(tau_up, tau_down, low=-5.0, high=35.0, frequency=1e6):
    """A 1 mVpp tone through a gain (dB) that steps up at 20 us and down at
    40 us, settling exponentially in dB; 5 ns grid to 60 us."""
    time = np.arange(12001) * 5e-9
    gain = np.full_like(time, low)
    up = (time >= 20e-6) & (time < 40e-6)
    gain[up] = high + (low - high) * np.exp(-(time[up] - 20e-6) / tau_up)
    down = time >= 40e-6
    gain[down] = low + (gain[up][-1] - low) * np.exp(-(time[down] - 40e-6) / tau_down)
    vin = 0.5e-3 * np.sin(2 * math.pi * frequency * time)
    return time, vin, vin * 10 ** (gain / 20)


def within_half_db(tau, swing_db=40.0):
    return tau * math.log(swing_db / 0.5)


def test_tone_track_follows_an_amplitude_step():
    time, value = sine(0.1, frequency=1e6, stop=10e-6, points=2001)
    value[time >= 5e-6] *= 3
    centres, amplitude = measure.tone_track(time, value, 1e6, 1e-6, 9e-6)
    assert amplitude[centres <= 4.5e-6] == pytest.approx(0.1, rel=1e-6)
    assert amplitude[centres >= 5.5e-6] == pytest.approx(0.3, rel=1e-6)
    assert amplitude[np.argmin(np.abs(centres - 5e-6))] == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("tau_up, tau_down", [(1.5e-6, 0.8e-6), (0.8e-6, 1.5e-6)])
def test_gain_settle_both_directions(tau_up, tau_down):
    time, vin, vout = stepped_gain(tau_up, tau_down)
    up, high = measure.gain_settle(time, vin, vout, 1e6, 20e-6, 40e-6)
    down, low = measure.gain_settle(time, vin, vout, 1e6, 40e-6, 60e-6)
    assert up == pytest.approx(within_half_db(tau_up), rel=0.05)
    assert down == pytest.approx(within_half_db(tau_down), rel=0.05)
    assert high == pytest.approx(35.0, abs=0.01)
    assert low == pytest.approx(-5.0, abs=0.01)


def test_gain_settle_counts_a_late_excursion():
    time, vin, vout = stepped_gain(0.5e-6, 0.5e-6)
    vout[(time >= 30e-6) & (time < 31e-6)] *= 10 ** (-1 / 20)
    up, _ = measure.gain_settle(time, vin, vout, 1e6, 20e-6, 40e-6)
    # a dip of 1 dB from 30 to 31 us, after the gain had settled at 22.2 us
    assert up == pytest.approx(11e-6, abs=0.2e-6)


def test_gain_settle_rejects_bad_records():
    time, vin, vout = stepped_gain(1e-6, 1e-6)
    with pytest.raises(MeasureError):
        measure.gain_settle(time[:8000], vin[:8000], vout[:8000], 1e6, 20e-6, 60e-6)
    with pytest.raises(MeasureError):
        measure.gain_settle(time, vin, vout[:-1], 1e6, 20e-6, 40e-6)
    with pytest.raises(MeasureError):
        measure.gain_settle([], [], [], 1e6, 20e-6, 40e-6)
    broken = vout.copy()
    broken[5000] = np.inf
    with pytest.raises(MeasureError):
        measure.gain_settle(time, vin, broken, 1e6, 20e-6, 40e-6)
    coarse = slice(None, None, 100)
    with pytest.raises(MeasureError):
        measure.gain_settle(time[coarse], vin[coarse], vout[coarse], 1e6, 20e-6, 40e-6)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_settle_bench_reads_both_steps(tmp_path, capsys):
    time, vin, vout = stepped_gain(1.5e-6, 0.8e-6)
    write_wrdata(tmp_path / "settle.dat", {"time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
                                           "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2})
    assert bench.main(["settle", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["settle_up_us"] == pytest.approx(within_half_db(1.5), rel=0.05)
    assert result["settle_down_us"] == pytest.approx(within_half_db(0.8), rel=0.05)
    assert result["gain_high_db"] == pytest.approx(35.0, abs=0.01)
    assert result["gain_low_db"] == pytest.approx(-5.0, abs=0.01)


def test_settle_bench_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    assert bench.main(["settle", str(tmp_path)]) == 1
    shutil.copy(CASES / "settle_garbled.dat", tmp_path / "settle.dat")
    assert bench.main(["settle", str(tmp_path)]) == 1
    assert figures(capsys) == {}


def two_pole_loop(frequency, load_cap):
    """single_loop's driver into load_cap: a0 = 1000, poles at 10 kHz and
    1/(2 pi 50k load_cap). Returns the probe readings and the exact margin."""
    v_return, v_forward, i_return, _ = single_loop(1000, 10e3, 50e3, load_cap, frequency)
    second = 1 / (2 * math.pi * 50e3 * load_cap)
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 1000 / abs((1 + 1j * middle / 10e3) * (1 + 1j * middle / second))
        low, high = (middle, high) if gain > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 10e3) + math.atan(low / second))
    return v_return, v_forward, i_return, low, margin


def write_probe(folder, name, frequency, v_return, v_forward, i_return):
    write_wrdata(folder / f"{name}_voltage.dat", {
        "frequency": frequency, "drive_re": v_return.real, "drive_im": v_return.imag,
        "load_re": v_forward.real, "load_im": v_forward.imag})
    probe = -i_return
    write_wrdata(folder / f"{name}_current.dat", {"frequency": frequency, "probe_re": probe.real,
                                                  "probe_im": probe.imag})


LOOPS = ["amp_in", "amp_sum", "reference", "level"]


def write_buffer(folder, caps):
    frequency = np.geomspace(100, 1e9, 281)
    expected = {}
    for loop, cap in zip(LOOPS, caps):
        v_return, v_forward, i_return, ugf, margin = two_pole_loop(frequency, cap)
        write_probe(folder, f"buffer_{loop}", frequency, v_return, v_forward, i_return)
        expected[loop] = (ugf, margin)
    return expected


@pytest.mark.parametrize("caps", [[1e-13, 3e-13, 1e-12, 3e-12], [3e-12, 1e-12, 3e-13, 1e-13]])
def test_buffer_bench_margins_and_the_least(tmp_path, capsys, caps):
    expected = write_buffer(tmp_path, caps)
    assert bench.main(["buffer", str(tmp_path)]) == 0
    result = figures(capsys)
    margins = [margin for _, margin in expected.values()]
    assert len(set(round(m) for m in margins)) == 4
    for loop, (ugf, margin) in expected.items():
        assert result[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.5)
        assert result[f"ugf_{loop}_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert result["pm_deg"] == pytest.approx(min(margins), abs=0.5)
    least = min(expected, key=lambda loop: expected[loop][1])
    assert least == (LOOPS[-1] if caps[-1] == max(caps) else LOOPS[0])
    assert result["pm_deg"] == result[f"pm_{least}_deg"]


def test_buffer_bench_fails_on_a_missing_garbled_or_unmeasurable_loop(tmp_path, capsys):
    caps = [1e-13, 3e-13, 1e-12, 3e-12]
    write_buffer(tmp_path, caps)
    (tmp_path / "buffer_reference_current.dat").unlink()
    assert bench.main(["buffer", str(tmp_path)]) == 1
    assert "pm_deg" not in figures(capsys)

    write_buffer(tmp_path, caps)
    shutil.copy(CASES / "buffer_garbled_current.dat", tmp_path / "buffer_amp_in_current.dat")
    assert bench.main(["buffer", str(tmp_path)]) == 1
    result = figures(capsys)
    assert "pm_deg" not in result and "pm_amp_in_deg" not in result and "pm_level_deg" in result

    write_buffer(tmp_path, caps)
    frequency = np.geomspace(100, 1e9, 281)
    v_return, v_forward, i_return, _ = single_loop(-1000, 10e3, 50e3, 1e-12, frequency)
    write_probe(tmp_path, "buffer_level", frequency, v_return, v_forward, i_return)
    assert bench.main(["buffer", str(tmp_path)]) == 1
    assert "pm_deg" not in figures(capsys)


def test_cmfb_bench_reads_one_loop(tmp_path, capsys):
    frequency = np.geomspace(100, 1e9, 281)
    v_return, v_forward, i_return, ugf, margin = two_pole_loop(frequency, 1e-12)
    write_probe(tmp_path, "cmfb", frequency, v_return, v_forward, i_return)
    assert bench.main(["cmfb", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert result["loop_dc_db"] == pytest.approx(60.0, abs=0.01)


def rising_gain(tau, start, stop, reference=35.0, low=-5.0, frequency=1e6):
    """A 1 mVpp tone through a gain (dB) held at `low` until `start`, then
    rising exponentially in dB to `reference`; 5 ns grid to `stop`."""
    time = np.arange(int(round(stop / 5e-9)) + 1) * 5e-9
    gain = np.full_like(time, low)
    after = time >= start
    gain[after] = reference + (low - reference) * np.exp(-(time[after] - start) / tau)
    vin = 0.5e-3 * np.sin(2 * math.pi * frequency * time)
    return time, vin, vin * 10 ** (gain / 20)


@pytest.mark.parametrize("low", [-5.0, 75.0])
def test_gain_settle_to_a_reference(low):
    time, vin, vout = rising_gain(1.5e-6, 5e-6, 40e-6, low=low)
    settle = measure.gain_settle_to(time, vin, vout, 1e6, 5e-6, 35.0)
    assert settle == pytest.approx(within_half_db(1.5e-6), rel=0.05)
    # a reference 1 dB off is never reached: the record's length after the start, less half a period
    assert measure.gain_settle_to(time, vin, vout, 1e6, 5e-6, 36.0) == pytest.approx(34.5e-6, abs=0.01e-6)
    # counted from the later start
    time, vin, vout = rising_gain(1.5e-6, 15e-6, 50e-6, low=low)
    assert measure.gain_settle_to(time, vin, vout, 1e6, 15e-6, 35.0) == pytest.approx(settle, rel=0.01)


def test_gain_settle_to_rejects_bad_records():
    time, vin, vout = rising_gain(1e-6, 5e-6, 40e-6)
    with pytest.raises(MeasureError):
        measure.gain_settle_to(time, vin, vout[:-1], 1e6, 5e-6, 35.0)
    with pytest.raises(MeasureError):
        measure.gain_settle_to(time, vin, vout, 1e6, 5e-6, math.nan)
    with pytest.raises(MeasureError):
        measure.gain_settle_to(time, np.zeros_like(vin), vout, 1e6, 5e-6, 35.0)
    coarse = slice(None, None, 100)
    with pytest.raises(MeasureError):
        measure.gain_settle_to(time[coarse], vin[coarse], vout[coarse], 1e6, 5e-6, 35.0)


def test_level_settle_of_a_first_order_rise():
    time = np.arange(8001) * 5e-9
    value = np.where(time >= 5e-6, 1.6e-3 * (1 - np.exp(-(time - 5e-6) / 1e-6)), -0.2e-3)
    # within 0.5 dB when 1 - exp(-t / tau) >= 10^(-0.5 / 20)
    expected = -1e-6 * math.log(1 - 10 ** (-0.5 / 20))
    assert measure.level_settle(time, value, 5e-6, 1.6e-3) == pytest.approx(expected, abs=0.01e-6)
    assert measure.level_settle(time, -value, 5e-6, -1.6e-3) == pytest.approx(expected, abs=0.01e-6)
    # the other sign, or twice the value, never settles
    assert measure.level_settle(time, value, 5e-6, -1.6e-3) == pytest.approx(35e-6)
    assert measure.level_settle(time, 2 * value, 5e-6, 1.6e-3) == pytest.approx(35e-6)
    with pytest.raises(MeasureError):
        measure.level_settle(time, value, 5e-6, 0.0)
    with pytest.raises(MeasureError):
        measure.level_settle(time, value[:-1], 5e-6, 1.6e-3)


def write_startup_run(path, start, stop, cm_settle, gain_tau, vcvr_tau, gain_db=35.0, vcvr=1.6e-3):
    """One run of startup.sp: output CM out of its band until start + cm_settle,
    the gain and Vc - Vr rising from start with time constants gain_tau and vcvr_tau."""
    time, vin, vout = rising_gain(gain_tau, start, stop, reference=gain_db)
    vocm = np.where(time >= start + cm_settle, 0.9, 0.5)
    rise = np.where(time >= start, 1 - np.exp(-np.maximum(time - start, 0) / vcvr_tau), -0.1)
    write_wrdata(path, {
        "time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
        "v(outp)": vocm + vout / 2, "v(outn)": vocm - vout / 2,
        "v(xdut.xmacro.coutp)": np.full_like(time, 1.1), "v(xdut.xmacro.coutn)": np.full_like(time, 1.1),
        "v(xdut.xmacro.vcmref)": np.full_like(time, 1.1),
        "v(xdut.xmacro.vc)": 1.0 + vcvr * rise, "v(xdut.xmacro.vr)": np.full_like(time, 1.0)})


def write_startup(folder, normal, late, gain_db=35.0, vcvr=1.6e-3):
    """normal and late: (CM settling, gain and Vc - Vr time constants) of each run."""
    gain = 10 ** (gain_db / 20)
    write_wrdata(folder / "startup_ac.dat", {"frequency": [1e6], "vin_re": [0.6], "vin_im": [0.8],
                                             "vout_re": [0.8 * gain], "vout_im": [-0.6 * gain]})
    write_wrdata(folder / "startup_op.dat", {"v-sweep": [0.0], "vcvr": [vcvr]})
    write_startup_run(folder / "startup.dat", 5e-6, 40e-6, *normal, gain_db=gain_db, vcvr=vcvr)
    write_startup_run(folder / "startup_late.dat", 15e-6, 50e-6, *late, gain_db=gain_db, vcvr=vcvr)


VCVR_HALF_DB = -math.log(1 - 10 ** (-0.5 / 20))


@pytest.mark.parametrize("normal, late", [((4e-6, 1.5e-6, 1e-6), (2e-6, 0.6e-6, 0.5e-6)),
                                          ((2e-6, 0.6e-6, 0.5e-6), (4e-6, 1.5e-6, 1e-6))])
def test_startup_bench_reads_both_runs_and_the_worse(tmp_path, capsys, normal, late):
    write_startup(tmp_path, normal, late)
    assert bench.main(["startup", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["gain_ref_db"] == pytest.approx(35.0, abs=1e-6)
    assert result["vcvr_ref_mv"] == pytest.approx(1.6, abs=1e-9)
    for name, (cm, gain_tau, vcvr_tau) in (("normal", normal), ("late", late)):
        # each run counts from the end of its last ramp: 5 us normal, 15 us late
        assert result[f"settle_{name}_us"] == pytest.approx(cm * 1e6, abs=0.01)
        assert result[f"gain_settle_{name}_us"] == pytest.approx(within_half_db(gain_tau * 1e6), rel=0.05)
        assert result[f"vcvr_settle_{name}_us"] == pytest.approx(VCVR_HALF_DB * vcvr_tau * 1e6, abs=0.01)
        assert result[f"gain_end_{name}_db"] == pytest.approx(35.0, abs=0.01)
        assert result[f"vocm_end_{name}_v"] == pytest.approx(0.9)
    assert result["settle_us"] == pytest.approx(4.0, abs=0.01)
    assert result["gain_settle_us"] == pytest.approx(within_half_db(1.5), rel=0.05)


def test_startup_bench_holds_the_gain_to_the_operating_point(tmp_path, capsys):
    # both runs settle 1 dB under the operating point's gain: never within 0.5 dB
    write_startup(tmp_path, (2e-6, 0.6e-6, 0.5e-6), (2e-6, 0.6e-6, 0.5e-6), gain_db=34.0)
    gain = 10 ** (35.0 / 20)
    write_wrdata(tmp_path / "startup_ac.dat", {"frequency": [1e6], "vin_re": [1.0], "vin_im": [0.0],
                                               "vout_re": [gain], "vout_im": [0.0]})
    assert bench.main(["startup", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["gain_settle_normal_us"] == pytest.approx(34.5, abs=0.01)
    assert result["gain_settle_late_us"] == pytest.approx(34.5, abs=0.01)
    assert result["gain_end_normal_db"] == pytest.approx(34.0, abs=0.01)


@pytest.mark.parametrize("damage", ["no_normal", "no_late", "no_ac", "garbled", "garbled_late", "short_late",
                                    "ac_frequency", "no_op"])
def test_startup_bench_fails_on_a_missing_garbled_or_short_run(tmp_path, capsys, damage):
    write_startup(tmp_path, (2e-6, 0.6e-6, 0.5e-6), (2e-6, 0.6e-6, 0.5e-6))
    if damage == "no_normal":
        (tmp_path / "startup.dat").unlink()
    elif damage == "no_late":
        (tmp_path / "startup_late.dat").unlink()
    elif damage == "no_ac":
        (tmp_path / "startup_ac.dat").unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "startup_garbled.dat", tmp_path / "startup.dat")
    elif damage == "garbled_late":
        shutil.copy(CASES / "startup_garbled.dat", tmp_path / "startup_late.dat")
    elif damage == "short_late":
        # ends at 30 us: settled by then, but short of the record's 50 us
        write_startup_run(tmp_path / "startup_late.dat", 15e-6, 30e-6, 2e-6, 0.6e-6, 0.5e-6)
    elif damage == "ac_frequency":
        write_wrdata(tmp_path / "startup_ac.dat", {"frequency": [100e3], "vin_re": [1.0], "vin_im": [0.0],
                                                   "vout_re": [56.0], "vout_im": [0.0]})
    else:
        (tmp_path / "startup_op.dat").unlink()
    assert bench.main(["startup", str(tmp_path)]) == 1
    assert figures(capsys) == {}
