"""Parameters of the Verilog-A model (model/emevga.va) from the transistor
macro's bench results, and the figures that compare the two.

The law is the model's, written once here for the fit:

    u  = (vctrl - vpivot) (1 + slope_step (cs - 8))
    L  = gain_pivot_db + intercept_step_db (ci - 16) + slope_db_v u + bow_db_v2 u^2 + cubic_db_v3 u^3
    Lf = 10 log10(10^(L/10) + 10^(floor_db/10))                  lower soft end
    G  = -ln(exp(-k Lf) + exp(-k ceiling_db)) / k                upper soft end, k = knee_per_db

Every function raises FitError when its input cannot give the parameters:
a missing point, a non-finite value, a fit that does not converge.
"""

import csv
import math
from dataclasses import asdict, dataclass

import numpy as np

# the five control points of the agreement row, and the law the fit sees
AGREE_POINTS = [0.3, 0.5, 0.7, 0.9, 1.1]
LAW_POINTS = [round(0.2 + 0.1 * k, 3) for k in range(11)]
CEILING_POINTS = [1.3, 1.4]
# (ci, cs, vctrl): points at other codes, for the two code steps and the pivot
CODED_POINTS = [(24, 8, 0.7), (16, 12, 0.3), (16, 12, 1.1)]
CI_MID, CS_MID = 16, 8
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
}
LAW_NAMES = list(LAW_BOUNDS)
FLOOR_DB = -200.0  # the nominal transistors have no steering floor: a mismatch figure, not fitted
FIT_ITERATIONS = 400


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
    floor_db: float = FLOOR_DB

    def gain_db(self, vctrl, ci=CI_MID, cs=CS_MID):
        u = (np.asarray(vctrl, dtype=float) - self.vpivot) * (1 + self.slope_step * (np.asarray(cs) - CS_MID))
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
    points = [(CI_MID, CS_MID, v) for v in LAW_POINTS + CEILING_POINTS]
    return points + list(CODED_POINTS)


def _levenberg_marquardt(residual, start, low, high, iterations=FIT_ITERATIONS):
    """Least squares by Levenberg-Marquardt on parameters scaled to their
    bounds, with a forward-difference Jacobian; steps are clipped to the
    bounds. Returns the parameters and the final residual vector."""
    span = high - low
    scaled = (np.clip(start, low, high) - low) / span
    r = residual(low + span * scaled)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, scaled.size))
        for index in range(scaled.size):
            step = 1e-6
            trial = scaled.copy()
            trial[index] = trial[index] + step if trial[index] + step <= 1 else trial[index] - step
            jacobian[:, index] = (residual(low + span * trial) - r) / (trial[index] - scaled[index])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(30):
            matrix = normal + damping * (np.diag(np.diag(normal)) + 1e-12 * np.eye(scaled.size))
            delta = np.linalg.lstsq(matrix, -gradient, rcond=None)[0]
            trial = np.clip(scaled + delta, 0.0, 1.0)
            r_trial = residual(low + span * trial)
            cost_trial = float(r_trial @ r_trial)
            if math.isfinite(cost_trial) and cost_trial < cost:
                converged = cost - cost_trial < 1e-12 * max(cost, 1e-30)
                scaled, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or converged:
            break
    return low + span * scaled, r


def fit_law(rows):
    """Fit the law's nine parameters to the gain table: the mid-code law from
    0.2 to 1.2 V, its ceiling, and the coded points. Returns (Law, largest
    error over the fitted points in dB)."""
    points = required_points()
    gains = np.array([lookup(rows, *point) for point in points])
    ci = np.array([p[0] for p in points])
    cs = np.array([p[1] for p in points])
    v = np.array([p[2] for p in points])

    # start: a straight line through the five agreement points, code steps from their points
    mid = np.array([lookup(rows, CI_MID, CS_MID, p) for p in AGREE_POINTS])
    slope, offset = np.polyfit(AGREE_POINTS, mid, 1)
    if slope <= 0:
        raise FitError(f"the mid-code gain does not rise with the control voltage ({slope:.3g} dB/V)")
    lo, hi = lookup(rows, CI_MID, CS_MID, 0.3), lookup(rows, CI_MID, CS_MID, 1.1)
    lo12, hi12 = lookup(rows, 16, 12, 0.3), lookup(rows, 16, 12, 1.1)
    start = {
        "gain_pivot_db": offset + 0.7 * slope,
        "vpivot": 0.7,
        "slope_db_v": slope,
        "bow_db_v2": 0.0,
        "cubic_db_v3": 0.0,
        "ceiling_db": max(lookup(rows, CI_MID, CS_MID, p) for p in CEILING_POINTS),
        "knee_per_db": 3.0,
        "intercept_step_db": (lookup(rows, 24, 8, 0.7) - lookup(rows, CI_MID, CS_MID, 0.7)) / 8,
        "slope_step": ((hi12 - lo12) / (hi - lo) - 1) / 4,
    }
    low = np.array([LAW_BOUNDS[name][0] for name in LAW_NAMES])
    high = np.array([LAW_BOUNDS[name][1] for name in LAW_NAMES])
    x0 = np.array([start[name] for name in LAW_NAMES])

    def residual(x):
        law = Law(**dict(zip(LAW_NAMES, x)))
        return law.gain_db(v, ci, cs) - gains

    x, r = _levenberg_marquardt(residual, x0, low, high)
    if not np.all(np.isfinite(r)):
        raise FitError("the law fit ended on non-finite errors")
    law = Law(**dict(zip(LAW_NAMES, (float(value) for value in x))))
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
    _, out_peak, _ = compression(x, np.tanh(x))
    return out_peak


# fundamental's output peak at 1 dB compression of vsat * tanh(v / vsat), in units of vsat
TANH_OUT_1DB = _tanh_compression()


def vsat_from_p1db(out_peak):
    out_peak = _finite(out_peak, "output amplitude at 1 dB compression")
    if out_peak <= 0:
        raise FitError(f"output amplitude at 1 dB compression {out_peak:g} V")
    return out_peak / TANH_OUT_1DB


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


def parameters(law, f1, f2, vsat, vocm, idd, tau_ctrl):
    """The model's parameters as the .model card takes them."""
    values = asdict(law)
    values.update({"f1": f1, "f2": f2, "vsat": vsat, "vocm": vocm, "idd": idd, "tau_ctrl": tau_ctrl})
    return values
