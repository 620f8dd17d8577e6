"""Parameters of the Verilog-A model (model/emevga.va) from the transistor
macro's bench results, and the figures that compare the two.

The law is the model's, written once here for the fit:

    u  = (vctrl - vpivot) (1 + slope_step (cs - 8) + slope_icpt_step (ci - 16))
    L  = gain_pivot_db + intercept_step_db (ci - 16) + slope_db_v u + bow_db_v2 u^2 + cubic_db_v3 u^3
    Lf = 10 log10(10^(L/10) + 10^(floor_db/10))                  lower soft end
    G  = -ln(exp(-k Lf) + exp(-k ceiling_db)) / k                upper soft end, k = knee_per_db

The fit reads the law at points apart from the ones the model is judged at:
FIT_POINTS at mid codes and CODED_POINTS at other codes. The judge
(model_agree) reads AGREE_POINTS at mid codes and at the two code pairs of
JUDGE_CODES near the ends of the trim's reach, none of which is fitted.

Large signal: the input stage compresses as vin_sat tanh(vd / vin_sat), the
output as vsat tanh(vo / vsat); each limit comes from the 1 dB compression
of one of the transistors' static transfers.

Every function raises FitError when its input cannot give the parameters:
a missing point, a non-finite value, a fit that does not converge.
"""

import csv
import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

CI_MID, CS_MID = 16, 8
# the five control points of the agreement row: judged, never fitted
AGREE_POINTS = [0.3, 0.5, 0.7, 0.9, 1.1]
# the law the fit sees at mid codes: between and beside the five, and the ceiling above them
FIT_POINTS = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.3, 1.4]
# (ci, cs, vctrl): points at other codes, at two fit voltages each, below the
# ceiling's knee: ci 8 and 24 give the intercept step and the slope that the
# intercept code moves, cs 4 and 12 the slope step and the pivot it turns about
CODED_FIT_V = (0.4, 1.0)
CODED_POINTS = [(ci, cs, v) for ci, cs in ((8, 8), (24, 8), (16, 4), (16, 12)) for v in CODED_FIT_V]
# (ci, cs): the codes the agreement is judged at; mid codes, then the low-slope,
# low-intercept and the high-slope, high-intercept ends of the trim's reach
# (ci 0..31, cs 0..15), one code to spare at each end as the trim-reach rows keep.
# The codes mismatched dies trim to (slope codes 4 to 11, design review R19) lie
# between them, and both lie beyond the coded fit points (ci 8..24, cs 4..12).
JUDGE_CODES = [(CI_MID, CS_MID), (1, 1), (30, 14)]
TABLE_COLUMNS = ["ci", "cs", "vctrl", "gain_db"]

# bounds of the fitted law parameters (name: (low, high)); a fit that ends on a
# bound other than the knee's upper one is reported, since the knee may be hard
LAW_BOUNDS = {
    "gain_pivot_db": (-40.0, 60.0),
    "vpivot": (0.3, 1.1),
    "slope_db_v": (10.0, 120.0),
    "bow_db_v2": (-100.0, 100.0),
    "cubic_db_v3": (-300.0, 300.0),
    "ceiling_db": (20.0, 60.0),
    "knee_per_db": (0.3, 10.0),
    "intercept_step_db": (0.05, 2.0),
    "slope_step": (0.002, 0.1),
    "slope_icpt_step": (-0.01, 0.01),
}
LAW_NAMES = list(LAW_BOUNDS)
FLOOR_DB = -200.0  # the nominal transistors have no steering floor: a mismatch figure, not fitted
FIT_EVALUATIONS = 4000


class FitError(ValueError):
    pass


@dataclass
class Law:
    gain_pivot_db: float
    vpivot: float
    slope_db_v: float
    bow_db_v2: float
    cubic_db_v3: float
    ceiling_db: float
    knee_per_db: float
    intercept_step_db: float
    slope_step: float
    slope_icpt_step: float = 0.0
    floor_db: float = FLOOR_DB

    def gain_db(self, vctrl, ci=CI_MID, cs=CS_MID):
        u = (np.asarray(vctrl, dtype=float) - self.vpivot) * (
            1 + self.slope_step * (np.asarray(cs) - CS_MID) + self.slope_icpt_step * (np.asarray(ci) - CI_MID))
        law = (self.gain_pivot_db + self.intercept_step_db * (np.asarray(ci) - CI_MID)
               + self.slope_db_v * u + self.bow_db_v2 * u ** 2 + self.cubic_db_v3 * u ** 3)
        lawf = 10 * np.logaddexp(law / 10 * math.log(10), self.floor_db / 10 * math.log(10)) / math.log(10)
        return -np.logaddexp(-self.knee_per_db * lawf, -self.knee_per_db * self.ceiling_db) / self.knee_per_db


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise FitError(f"{what}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise FitError(f"{what}: not finite ({value!r})")
    return number


def read_table(path):
    """Gain table written by the model bench: columns ci, cs, vctrl, gain_db.
    Returns rows of (ci, cs, vctrl, gain_db)."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != TABLE_COLUMNS:
                raise FitError(f"{path}: columns {reader.fieldnames}, expected {TABLE_COLUMNS}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if None in row or any(value is None for value in row.values()):
                    raise FitError(f"{path}:{number}: wrong number of fields")
                ci = _finite(row["ci"], f"{path}:{number} ci")
                cs = _finite(row["cs"], f"{path}:{number} cs")
                rows.append((int(ci), int(cs), _finite(row["vctrl"], f"{path}:{number} vctrl"),
                             _finite(row["gain_db"], f"{path}:{number} gain_db")))
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if not rows:
        raise FitError(f"{path}: no rows")
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for ci, cs, vctrl, gain in rows:
            writer.writerow([ci, cs, f"{vctrl:.4f}", f"{gain:.6f}"])


def lookup(rows, ci, cs, vctrl):
    found = [gain for (c_i, c_s, v, gain) in rows if c_i == ci and c_s == cs and abs(v - vctrl) < 1e-6]
    if not found:
        raise FitError(f"the table has no gain at ci {ci}, cs {cs}, vctrl {vctrl:g} V")
    if len(found) > 1:
        raise FitError(f"the table has {len(found)} gains at ci {ci}, cs {cs}, vctrl {vctrl:g} V")
    return found[0]


def required_points():
    """The points the fit reads, in the order it reads them."""
    points = [(CI_MID, CS_MID, v) for v in FIT_POINTS]
    return points + list(CODED_POINTS)


def judged_points():
    """The points the agreement is judged at: AGREE_POINTS at each of JUDGE_CODES."""
    return [(ci, cs, v) for ci, cs in JUDGE_CODES for v in AGREE_POINTS]


def bench_points():
    """Every gain the bench measures, fitted and judged, each once."""
    points = []
    for point in required_points() + judged_points():
        if point not in points:
            points.append(point)
    return points


def fit_law(rows):
    """Fit the law's ten parameters to the gain table at the fit points alone
    (FIT_POINTS at mid codes, CODED_POINTS), by bounded least squares. Returns
    (Law, largest error over the fitted points in dB)."""
    points = required_points()
    overlap = sorted(set(points) & set(judged_points()))
    if overlap:
        raise FitError(f"fit points {overlap} are also judged")
    gains = np.array([lookup(rows, *point) for point in points])
    ci = np.array([p[0] for p in points])
    cs = np.array([p[1] for p in points])
    v = np.array([p[2] for p in points])

    # start: a straight line through the fit points below the ceiling, code steps from the
    # coded points (the rise from the lower to the upper coded voltage, and the mean gain)
    line = [p for p in FIT_POINTS if p <= 1.0]
    mid = np.array([lookup(rows, CI_MID, CS_MID, p) for p in line])
    slope, offset = np.polyfit(line, mid, 1)
    if slope <= 0:
        raise FitError(f"the mid-code gain does not rise with the control voltage ({slope:.3g} dB/V)")
    lo_v, hi_v = CODED_FIT_V

    def rise(ci, cs):
        return lookup(rows, ci, cs, hi_v) - lookup(rows, ci, cs, lo_v)

    def mean(ci, cs):
        return (lookup(rows, ci, cs, lo_v) + lookup(rows, ci, cs, hi_v)) / 2

    low = np.array([LAW_BOUNDS[name][0] for name in LAW_NAMES])
    high = np.array([LAW_BOUNDS[name][1] for name in LAW_NAMES])
    start = {
        "gain_pivot_db": offset + 0.7 * slope,
        "vpivot": 0.7,
        "slope_db_v": slope,
        "bow_db_v2": 0.0,
        "cubic_db_v3": 0.0,
        "ceiling_db": max(lookup(rows, CI_MID, CS_MID, p) for p in FIT_POINTS),
        "knee_per_db": 3.0,
        "intercept_step_db": (mean(24, 8) - mean(8, 8)) / 16,
        "slope_step": (rise(16, 12) / rise(16, 4) - 1) / 8,
        "slope_icpt_step": (rise(24, 8) / rise(8, 8) - 1) / 16,
    }
    # least_squares needs a start strictly inside the bounds
    inset = 1e-3 * (high - low)
    x0 = np.clip(np.array([start[name] for name in LAW_NAMES]), low + inset, high - inset)
    if not np.all(np.isfinite(x0)):
        raise FitError("the fit's start is not finite")

    def residual(x):
        law = Law(**dict(zip(LAW_NAMES, x)))
        return law.gain_db(v, ci, cs) - gains

    result = least_squares(residual, x0, bounds=(low, high), x_scale=high - low, method="trf",
                           ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=FIT_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"the law fit did not converge: {result.message}")
    r = residual(result.x)
    if not np.all(np.isfinite(r)):
        raise FitError("the law fit ended on non-finite errors")
    law = Law(**dict(zip(LAW_NAMES, (float(value) for value in result.x))))
    return law, float(np.max(np.abs(r)))


def bounds_hit(law):
    """Names of fitted parameters that ended on a bound (the knee's upper bound excepted)."""
    hit = []
    for name, (low, high) in LAW_BOUNDS.items():
        value = getattr(law, name)
        if name == "knee_per_db" and value >= high * (1 - 1e-6):
            continue
        if value <= low + 1e-6 * (high - low) or value >= high - 1e-6 * (high - low):
            hit.append(name)
    return hit


def poles(bandwidth_hz, phase_deg):
    """Two real poles (f1 <= f2, Hz) whose response falls 3 dB at bandwidth_hz
    with the phase phase_deg (negative) there: with a_i = bw / f_i,
    (1 + a1^2)(1 + a2^2) = 2 and atan a1 + atan a2 = -phase. A phase beyond
    what two poles can give at their -3 dB point (65.5 deg) is met by two
    equal poles, and one of 45 deg or less by one pole and a far second."""
    bandwidth_hz = _finite(bandwidth_hz, "bandwidth")
    phase_deg = _finite(phase_deg, "phase")
    if bandwidth_hz <= 0:
        raise FitError(f"bandwidth {bandwidth_hz:g} Hz")
    if not -180 < phase_deg < 0:
        raise FitError(f"phase at the bandwidth {phase_deg:g} deg: expected between -180 and 0")
    total = math.radians(-phase_deg)
    difference_cos = math.sqrt(2) - math.cos(total)
    if difference_cos >= 1.0:
        # two equal poles: (1 + a^2)^2 = 2
        a1 = a2 = math.sqrt(math.sqrt(2) - 1)
    elif total <= math.radians(45):
        # one pole at the bandwidth, the second 1000 times further
        a2 = 1e-3
        a1 = math.sqrt(2 / (1 + a2 * a2) - 1)
    else:
        difference = math.acos(difference_cos)
        a1, a2 = math.tan((total + difference) / 2), math.tan((total - difference) / 2)
    return bandwidth_hz / a1, bandwidth_hz / a2


def two_pole_response(frequency, f1, f2):
    s = 1j * np.asarray(frequency, dtype=float)
    return 1 / ((1 + s / f1) * (1 + s / f2))


def fundamental(curve_in, curve_out, amplitude, samples=512):
    """Peak amplitude of the fundamental at the output of the static transfer
    curve (curve_in -> curve_out) driven by a sine of `amplitude` (peak)."""
    theta = 2 * math.pi * (np.arange(samples) + 0.5) / samples
    x = amplitude * np.sin(theta)
    if amplitude > min(-curve_in[0], curve_in[-1]):
        raise FitError(f"amplitude {amplitude:g} V is outside the transfer curve "
                       f"({curve_in[0]:g} to {curve_in[-1]:g} V)")
    y = np.interp(x, curve_in, curve_out)
    return float(2 / samples * np.sum(y * np.sin(theta)))


def compression(curve_in, curve_out, drop_db=1.0, bisections=60):
    """Input and output peak amplitudes at which the fundamental's gain of the
    static curve has fallen drop_db below its small-signal gain (the slope of
    the curve at its middle, measured with a sine of 1 % of the curve's span)."""
    x = np.asarray(curve_in, dtype=float)
    y = np.asarray(curve_out, dtype=float)
    if x.size < 16 or x.size != y.size:
        raise FitError(f"transfer curve of {x.size} inputs and {y.size} outputs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("transfer curve has non-finite values")
    if np.any(np.diff(x) <= 0):
        raise FitError("transfer curve inputs do not rise")
    reach = min(-x[0], x[-1])
    if reach <= 0:
        raise FitError("the transfer curve does not span zero")
    small = 0.01 * reach
    gain_small = fundamental(x, y, small) / small
    if gain_small == 0:
        raise FitError("the transfer curve is flat at its middle")

    def drop(amplitude):
        return 20 * math.log10(abs(fundamental(x, y, amplitude) / amplitude / gain_small))

    if drop(reach) > -drop_db:
        raise FitError(f"the gain falls only {-drop(reach):.2f} dB over the transfer curve: sweep wider")
    low, high = small, reach
    for _ in range(bisections):
        middle = math.sqrt(low * high)
        if drop(middle) > -drop_db:
            low = middle
        else:
            high = middle
    amplitude = math.sqrt(low * high)
    return amplitude, abs(fundamental(x, y, amplitude)), gain_small


def _tanh_compression():
    # the curve spans four times the 1 dB input, as the benches' ramps do
    x = np.linspace(-2, 2, 8001)
    in_peak, out_peak, _ = compression(x, np.tanh(x))
    return in_peak, out_peak


# input and fundamental's output peaks at 1 dB compression of vlim * tanh(v / vlim), in units of vlim
TANH_IN_1DB, TANH_OUT_1DB = _tanh_compression()


def vsat_from_p1db(out_peak):
    """The output limit vsat of vsat tanh(vo / vsat) whose 1 dB compression
    has the fundamental's output peak out_peak."""
    out_peak = _finite(out_peak, "output amplitude at 1 dB compression")
    if out_peak <= 0:
        raise FitError(f"output amplitude at 1 dB compression {out_peak:g} V")
    return out_peak / TANH_OUT_1DB


def vin_sat_from_p1db(in_peak):
    """The input limit vin_sat of vin_sat tanh(vd / vin_sat) whose 1 dB
    compression falls at the input peak in_peak."""
    in_peak = _finite(in_peak, "input amplitude at 1 dB compression")
    if in_peak <= 0:
        raise FitError(f"input amplitude at 1 dB compression {in_peak:g} V")
    return in_peak / TANH_IN_1DB


def worst_error(reference, model):
    """Largest |model - reference| over matching points, and the point where it
    falls. `reference` and `model` map a point to a gain in dB."""
    if not reference:
        raise FitError("no reference points")
    missing = [point for point in reference if point not in model]
    if missing:
        raise FitError(f"the model has no gain at {missing}")
    worst_point, worst = None, -1.0
    for point, gain in reference.items():
        error = abs(_finite(model[point], f"model gain at {point}") - _finite(gain, f"gain at {point}"))
        if error > worst:
            worst_point, worst = point, error
    return worst, worst_point


def parameters(law, f1, f2, vsat, vin_sat, vocm, idd, tau_ctrl):
    """The model's parameters as the .model card takes them."""
    values = asdict(law)
    values.update({"f1": f1, "f2": f2, "vsat": vsat, "vin_sat": vin_sat, "vocm": vocm, "idd": idd,
                   "tau_ctrl": tau_ctrl})
    return values
