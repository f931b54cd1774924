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


def short_table(skip=None):
    table = []
    for corner in datasheet.CORNERS:
        for amp, depth in datasheet.SHORT_CASES:
            if (corner, amp, depth) != skip:
                table.append({"row": "short_notch_width", "where": f"{corner} amp={amp} depth={depth} width=2",
                              "value": f"{1 + amp + depth:.2f}"})
    table.append({"row": "pulse_width", "where": "tt amp=0.5 depth=0.3", "value": "2.9"})
    return table


def test_short_notch_cells_pair_transistors_with_the_model():
    runs = {("tt", 0.5, 0.3): (None, {"model_short_width_us": 1.75})}
    rows = datasheet.short_notch_table(short_table(), runs)
    assert rows[0][:3] == ["tt", "1.8 / 1.75", "2.5 / not run"]
    assert rows[0][3] == "1.9 / not run"
    assert len(rows) == 5 and all(len(row) == 7 for row in rows)


def test_short_notch_table_refuses_a_missing_figure():
    with pytest.raises(RecordError, match="ss_cold amp=0.6 depth=1.0"):
        datasheet.short_notch_table(short_table(skip=("ss_cold", 0.6, 1.0)), {})


def test_places_of_figures_read_as_numbers():
    assert datasheet.conditions("ss_cold amp=0.5 depth=1.0 width=2") == ("ss_cold", {"amp": 0.5, "depth": 1.0, "width": 2.0})
    assert datasheet.conditions("tt") == ("tt", {})
    with pytest.raises(RecordError, match="unreadable"):
        datasheet.conditions("tt amp=x")


def test_limits_read_as_words():
    assert datasheet.limit({"min": 1, "max": 1}) == "exactly 1"
    assert datasheet.limit({"min": 1.0, "max": 3.0}) == "1 to 3"
    assert datasheet.limit({"max": 0.3}) == "at most 0.3"
    assert datasheet.limit({"min": 60}) == "at least 60"



def project(tmp_path, top_drawn):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "notch.sp").write_text("notch\nxdut rf dout test tin tavg vdd 0 regenslicer\n")
    (tmp_path / "benches" / "envelope.sp").write_text("envelope\nxenv rf env nbias vdd 0 envelope_detector\n")
    layout = 'layout = "build/layout/regenslicer.mag"\n' if top_drawn else ""
    (tmp_path / "signoff" / "regenslicer.toml").write_text(
        f'[[cell]]\nname = "regenslicer"\n{layout}\n'
        '[[cell]]\nname = "comparator"\nlayout = "build/layout/comparator.mag"\n\n'
        '[[bench]]\nname = "notch"\ndeck = "benches/notch.sp"\n\n'
        '[[bench]]\nname = "envelope"\ndeck = "benches/envelope.sp"\n')
    return tmp_path


def test_rows_on_the_drawn_top_name_the_whole_macro(tmp_path):
    root = project(tmp_path, top_drawn=True)
    whole = datasheet.whole_macro_benches(root)
    assert whole == {"notch"}
    netlist = datasheet.extracted(root)
    assert datasheet.source({"name": "pulse_width", "figure": "notch.width_us"}, netlist, whole) == "whole macro extracted"
    assert datasheet.source({"name": "envelope_floor", "figure": "envelope.env_mv"}, netlist, whole) == "blocks extracted alone"
    assert datasheet.source({"name": "model_agreement", "figure": "model.pw_error_us"}, netlist, whole) == \
        "model against whole macro extracted"


def test_rows_without_a_drawn_top_name_the_drawn_blocks(tmp_path):
    root = project(tmp_path, top_drawn=False)
    assert datasheet.whole_macro_benches(root) == set()
    assert datasheet.source({"name": "pulse_width", "figure": "notch.width_us"}, "comparator extracted") == \
        "comparator extracted"


def test_modulation_table_pairs_the_model_with_each_corner():
    table = [{"row": name, "where": f"{corner} amp={amp}", "value": value}
             for corner in datasheet.CORNERS for amp in ("0.5", "0.7")
             for name, value in (("mod_index", "15.2"), ("rf_index", "0.2"))]
    rows = datasheet.modulation_table(table)
    assert [row[0] for row in rows] == datasheet.CORNERS
    low = next(row for row in rows if row[0] == "ff_hot")
    high = next(row for row in rows if row[0] == "ss_cold")
    assert float(low[3]) < float(high[3])
    assert low[4] == "15.2 / 15.2"


def test_modulation_table_refuses_a_missing_coil_level():
    table = [{"row": "mod_index", "where": "tt amp=0.5", "value": "15.2"}]
    with pytest.raises(RecordError, match="mod_index at tt"):
        datasheet.modulation_table(table)


def test_uplink_table_refuses_a_missing_run(tmp_path):
    with pytest.raises(RecordError, match="no uplink run"):
        datasheet.uplink_table(tmp_path)


def test_load_modulator_rows_name_their_netlists():
    assert datasheet.source({"name": "uplink", "figure": "uplink.bit_errors"}, "x", {"uplink"}).startswith(
        "receiver extracted")
    assert datasheet.source({"name": "logic_bench", "figure": "logic.failures"}, "x", set()) == "RTL in Icarus"
