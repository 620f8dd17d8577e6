import math
from pathlib import Path
import shutil

import pytest

from emevga import datasheet, records
from emevga.datasheet import DatasheetError
from emevga.records import RecordError

CASES = Path(__file__).parent / "cases"


def line(points, offset=0.0, bump=None):
    law = [(round(0.2 + 0.01 * k, 2), -5.0 + 50.0 * (0.2 + 0.01 * k - 0.3) + offset) for k in range(101)]
    if bump:
        law = [(v, g + (bump[1] if abs(v - bump[0]) < 1e-9 else 0.0)) for v, g in law]
    return law


def test_law_error_of_an_offset_line():
    error, _ = records.law_error(line(101, offset=0.3))
    assert error == pytest.approx(0.3)


@pytest.mark.parametrize("first, second, worst", [((0.4, 0.5), (1.0, -0.8), (0.8, 1.0)),
                                                   ((0.4, -0.8), (1.0, 0.5), (0.8, 0.4))])
def test_law_error_picks_the_worst_in_either_order(first, second, worst):
    law = line(101)
    law = [(v, g + (first[1] if abs(v - first[0]) < 1e-9 else 0) + (second[1] if abs(v - second[0]) < 1e-9 else 0))
           for v, g in law]
    error, at = records.law_error(law)
    assert (error, at) == (pytest.approx(worst[0]), worst[1])


def test_law_error_ignores_points_outside_the_target_span():
    error, _ = records.law_error(line(101, bump=(1.2, 5.0)))
    assert error == pytest.approx(0.0, abs=1e-9)


def test_law_error_needs_every_point():
    with pytest.raises(RecordError, match="points"):
        records.law_error(line(101)[:50])


def test_figure_takes_the_named_line():
    assert records.figure(CASES / "run/command.log", "code_int") == 21
    assert records.figure(CASES / "run/command.log", "gains_measured") == 31
    with pytest.raises(RecordError, match="no 'code_ints"):
        records.figure(CASES / "run/command.log", "code_ints")
    with pytest.raises(RecordError, match="cannot read"):
        records.figure(CASES / "run/missing.log", "code_int")


def test_datasheet_figure_refuses_a_garbled_value():
    with pytest.raises(RecordError, match="not finite"):
        datasheet.figure_of(CASES / "run/command.log", "law_err_db")


def test_results_table_margins(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "run/table.md", tmp_path / "spec/table.md")
    rows = {r.split("|")[1].strip(): r.split("|") for r in datasheet.results_table(tmp_path).splitlines()
            if r.startswith("| ") and not r.startswith("| row")}
    assert rows["gain_range"][6].strip() == "+0.131"
    assert rows["law_after_trim"][6].strip() == "+0.286"
    # both bounds: the nearer one gives the margin, whichever it is
    assert rows["function_corners"][6].strip() == "+0.01"
    assert rows["trim_reach_slope"][6].strip() == "+0.4"
    assert rows["model_agree"][6].strip() == ""
    assert "model against transistors" in rows["model_agree"][8]


def test_results_table_refuses_a_garbled_line(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "run/table_garbled.md", tmp_path / "spec/table.md")
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.results_table(tmp_path)


def test_results_table_needs_the_run(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.results_table(tmp_path)
