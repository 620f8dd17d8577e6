import math
from pathlib import Path

import numpy as np
import pytest

from emevga import modelfit
from emevga.modelfit import FitError, Law

CASES = Path(__file__).parent / "cases"

KNOWN = Law(gain_pivot_db=14.3, vpivot=0.68, slope_db_v=50.3, bow_db_v2=-1.5, cubic_db_v3=8.3,
            ceiling_db=41.5, knee_per_db=6.0, intercept_step_db=0.47, slope_step=0.021)


def table(law):
    return [(ci, cs, v, float(law.gain_db(v, ci, cs))) for ci, cs, v in modelfit.required_points()]


def test_law_reads_like_its_equations():
    # mid codes, at the pivot, far below the ceiling: the pivot gain itself
    assert KNOWN.gain_db(0.68) == pytest.approx(14.3, abs=1e-9)
    # one intercept code adds its step at the pivot
    assert KNOWN.gain_db(0.68, ci=17) - KNOWN.gain_db(0.68) == pytest.approx(0.47, abs=1e-9)
    # the slope code scales the exponent: the slope at the pivot grows by slope_step a code
    h = 1e-5
    slope = (KNOWN.gain_db(0.68 + h, cs=9) - KNOWN.gain_db(0.68 - h, cs=9)) / (2 * h)
    assert slope == pytest.approx(50.3 * 1.021, rel=1e-6)
    # far above the knee the gain is the ceiling, and never above it
    assert KNOWN.gain_db(2.0) == pytest.approx(41.5, abs=1e-6)
    assert np.all(KNOWN.gain_db(np.linspace(0, 2, 201)) <= 41.5)


def test_fit_recovers_known_parameters():
    law, err = modelfit.fit_law(table(KNOWN))
    assert err < 0.01
    for name, tolerance in [("gain_pivot_db", 0.02), ("vpivot", 0.002), ("slope_db_v", 0.1), ("ceiling_db", 0.02),
                            ("intercept_step_db", 0.005), ("slope_step", 0.0005)]:
        assert getattr(law, name) == pytest.approx(getattr(KNOWN, name), abs=tolerance), name
    assert modelfit.bounds_hit(law) == []


def test_fit_follows_a_steeper_die():
    steep = Law(**{**KNOWN.__dict__, "slope_db_v": 56.0, "gain_pivot_db": 12.0})
    law, _ = modelfit.fit_law(table(steep))
    assert law.slope_db_v == pytest.approx(56.0, abs=0.1)
    assert law.gain_pivot_db == pytest.approx(12.0, abs=0.02)


def test_missing_point_fails():
    rows = [row for row in table(KNOWN) if not (row[0] == 24 and row[1] == 8)]
    with pytest.raises(FitError, match="ci 24, cs 8"):
        modelfit.fit_law(rows)


def test_repeated_point_fails():
    rows = table(KNOWN)
    with pytest.raises(FitError, match="2 gains"):
        modelfit.fit_law(rows + rows[:1])


def test_falling_law_fails():
    rows = [(ci, cs, v, -g) for ci, cs, v, g in table(KNOWN)]
    with pytest.raises(FitError, match="does not rise"):
        modelfit.fit_law(rows)


def test_table_round_trip(tmp_path):
    path = tmp_path / "gain.csv"
    modelfit.write_table(path, table(KNOWN))
    rows = modelfit.read_table(path)
    assert len(rows) == len(modelfit.required_points())
    assert rows[0][3] == pytest.approx(float(KNOWN.gain_db(0.2)), abs=1e-5)


@pytest.mark.parametrize("name, message", [
    ("model_gain_garbled.csv", "not a number"),
    ("model_gain_short_row.csv", "wrong number of fields"),
    ("model_gain_nan.csv", "not finite"),
    ("wrong_columns.csv", "columns"),
    ("empty.csv", "no rows"),
    ("no_such_file.csv", "cannot read"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(FitError, match=message):
        modelfit.read_table(CASES / name)


def test_missing_rows_case_fails_the_fit():
    rows = modelfit.read_table(CASES / "model_gain_missing.csv")
    with pytest.raises(FitError, match="no gain"):
        modelfit.fit_law(rows)


def test_worst_error_picks_the_largest_in_either_order():
    reference = {0.3: 1.0, 0.7: 2.0, 1.1: 3.0}
    first = {0.3: 1.4, 0.7: 2.1, 1.1: 2.9}   # worst first
    last = {0.3: 1.1, 0.7: 2.1, 1.1: 2.6}    # worst last, and negative
    assert modelfit.worst_error(reference, first) == (pytest.approx(0.4), 0.3)
    assert modelfit.worst_error(reference, last) == (pytest.approx(0.4), 1.1)


def test_worst_error_needs_every_point():
    with pytest.raises(FitError, match="no gain"):
        modelfit.worst_error({0.3: 1.0, 1.1: 3.0}, {0.3: 1.0})
    with pytest.raises(FitError, match="not finite"):
        modelfit.worst_error({0.3: 1.0}, {0.3: math.nan})
    with pytest.raises(FitError, match="no reference"):
        modelfit.worst_error({}, {0.3: 1.0})


@pytest.mark.parametrize("f1, f2", [(4e6, 20e6), (2e6, 2.5e6), (20e6, 4e6)])
def test_poles_from_bandwidth_and_phase(f1, f2):
    frequency = np.logspace(5, 9, 80001)
    response = modelfit.two_pole_response(frequency, f1, f2)
    index = int(np.argmin(np.abs(np.abs(response) - 2 ** -0.5)))
    got = modelfit.poles(frequency[index], math.degrees(np.angle(response[index])))
    assert got[0] == pytest.approx(min(f1, f2), rel=2e-3)
    assert got[1] == pytest.approx(max(f1, f2), rel=2e-3)


def test_equal_poles_give_the_same_response():
    # at two equal poles the pair is ill-conditioned; the response is not
    frequency = np.logspace(5, 8, 30001)
    response = modelfit.two_pole_response(frequency, 4e6, 4e6)
    index = int(np.argmin(np.abs(np.abs(response) - 2 ** -0.5)))
    got = modelfit.poles(frequency[index], math.degrees(np.angle(response[index])))
    again = modelfit.two_pole_response(frequency, *got)
    band = frequency < 3 * frequency[index]
    assert np.max(np.abs(20 * np.log10(np.abs(again[band]) / np.abs(response[band])))) < 0.02
    assert got[0] == pytest.approx(4e6, rel=0.03)


def test_poles_of_one_pole():
    f1, f2 = modelfit.poles(3e6, -45.0)
    assert f1 == pytest.approx(3e6, rel=1e-3)
    assert f2 > 100 * f1


@pytest.mark.parametrize("bandwidth, phase", [(0, -50), (3e6, 10), (3e6, math.nan), (-1, -50)])
def test_poles_refuse_bad_input(bandwidth, phase):
    with pytest.raises(FitError):
        modelfit.poles(bandwidth, phase)


def test_compression_of_a_cubic_has_its_known_point():
    # y = x - a x^3: fundamental A - 3/4 a A^3, so 1 dB down at A^2 = (1 - 10^(-1/20)) / (0.75 a)
    a = 50.0
    x = np.linspace(-0.1, 0.1, 4001)
    amplitude, out, gain = modelfit.compression(x, x - a * x ** 3)
    expected = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * a))
    assert gain == pytest.approx(1.0, abs=1e-4)
    assert amplitude == pytest.approx(expected, rel=2e-3)
    assert out == pytest.approx(expected * 10 ** (-1 / 20), rel=2e-3)


def test_tanh_limit_from_its_own_compression():
    vsat = 0.7
    x = np.linspace(-0.05, 0.05, 2001)
    gain = 56.0
    _, out, small = modelfit.compression(x, vsat * np.tanh(gain * x / vsat))
    assert small == pytest.approx(gain, rel=1e-3)
    assert modelfit.vsat_from_p1db(out) == pytest.approx(vsat, rel=2e-3)


def test_compression_needs_a_wide_enough_curve():
    x = np.linspace(-0.01, 0.01, 201)
    with pytest.raises(FitError, match="sweep wider"):
        modelfit.compression(x, x - 50 * x ** 3)


def test_compression_refuses_garbled_curves():
    x = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(FitError, match="do not rise"):
        modelfit.compression(x[::-1], x)
    y = x.copy()
    y[5] = math.nan
    with pytest.raises(FitError, match="non-finite"):
        modelfit.compression(x, y)
    with pytest.raises(FitError, match="inputs and"):
        modelfit.compression(x, x[:-1])


def test_judged_points_are_never_fitted():
    fitted, judged = set(modelfit.required_points()), set(modelfit.judged_points())
    assert not fitted & judged
    # the five control points at mid codes and at two other code pairs
    assert {(modelfit.CI_MID, modelfit.CS_MID, v) for v in (0.3, 0.5, 0.7, 0.9, 1.1)} <= judged
    assert len({(ci, cs) for ci, cs, _ in judged}) == 3
    assert set(modelfit.bench_points()) == fitted | judged


def test_fit_on_a_judged_point_fails(monkeypatch):
    monkeypatch.setattr(modelfit, "FIT_POINTS", modelfit.FIT_POINTS + [0.5])
    rows = [(ci, cs, v, float(KNOWN.gain_db(v, ci, cs))) for ci, cs, v in modelfit.required_points()]
    with pytest.raises(FitError, match="also judged"):
        modelfit.fit_law(rows)


def judged_error(law, truth):
    reference = {p: float(truth(*p)) for p in modelfit.judged_points()}
    model = {p: float(law.gain_db(p[2], p[0], p[1])) for p in modelfit.judged_points()}
    return modelfit.worst_error(reference, model)


def test_fit_predicts_the_judged_points_of_its_own_law():
    law, _ = modelfit.fit_law(table(KNOWN))
    error, _ = judged_error(law, lambda ci, cs, v: KNOWN.gain_db(v, ci, cs))
    assert error < 0.02


def test_judge_catches_a_bend_between_fit_points():
    # 1 dB at 0.5 V, zero at the fit points 0.4 and 0.6 V and outside them
    def bent(ci, cs, v):
        return KNOWN.gain_db(v, ci, cs) + 1.0 * max(0.0, 1 - ((v - 0.5) / 0.1) ** 2)

    rows = [(ci, cs, v, float(bent(ci, cs, v))) for ci, cs, v in modelfit.required_points()]
    law, fit_err = modelfit.fit_law(rows)
    assert fit_err < 0.01  # the fit does not see the bend
    error, point = judged_error(law, bent)
    assert error == pytest.approx(1.0, abs=0.05)
    assert point[2] == 0.5


def test_input_limit_from_its_own_compression():
    # -5 dB after vin_sat tanh(v / vin_sat): the input 1 dB point gives vin_sat back
    vin_sat = 0.3
    x = np.linspace(-1.2, 1.2, 4001)
    gain = 10 ** (-5 / 20)
    amplitude, _, small = modelfit.compression(x, gain * vin_sat * np.tanh(x / vin_sat))
    assert small == pytest.approx(gain, rel=1e-3)
    assert amplitude == pytest.approx(modelfit.TANH_IN_1DB * vin_sat, rel=2e-3)
    assert modelfit.vin_sat_from_p1db(amplitude) == pytest.approx(vin_sat, rel=2e-3)


@pytest.mark.parametrize("amplitude", [0.0, -0.2, math.nan, "garbled"])
def test_input_limit_refuses_bad_input(amplitude):
    with pytest.raises(FitError):
        modelfit.vin_sat_from_p1db(amplitude)


def test_fit_recovers_the_slope_that_the_intercept_code_moves():
    # -0.1 % of slope an intercept code: at ci 1 the slope is 1.5 % steeper than at mid codes
    tilted = Law(**{**KNOWN.__dict__, "slope_icpt_step": -0.001})
    law, err = modelfit.fit_law(table(tilted))
    assert err < 0.01
    assert law.slope_icpt_step == pytest.approx(-0.001, abs=1e-4)
    assert law.slope_step == pytest.approx(KNOWN.slope_step, abs=5e-4)
    error, _ = judged_error(law, lambda ci, cs, v: tilted.gain_db(v, ci, cs))
    assert error < 0.02
    # the same law read as if the intercept code left the slope alone misses the far codes
    flat = Law(**{**law.__dict__, "slope_icpt_step": 0.0})
    error, point = judged_error(flat, lambda ci, cs, v: tilted.gain_db(v, ci, cs))
    assert error > 0.2
    assert point[:2] != (modelfit.CI_MID, modelfit.CS_MID)
