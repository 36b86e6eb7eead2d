"""Tests for the readers of the crossings run."""

import importlib.util
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"

spec = importlib.util.spec_from_file_location("crossings", TESTS.parent / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = crossings.load_rows()
OUTPUT = """netlists built
cmfb sf: per_volt=0.23723, kick_v=-0.42154, err_mv=6.9762, step_mv=94.661
row cmfb, missed on the schematic: 6.97616 mV (at most 5) at sf
"""


def test_rows_come_from_every_included_file():
    assert ROWS["cmfb"]["max"] == 5
    assert ROWS["step_peak"]["min"] == 3
    assert ROWS["clk_gap1"]["min"] == 2


def test_figures_of_the_result_line():
    figures = crossings.parse_figures(OUTPUT, "cmfb", "sf")
    assert figures == {"per_volt": 0.23723, "kick_v": -0.42154, "err_mv": 6.9762, "step_mv": 94.661}


def test_figures_of_a_range():
    text = "cmfb sf: per_volt=0.23723, kick_v=-0.44709..-0.44227, err_mv=9.46, step_mv=99.97\n"
    figures = crossings.parse_figures(text, "cmfb", "sf")
    assert figures["kick_v"] == (-0.44709, -0.44227)
    assert figures["err_mv"] == 9.46
    assert crossings._figure(figures["kick_v"]) == "-0.4471..-0.4423"


@pytest.mark.parametrize("item", ["kick_v=-0.44709..", "kick_v=..-0.4", "kick_v=1.2.3", "kick_v=-0.4..-0.3..-0.2",
                                  "kick_v=1e", "kick_v=-"])
def test_figures_refuse_a_garbled_number(item):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(f"cmfb sf: {item}, err_mv=9.46\n", "cmfb", "sf")


def test_figures_after_the_conditions():
    text = ("convert slow din=0.3: decoded_fs=0.28516, err_fs=0.014844, cm_mv=32.259\n"
            "convert slowish din=0.3: err_fs=0.5\n")
    assert crossings.parse_figures(text, "convert", "slow") == {"decoded_fs": 0.28516, "err_fs": 0.014844,
                                                                "cm_mv": 32.259}
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text + "convert slow din=-0.3: err_fs=0.01\n", "convert", "slow")


def test_figures_of_a_shortened_line():
    text = "quant sf: clk0=1.005e-07, cross8d=3.2274e-06 and 75 more\n"
    assert crossings.parse_figures(text, "quant", "sf") == {"clk0": 1.005e-07, "cross8d": 3.2274e-06}


@pytest.mark.parametrize("text", ["", OUTPUT + OUTPUT, OUTPUT.replace("step_mv=94.661", "step_mv=lots"),
                                  OUTPUT.replace("cmfb sf:", "cmfb fs:")])
def test_figures_refuse_a_missing_or_garbled_line(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text, "cmfb", "sf")


def test_rows_read_an_about_text_with_escaped_bars():
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
             "| Largest \\|output common mode - 0.6 V\\| of either integrator through the conversion | at most 60 "
             "| 23.857 | mV | slow din=0.3 | 23.857 | 23.857 | met on the schematic |\n")
    values = "row,where,value,unit,netlist\ncm,slow din=0.3,23.857,mV,schematic\n"
    assert crossings.parse_rows(values, table, ROWS) == [("cm", 23.857, "mV", "met on the schematic")]
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows(values, table.replace("\\|output", "|output"), ROWS)


def test_rows_take_their_status_by_row_not_by_place():
    table = (CASES / "crossings_table.md").read_text()
    values = (CASES / "crossings_values.csv").read_text()
    assert crossings.parse_rows(values, table, ROWS) == [
        ("clk_gap1", 1.5, "ns", "missed on the schematic"),
        ("clk_delay2", 2.03, "ns", "met on the schematic")]

    # the other order in values.csv
    header, first, second = values.strip().splitlines()
    assert [row for row, *_ in crossings.parse_rows("\n".join([header, second, first]), table, ROWS)] == \
        ["clk_delay2", "clk_gap1"]


def test_rows_refuse_what_they_cannot_match():
    table = (CASES / "crossings_table.md").read_text()
    values = (CASES / "crossings_values.csv").read_text()
    with pytest.raises(crossings.CrossingError, match="missing from the table"):
        crossings.parse_rows(values, "\n".join(table.splitlines()[:3]), ROWS)
    with pytest.raises(crossings.CrossingError, match="no configuration holds"):
        crossings.parse_rows(values.replace("clk_gap1", "clk_gap9"), table, ROWS)
    with pytest.raises(crossings.CrossingError, match="cells"):
        crossings.parse_rows(values, table + "| broken | row |\n", ROWS)
    with pytest.raises(crossings.CrossingError, match="columns"):
        crossings.parse_rows("", table, ROWS)
