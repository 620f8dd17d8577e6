"""Production trim of emevga: the tester's procedure.

At 27 C and 1.8 V it measures the gain at the control end points, sets the
slope code, measures again (raising the slope code while the range is under
the range floor, RANGE_FLOOR_DB), sets the intercept code so that the largest and smallest errors of
the law over 0.3..1.1 V are centred, and repeats both solutions at the new
codes until they hold. Of the pairs of codes it ends a round on, it keeps the
one of least law error among those whose range reaches the floor. It then
prints the codes and the residual law.

    python3 -m emevga.trim --table FILE      gains from a table (ci, cs, vctrl, gain_db)

The macro in ngspice is trimmed by the same procedure through
`python3 -m emevga.spicedie`.

Exit status: 0 with the figures printed; 1 when a measurement is missing or
not finite, or (without --report) when a target is out of the codes' reach or
no pair reaches the range; 3 when the trimmed law misses the limit (without
--report). With --report, as the sign-off bench runs it, codes out of reach
are clipped and logged and the rows judge the figures."""

import argparse
import csv
import math
import sys

VCTRL_LOW = 0.3
VCTRL_HIGH = 1.1
VCTRL_OVER = 1.2
LAW_POINTS = [round(0.3 + 0.1 * k, 1) for k in range(9)]
INTERCEPT_DB = -5.0
SLOPE_DBV = 50.0
PIVOT = 0.7

CI_MID, CI_MAX, CI_STEP_DB = 16, 31, 0.5
CS_MID, CS_MAX, CS_STEP = 8, 15, 0.02
# The range floor (design review, R19): a die kept at the floor must still read 40 dB with its codes held at
# -20 C and 1.7 V, through a tester whose gain readings repeat within +-0.05 dB a point.
RANGE_LIMIT_DB = 40.0
# the cold-end allowance: the largest fall of a kept range from 27 C and 1.8 V to -20 C and 1.7 V over twenty
# mismatch dies at tt (the held_codes_range row's dies, trimmed with a 40.45 dB floor: 0.04 to 0.51 dB, the fall
# growing with the slope code, 0.04 to 0.13 dB at code 6, 0.22 to 0.34 at 7, 0.44 to 0.51 at 8, 0.38 at 9),
# rounded up to 0.55 dB for the dies that a higher floor moves up a code
COLD_ALLOWANCE_DB = 0.55
REPEATABILITY_DB = 0.05
# a range is two readings: RANGE_FLOOR_DB = 40 + COLD_ALLOWANCE_DB + 2 x 0.05
RANGE_FLOOR_DB = round(RANGE_LIMIT_DB + COLD_ALLOWANCE_DB + 2 * REPEATABILITY_DB, 3)
LAW_LIMIT_DB = 1.0
MAX_ROUNDS = 6

TRIM_TEMP = 27.0
TRIM_VDD = 1.8


class TrimError(RuntimeError):
    pass


def target(vctrl):
    return INTERCEPT_DB + SLOPE_DBV * (vctrl - VCTRL_LOW)


def checked(value, what):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{what}: missing or non-finite measurement ({value!r})")
    return float(value)


class Tester:
    """Runs the procedure against a die: `die.gains(ci, cs, points)` returns
    the gain in dB at each control voltage."""

    def __init__(self, die, log=print, clip=False):
        self.die = die
        self.log = log
        self.clip = clip
        self.measured = {}

    def out_of_reach(self, reason, code):
        """A code outside its range: an error for the tester, or, with clip set,
        the clipped code and a line in the log."""
        if not self.clip:
            raise TrimError(reason)
        self.log(f"out of reach, code clipped to {code}: {reason}")
        return code

    def gains(self, ci, cs, points):
        values = self.die.gains(ci, cs, list(points))
        if values is None or len(values) != len(points):
            raise TrimError(f"codes {ci}/{cs}: expected {len(points)} gains, got {values!r}")
        result = [checked(value, f"gain at {point} V, codes {ci}/{cs}") for point, value in zip(points, values)]
        for point, value in zip(points, result):
            self.measured[(ci, cs, point)] = value
        return result

    def slope_code(self, ci, cs):
        """Step 2: the slope code from the end points measured at (ci, cs),
        then raised while the measured range is under the floor."""
        low, high = self.gains(ci, cs, [VCTRL_LOW, VCTRL_HIGH])
        slope = (high - low) / (VCTRL_HIGH - VCTRL_LOW)
        if slope <= 0:
            raise TrimError(f"codes {ci}/{cs}: gain does not rise with control (slope {slope:.2f} dB/V)")
        slope_mid = slope / (1 + CS_STEP * (cs - CS_MID))
        ideal = CS_MID + math.ceil((SLOPE_DBV / slope_mid - 1) / CS_STEP - 1e-9)
        # a slope too steep for code 0 still clears the range floor; the law error judges it
        code = min(max(ideal, 0), CS_MAX)
        low, high = self.gains(ci, code, [VCTRL_LOW, VCTRL_HIGH])
        while high - low < RANGE_FLOOR_DB and code < CS_MAX:
            code += 1
            low, high = self.gains(ci, code, [VCTRL_LOW, VCTRL_HIGH])
        if high - low < RANGE_FLOOR_DB:
            self.out_of_reach(f"slope code at {CS_MAX} and the range is {high - low:.2f} dB, under {RANGE_FLOOR_DB} dB",
                              CS_MAX)
        self.log(f"slope: {slope_mid:.3f} dB/V at mid code, code {code}, range {high - low:.3f} dB")
        return code

    def intercept_code(self, ci, cs):
        """Step 3: the intercept code that centres the largest and smallest
        errors of the law over 0.3..1.1 V."""
        gains = self.gains(ci, cs, LAW_POINTS)
        errors = [gain - target(point) for point, gain in zip(LAW_POINTS, gains)]
        centre = (max(errors) + min(errors)) / 2
        ideal = ci + round(-centre / CI_STEP_DB)
        if not 0 <= ideal <= CI_MAX:
            return self.out_of_reach(
                f"intercept error {centre:+.2f} dB at code {ci} needs code {ideal}, outside 0..{CI_MAX}",
                min(max(ideal, 0), CI_MAX))
        return ideal

    def law(self, ci, cs):
        gains = self.gains(ci, cs, LAW_POINTS)
        return [(point, gain, gain - target(point)) for point, gain in zip(LAW_POINTS, gains)]

    def run(self):
        ci, cs = CI_MID, CS_MID
        visited = {}
        for round_ in range(MAX_ROUNDS):
            cs = self.slope_code(ci, cs)
            ci = self.intercept_code(ci, cs)
            law = self.law(ci, cs)
            worst = max(abs(error) for _, _, error in law)
            span = law[-1][1] - law[0][1]
            self.log(f"round {round_ + 1}: codes {ci}/{cs}, law error {worst:.3f} dB, range {span:.3f} dB")
            if (ci, cs) in visited:
                break
            visited[(ci, cs)] = (worst, span)
        else:
            self.log(f"codes still moving after {MAX_ROUNDS} rounds")
        # a repeated pair ends the search; of the pairs seen that reach the range, the best law wins.
        # The range is read at each pair: a floor of the steering that does not follow the codes makes
        # the range move with the intercept code.
        ranked = sorted(visited.items(), key=lambda item: (item[1][0], item[0]))
        wide = [pair for pair, (_, span) in ranked if span >= RANGE_FLOOR_DB]
        if wide:
            return wide[0]
        pair, (worst, _) = ranked[0]
        widest = max(span for _, span in visited.values())
        return self.out_of_reach(f"no pair of codes seen reaches a range of {RANGE_FLOOR_DB} dB "
                                 f"(widest {widest:.2f} dB); keeping {pair[0]}/{pair[1]}, law error {worst:.3f} dB",
                                 pair)


def lin_range(points, gains, tolerance=1.0):
    """Widest span of the target line (dB) over a run of consecutive control
    points whose gain stays within the tolerance of it."""
    best, start = 0.0, None
    for index, (point, gain) in enumerate(zip(points, gains)):
        inside = abs(gain - target(point)) <= tolerance
        if inside and start is None:
            start = index
        if inside:
            best = max(best, SLOPE_DBV * (point - points[start]))
        else:
            start = None
    return best


def line_gains(points, gain, tolerance=1.0):
    """Gains over `points` (a fine grid) for lin_range, measured at every other point and at the points between
    two measured ones that disagree on whether they lie within the tolerance of the target; a point between two
    that agree takes their mean. On a law that crosses the tolerance at most once between two measured points,
    lin_range reads the same as on the whole grid, for about half the measurements."""
    gains = [None] * len(points)
    for index in range(0, len(points), 2):
        gains[index] = gain(points[index])
    if len(points) % 2 == 0:
        gains[-1] = gain(points[-1])

    def inside(index):
        return abs(gains[index] - target(points[index])) <= tolerance

    for index in range(1, len(points) - 1, 2):
        if inside(index - 1) != inside(index + 1):
            gains[index] = gain(points[index])
        else:
            gains[index] = (gains[index - 1] + gains[index + 1]) / 2
    return gains


class TableDie:
    """Gains read from a CSV table with columns ci, cs, vctrl, gain_db."""

    def __init__(self, path):
        self.table = {}
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"ci", "cs", "vctrl", "gain_db"} <= set(reader.fieldnames):
                    raise TrimError(f"{path}: needs columns ci, cs, vctrl, gain_db")
                for number, row in enumerate(reader, start=2):
                    try:
                        key = (int(row["ci"]), int(row["cs"]), round(float(row["vctrl"]), 3))
                        value = float(row["gain_db"])
                    except (TypeError, ValueError) as error:
                        raise TrimError(f"{path}:{number}: unparsed row ({error})") from error
                    self.table[key] = value
        except OSError as error:
            raise TrimError(f"cannot read {path}: {error}") from error
        if not self.table:
            raise TrimError(f"{path}: no rows")

    def gains(self, ci, cs, points):
        values = []
        for point in points:
            key = (ci, cs, round(point, 3))
            if key not in self.table:
                raise TrimError(f"no measurement at codes {ci}/{cs}, {point} V")
            values.append(self.table[key])
        return values


def report(tester, ci, cs, extra, limit, log=print):
    law = tester.law(ci, cs)
    for point, gain, error in law:
        log(f"law at {point:.1f} V: gain {gain:+.3f} dB, target {target(point):+.1f} dB, error {error:+.3f} dB")
    worst = max(abs(error) for _, _, error in law)
    gains = dict((point, gain) for point, gain, _ in law)
    print(f"code_int = {ci}")
    print(f"code_slope = {cs}")
    # test time: the distinct gains the tester measured at the trim's conditions
    print(f"gains_measured = {len(tester.measured)}")
    print(f"law_err_db = {worst:.4f}")
    print(f"range_db = {gains[VCTRL_HIGH] - gains[VCTRL_LOW]:.4f}")
    for name, value in extra.items():
        print(f"{name} = {value:.4f}")
    return worst <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="emevga production trim of a die from a table of gains")
    parser.add_argument("--table", required=True, help="CSV of ci, cs, vctrl, gain_db")
    parser.add_argument("--report", action="store_true",
                        help="clip codes that are out of reach, print the figures and leave the limits to the sign-off")
    parser.add_argument("--limit", type=float, default=LAW_LIMIT_DB, help="largest law error of a good die (dB)")
    args = parser.parse_args(argv)
    try:
        tester = Tester(TableDie(args.table), clip=args.report)
        ci, cs = tester.run()
        passed = report(tester, ci, cs, {}, args.limit)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return verdict(passed, args.limit, args.report)


def verdict(passed, limit, report_mode):
    if not passed and not report_mode:
        print(f"trim: law error over {limit} dB; die rejected", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
