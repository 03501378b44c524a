"""Datasheet tables from signoff's values"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import characteristics  # noqa: E402

CASES = Path("tests/cases/datasheet")


def rows():
    return {row["name"]: row for row in characteristics.read_rows(CASES / "config.toml")}


def test_rows_keep_the_included_limits_first():
    assert list(rows()) == ["held_error", "pm_hold", "t_reset", "offset", "agreement"]


@pytest.mark.parametrize("numbers", [[0.2, 0.5], [0.5, 0.2]])
def test_worst_of_a_maximum_is_the_largest(numbers):
    assert characteristics.worst(rows()["held_error"], numbers) == 0.5


@pytest.mark.parametrize("numbers", [[70, 65], [65, 70]])
def test_worst_of_a_minimum_is_the_smallest(numbers):
    assert characteristics.worst(rows()["pm_hold"], numbers) == 65


@pytest.mark.parametrize("numbers", [[100, 145, 90], [90, 145, 100]])
def test_worst_of_a_window_is_the_farthest_from_its_middle(numbers):
    assert characteristics.worst(rows()["t_reset"], numbers) == 145


def test_table_gives_each_corner_its_worst_and_names_the_model():
    lines = characteristics.table(list(rows().values()), characteristics.read_values(CASES / "values.csv"))
    held = next(line for line in lines if line.startswith("| held_error "))
    assert "| 0.5 | " in held and "| 0.1 | " in held
    agreement = next(line for line in lines if line.startswith("| agreement "))
    assert agreement.endswith("| model |")


@pytest.mark.parametrize("numbers", [[3.96, 4.35], [4.35, 3.96]])
def test_sampled_row_gives_its_statistic_bounds(numbers):
    assert characteristics.cell_text(rows()["offset"], numbers) == "3.96 to 4.35 (mean ± 3 sigma, 3 samples)"


def test_sampled_row_is_read_from_its_corner():
    values = characteristics.read_values(CASES / "values.csv")
    assert sorted(values["offset"]["tt"]) == [3.96, 4.35]


def test_garbled_value_fails():
    with pytest.raises(characteristics.ValuesError):
        characteristics.read_values(CASES / "garbled.csv")


def test_missing_values_fail():
    with pytest.raises(OSError):
        characteristics.read_values(CASES / "absent.csv")


def test_row_with_no_values_fails():
    print("datasheet: a row that its run left without values")
    values = characteristics.read_values(CASES / "row_missing.csv")
    with pytest.raises(characteristics.ValuesError, match="t_reset has no values"):
        characteristics.table(list(rows().values()), values)


def test_datasheet_without_markers_fails():
    with pytest.raises(characteristics.ValuesError):
        characteristics.replace_section("no markers here", "table")


def test_section_is_replaced_between_markers():
    text = f"head\n{characteristics.BEGIN}\nold\n{characteristics.END}\ntail\n"
    assert characteristics.replace_section(text, "new") == \
        f"head\n{characteristics.BEGIN}\nnew\n{characteristics.END}\ntail\n"
