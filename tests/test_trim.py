import csv
import math
import random
from pathlib import Path

import pytest

from emevga import trim
from emevga.trim import LAW_POINTS, RANGE_FLOOR_DB, TableDie, TrimError, lin_range, target

CASES = Path(__file__).parent / "cases"

# the largest slope residue a kept code can leave at the end points: the slope lies between
# the floor's (floor / 0.8 dB/V) and one 2 % code above it
SLOPE_RESIDUE_DB = 0.4 * (RANGE_FLOOR_DB / 0.8 * 1.02 - 50.0)


class LawDie:
    """A die whose gain follows a straight law with known errors, an optional
    hard ceiling, curvature, and slope-code step. The default slope, 52 dB/V,
    takes slope code 7: 52 x 0.98 x 0.8 = 40.77 dB of range, over the floor."""

    def __init__(self, intercept_error=0.0, slope=52.0, ceiling=None, curvature=0.0, slope_step=0.02):
        self.intercept_error = intercept_error
        self.slope = slope
        self.ceiling = ceiling
        self.curvature = curvature
        self.slope_step = slope_step
        self.calls = 0

    def gain(self, ci, cs, vctrl):
        slope = self.slope * (1 + self.slope_step * (cs - 8))
        value = target(0.7) + self.intercept_error + 0.5 * (ci - 16) + slope * (vctrl - 0.7)
        value += self.curvature * (vctrl - 0.7) ** 2
        if self.ceiling is not None:
            value = min(value, self.ceiling)
        return value

    def gains(self, ci, cs, points):
        self.calls += 1
        return [self.gain(ci, cs, point) for point in points]


class FloorDie(LawDie):
    """A LawDie whose steering leaves a floor under the gain: the linear gain
    is the law's plus a fraction of the nominal law's at 0.3 V. The trim codes
    do not move the floor, so a lower intercept code narrows the range."""

    def __init__(self, floor=0.10, **law):
        super().__init__(**law)
        self.floor = floor * 10 ** (target(0.3) / 20)

    def gain(self, ci, cs, vctrl):
        return 20 * math.log10(10 ** (super().gain(ci, cs, vctrl) / 20) + self.floor)


def span(die, ci, cs):
    return die.gain(ci, cs, 1.1) - die.gain(ci, cs, 0.3)


def trimmed(die):
    tester = trim.Tester(die, log=lambda line: None)
    ci, cs = tester.run()
    law = tester.law(ci, cs)
    return ci, cs, max(abs(error) for _, _, error in law), law


@pytest.mark.parametrize("error, expected_ci", [(+3.0, 10), (-3.0, 22), (+7.5, 1), (-7.0, 30)])
def test_intercept_errors_both_directions(error, expected_ci):
    ci, cs, worst, _ = trimmed(LawDie(intercept_error=error))
    assert ci == expected_ci
    assert cs == 7
    assert worst < 0.5


# 56 dB/V at code 3 spans 40.32 dB, 51.5 dB/V at code 7 40.38 dB and 46 dB/V at code 13 40.48 dB, each under the
# 40.65 dB floor: the tester measures again and raises each by one code
@pytest.mark.parametrize("slope, expected_cs", [(46.0, 14), (56.0, 4), (51.5, 8), (50.0, 9)])
def test_slope_errors_both_directions(slope, expected_cs):
    ci, cs, worst, law = trimmed(LawDie(slope=slope))
    assert cs == expected_cs
    assert law[-1][1] - law[0][1] >= RANGE_FLOOR_DB
    assert worst <= SLOPE_RESIDUE_DB + 0.01


def test_slope_code_raised_after_measuring_again():
    # the DAC step is 1.9 % instead of 2 %: code 13 gives 40.296 dB, so 14 is needed
    die = LawDie(slope=46.0, slope_step=0.019)
    ci, cs, worst, law = trimmed(die)
    assert cs == 14
    assert law[-1][1] - law[0][1] >= RANGE_FLOOR_DB


def test_codes_at_both_clips_are_reachable():
    assert trimmed(LawDie(intercept_error=+8.0))[0] == 0
    assert trimmed(LawDie(intercept_error=-7.5))[0] == 31
    assert trimmed(LawDie(slope=61.0))[1] == 0  # code 0 spans 61 x 0.84 x 0.8 = 40.99 dB
    assert trimmed(LawDie(slope=45.0))[1] == 15  # code 15 spans 45 x 1.14 x 0.8 = 41.04 dB


@pytest.mark.parametrize("die", [
    LawDie(intercept_error=+9.0),
    LawDie(intercept_error=-9.0),
    LawDie(slope=40.0),
])
def test_codes_past_the_clips_fail(die):
    with pytest.raises(TrimError):
        trimmed(die)


def test_too_steep_a_slope_takes_code_zero():
    # 62 dB/V at code 0 is 52.1 dB/V: the range holds and the law error is what remains
    ci, cs, worst, law = trimmed(LawDie(slope=62.0))
    assert cs == 0
    assert law[-1][1] - law[0][1] >= RANGE_FLOOR_DB
    assert worst == pytest.approx(0.4 * (62.0 * 0.84 - 50.0), abs=0.01)


@pytest.mark.parametrize("die, codes", [
    (LawDie(intercept_error=+9.0), (0, 7)),
    (LawDie(intercept_error=-9.0), (31, 7)),
    (LawDie(slope=40.0), (None, 15)),
])
def test_report_mode_clips_and_logs(die, codes):
    lines = []
    tester = trim.Tester(die, log=lines.append, clip=True)
    ci, cs = tester.run()
    assert codes[0] in (None, ci)
    assert cs == codes[1]
    assert any(line.startswith("out of reach") for line in lines)


def test_report_flag_prints_a_clipped_die(tmp_path, capsys):
    path = tmp_path / "die.csv"
    write_table(path, LawDie(intercept_error=+9.0))
    assert trim.main(["--table", str(path)]) == 1
    assert trim.main(["--table", str(path), "--report"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(figures["code_int"]) == 0
    # 1 dB of intercept that code 0 cannot remove, plus the slope residue at code 7 at the end points
    assert float(figures["law_err_db"]) == pytest.approx(1.0 + 0.4 * (52.0 * 0.98 - 50.0), abs=0.05)


def test_saturated_top_does_not_mistrim():
    # ceiling 39 dB, +5 dB intercept, 51.5 dB/V: the first end-point slope reads low
    ci, cs, worst, _ = trimmed(LawDie(intercept_error=5.0, slope=51.5, ceiling=39.0))
    assert worst <= 1.0
    assert (ci, cs) in {(6, 7), (6, 8), (7, 7)}


def test_kept_pair_reaches_the_range():
    # the first round ends at 15/8 with the best law, but there the floor stands 0.5 dB
    # higher against the law and leaves 40.61 dB of range; the second round ends at 15/9
    die = FloorDie(floor=0.10, slope=51.94)
    assert span(die, 16, 8) >= RANGE_FLOOR_DB
    assert span(die, 15, 8) == pytest.approx(40.61, abs=0.01)
    assert span(die, 15, 8) < RANGE_FLOOR_DB
    ci, cs, worst, law = trimmed(die)
    assert (ci, cs) == (15, 9)
    assert law[-1][1] - law[0][1] >= RANGE_FLOOR_DB
    assert worst <= 1.0


def test_no_pair_reaching_the_range_falls_back():
    # 44 dB/V less the floor's 0.83 dB stays under the range floor at slope code 15
    die = FloorDie(floor=0.10, slope=44.0)
    with pytest.raises(TrimError):
        trimmed(die)
    lines = []
    ci, cs = trim.Tester(die, log=lines.append, clip=True).run()
    assert cs == 15
    assert span(die, ci, cs) < RANGE_FLOOR_DB
    assert any(line.startswith("out of reach") and "no pair" in line for line in lines)


def test_centring_uses_the_whole_law():
    ci, cs, worst, law = trimmed(LawDie(curvature=-3.0))
    errors = [error for _, _, error in law]
    assert abs(max(errors) + min(errors)) <= 0.5 + 1e-9


def test_gain_falling_with_control_fails():
    with pytest.raises(TrimError):
        trimmed(LawDie(slope=-50.0))


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "12"])
def test_non_finite_or_missing_gain_fails(bad):
    class BadDie(LawDie):
        def gains(self, ci, cs, points):
            values = super().gains(ci, cs, points)
            values[-1] = bad
            return values

    with pytest.raises(TrimError):
        trimmed(BadDie())


def test_short_gain_list_fails():
    class ShortDie(LawDie):
        def gains(self, ci, cs, points):
            return super().gains(ci, cs, points)[:-1]

    with pytest.raises(TrimError):
        trimmed(ShortDie())


def write_table(path, die):
    points = sorted(set(LAW_POINTS) | {0.3, 1.1})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ci", "cs", "vctrl", "gain_db"])
        for ci in range(32):
            for cs in range(16):
                for point in points:
                    writer.writerow([ci, cs, point, f"{die.gain(ci, cs, point):.4f}"])


def test_table_cli_prints_codes_and_law(tmp_path, capsys):
    path = tmp_path / "die.csv"
    write_table(path, LawDie(intercept_error=2.0, slope=53.0))
    assert trim.main(["--table", str(path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert int(figures["code_int"]) == 12
    assert float(figures["law_err_db"]) < 0.5
    assert float(figures["range_db"]) >= RANGE_FLOOR_DB


def test_table_cli_rejects_a_die_over_the_limit(tmp_path):
    path = tmp_path / "die.csv"
    write_table(path, LawDie(curvature=-14.0))
    assert trim.main(["--table", str(path)]) == 3
    assert trim.main(["--table", str(path), "--report"]) == 0


@pytest.mark.parametrize("name", ["garbled_gain.csv", "missing_rows.csv", "wrong_columns.csv", "empty.csv"])
def test_bad_tables_fail(name):
    assert trim.main(["--table", str(CASES / name)]) == 1


def test_missing_table_fails(tmp_path):
    assert trim.main(["--table", str(tmp_path / "absent.csv")]) == 1


def test_table_lookup_is_exact():
    die = TableDie(CASES / "missing_rows.csv")
    assert die.gains(16, 8, [0.3]) == [-5.0]
    with pytest.raises(TrimError):
        die.gains(16, 8, [1.1])


def test_lin_range_counts_the_widest_run():
    points = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    gains = [target(p) for p in points]
    gains[0] += 3.0
    assert lin_range(points, gains) == pytest.approx(50 * 0.4)
    gains[3] -= 2.0
    assert lin_range(points, gains) == pytest.approx(50 * 0.1)
    gains[3] += 2.0
    gains[5] -= 2.0
    assert lin_range(points, gains) == pytest.approx(50 * 0.3)
    assert lin_range(points, [g + 5 for g in gains]) == 0.0


class NoisyDie(LawDie):
    """A LawDie read by a tester whose every gain reading carries a seeded,
    uniform error within +-REPEATABILITY_DB; gain() stays noise-free."""

    def __init__(self, seed, **law):
        super().__init__(**law)
        self.random = random.Random(seed)

    def gains(self, ci, cs, points):
        self.calls += 1
        return [self.gain(ci, cs, point) + self.random.uniform(-trim.REPEATABILITY_DB, trim.REPEATABILITY_DB)
                for point in points]


def test_floor_arithmetic():
    # two readings a range, each within the tester's repeatability
    assert RANGE_FLOOR_DB == pytest.approx(40.0 + trim.COLD_ALLOWANCE_DB + 2 * trim.REPEATABILITY_DB)
    assert trim.REPEATABILITY_DB == 0.05


@pytest.mark.parametrize("seed", range(12))
@pytest.mark.parametrize("slope", [50.6, 51.3, 52.0, 53.1])
def test_noisy_tester_keeps_a_true_range_over_the_cold_allowance(seed, slope):
    die = NoisyDie(seed, slope=slope)
    tester = trim.Tester(die, log=lambda line: None)
    ci, cs = tester.run()
    assert span(die, ci, cs) >= 40.0 + trim.COLD_ALLOWANCE_DB


@pytest.mark.parametrize("seed", range(6))
def test_noisy_tester_rejects_a_die_whose_true_range_stays_short(seed):
    # at slope code 15 the true range is 0.11 dB under the floor: no reading can reach it
    slope = (RANGE_FLOOR_DB - 0.11) / 0.8 / (1 + 0.02 * 7)
    die = NoisyDie(seed, slope=slope)
    assert span(die, 16, 15) == pytest.approx(RANGE_FLOOR_DB - 0.11)
    with pytest.raises(TrimError):
        trim.Tester(die, log=lambda line: None).run()


LIN_GRID = [round(0.05 + 0.025 * k, 3) for k in range(53)]


@pytest.mark.parametrize("bend, shift", [(3.0, 0.0), (6.0, 0.3), (9.0, -0.4), (2.0, 1.5), (12.0, 0.0)])
def test_line_gains_read_the_whole_grid_s_range_with_half_the_points(bend, shift):
    # a bowed law: the error grows as the square from 0.7 V, so each end crosses the tolerance once
    def law(v):
        return target(v) + shift - bend * (v - 0.7) ** 2

    calls = []

    def gain(v):
        calls.append(v)
        return law(v)

    whole = lin_range(LIN_GRID, [law(v) for v in LIN_GRID])
    assert lin_range(LIN_GRID, trim.line_gains(LIN_GRID, gain)) == pytest.approx(whole)
    assert len(calls) <= 27 + 4


def test_line_gains_measure_between_points_that_disagree():
    # measured at 0.25, 0.3 and 0.35 V; 0.25 is outside and 0.3 inside, so 0.275 is measured too, while 0.325
    # lies between two inside points and takes their mean
    points = [0.25, 0.275, 0.3, 0.325, 0.35]
    values = {0.25: target(0.25) + 3, 0.275: target(0.275) + 1.5, 0.3: target(0.3) + 0.5,
              0.325: target(0.325), 0.35: target(0.35)}
    measured = []
    gains = trim.line_gains(points, lambda v: measured.append(v) or values[v])
    assert measured == [0.25, 0.3, 0.35, 0.275]
    assert lin_range(points, gains) == pytest.approx(lin_range(points, [values[v] for v in points]))


def test_line_gains_pass_a_failed_measurement_on():
    def broken(v):
        raise TrimError(f"no gain at {v} V")

    with pytest.raises(TrimError):
        trim.line_gains(LIN_GRID, broken)
