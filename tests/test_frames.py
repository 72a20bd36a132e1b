"""Tables as DataFrames (frames.py): the CSV is the one Python's csv module writes for the
same rows (floats to six significant digits, None empty, ints as they are), and the Markdown
a pipe table of the cells as they stand; the held-out tables the reports show."""
import csv
import math

import pytest

from zavsat import frames
from zavsat.calculator import heldout

pytestmark = pytest.mark.unit

ROWS = [
    ["sg13_lv_nmos", 0.15, 0.13, -40.0, 0, 0.123456789, None, math.nan, 12, "a, quoted"],
    ["sg13_lv_pmos", 10.0, 10.0, 150.0, 1, -1.5e-12, 3.0, math.inf, 7, 'say "x"'],
]
COLUMNS = ["device", "w_um", "l_um", "temperature_c", "extrapolated", "vt_v", "maybe", "odd", "n", "text"]


def _by_csv_module(path, rows, columns):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(columns)
        for row in rows:
            w.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])
    return path.read_bytes()


@pytest.mark.parametrize("rows", [ROWS, ROWS[:1], []])
def test_csv_is_the_csv_modules(tmp_path, rows):
    got = frames.write_csv(tmp_path / "sub" / "t.csv", frames.table(rows, COLUMNS)).read_bytes()
    assert got == _by_csv_module(tmp_path / "want.csv", rows, COLUMNS)


def test_csv_keeps_a_mixed_column_as_given(tmp_path):
    rows = [{"temperature_c": "all", "extrapolated": "", "worst_rel": 0.0123456789},
            {"temperature_c": "150", "extrapolated": 1, "worst_rel": -2.0}]
    text = frames.write_csv(tmp_path / "t.csv", frames.table(rows)).read_text()
    assert text.splitlines() == ["temperature_c,extrapolated,worst_rel", "all,,0.0123457", "150,1,-2"]


def test_markdown_is_a_pipe_table():
    f = frames.table([["a", 1, "+1.00 %"], ["b", 22, "-3.25 %"]], ["arc", "points", "worst"])
    assert frames.markdown(f) == ["| arc | points | worst |", "|---|---|---|", "| a | 1 | +1.00 % |",
                                  "| b | 22 | -3.25 % |"]
    assert frames.markdown(frames.table([], ["arc", "points"])) == ["| arc | points |", "|---|---|"]


def _row(cls, t, worst, rms):
    return {"arc_class": cls, "kind": "cell_rise", "temperature_c": t, "extrapolated": "", "arcs": 2, "points": 9,
            "worst_rel": worst, "rms_rel": rms, "worst_at": "arc A 0.9 V -40 C #1"}


def test_class_table_shows_every_temperature_rows_only():
    rows = [_row("flop CK->Q", "all", -0.0321, 0.0105), _row("flop CK->Q", "-40", 0.5, 0.5),
            _row("latch D->Q", "all", 0.001, 0.0004)]
    assert frames.markdown(heldout.class_table(rows)) == [
        "| arc class | kind | arcs | points | worst | RMS | worst at |", "|---|---|---|---|---|---|---|",
        "| flop CK->Q | cell_rise | 2 | 9 | -3.21 % | 1.05 % | arc A 0.9 V -40 C #1 |",
        "| latch D->Q | cell_rise | 2 | 9 | +0.10 % | 0.04 % | arc A 0.9 V -40 C #1 |"]
    assert frames.markdown(heldout.class_table([rows[1]]))[2:] == []


def test_arc_table_names_each_arc():
    rows = [{"class": "cell_fall", "temperature_c": "all", "points": 4, "worst_rel": 0.02, "rms_rel": 0.01,
             "worst_at": "1.2 V 25 C #0"}, {"class": "cell_fall", "temperature_c": "25", "points": 2,
                                            "worst_rel": 0.5, "rms_rel": 0.5, "worst_at": "x"}]
    assert frames.markdown(heldout.arc_table([("A", rows), ("B", rows[1:])]))[2:] == [
        "| A | cell_fall | 4 | +2.00 % | 1.00 % | 1.2 V 25 C #0 |"]


def test_an_empty_summary_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no summary rows"):
        heldout.write_csv(tmp_path / "h.csv", [])
