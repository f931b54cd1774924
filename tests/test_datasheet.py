from pathlib import Path

import pytest

from regenslicer import datasheet
from regenslicer.records import RecordError

CASES = Path(__file__).parent / "cases"


def test_pattern_widths_pair_each_notch_with_its_pulse():
    pairs = datasheet.pattern_widths(CASES / "pattern_clean.dat", 1.8)
    assert [notch for notch, _ in pairs] == pytest.approx([3, 10, 2, 6, 10], abs=0.01)
    assert [pulse for _, pulse in pairs] == pytest.approx([2.9, 9.9, 1.9, 5.9, 9.9], abs=0.01)


def test_pattern_widths_leave_out_a_missed_notch():
    pairs = datasheet.pattern_widths(CASES / "pattern_missed.dat", 1.8)
    assert [notch for notch, _ in pairs] == pytest.approx([3, 10, 6, 10], abs=0.01)


def test_corner_cells_give_least_and_greatest_in_either_order():
    row = {"name": "trip_fall"}
    for order in ([80.5, 78.6], [78.6, 80.5]):
        table = [{"row": "trip_fall", "where": f"tt vavg={0.1 * index}", "value": str(value)}
                 for index, value in enumerate(order)]
        table.append({"row": "trip_fall", "where": "ss_cold vavg=0.1", "value": "75.4"})
        assert datasheet.by_corner(row, table) == ["78.6 to 80.5", "75.4", "", "", ""]


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match="no such table of values"):
        datasheet.values(tmp_path)
    assert datasheet.main([str(tmp_path), "--name", "test", "--root", str(tmp_path)]) == 1
