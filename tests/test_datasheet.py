import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
from datasheet import MeasureError  # noqa: E402


def test_worst_of_a_lower_bound_in_both_orders():
    entries = [("typical", 20.7, "schematic"), ("slow_hot", 18.9, "schematic")]
    assert datasheet.worst(entries, low=16.6)[0] == "slow_hot"
    assert datasheet.worst(entries[::-1], low=16.6)[0] == "slow_hot"


def test_worst_of_an_upper_bound_in_both_orders():
    entries = [("fast_cold", 1.19, "schematic"), ("typical", 1.02, "schematic")]
    assert datasheet.worst(entries, high=1.5)[0] == "fast_cold"
    assert datasheet.worst(entries[::-1], high=1.5)[0] == "fast_cold"


def test_worst_of_a_window_takes_the_nearer_bound():
    entries = [("a", -9.0, "schematic"), ("b", 12.0, "schematic"), ("c", 1.0, "schematic")]
    assert datasheet.worst(entries, low=-15, high=15)[0] == "b"
    assert datasheet.worst(entries[::-1], low=-15, high=15)[0] == "b"


def test_worst_needs_values_and_a_bound():
    with pytest.raises(MeasureError):
        datasheet.worst([], low=1)
    with pytest.raises(MeasureError):
        datasheet.worst([("a", 1.0, "schematic")])


def test_values_of_signoff_records(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,typical,20.7,dB,schematic\ngain,slow_hot,18.9,dB,schematic\n")
    assert datasheet.values(path) == {"gain": [("typical", 20.7, "schematic"), ("slow_hot", 18.9, "schematic")]}


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\ngain,typical,high,dB,schematic\n",
                                  "row,where,value\n", "name,corner\ngain,typical\n"])
def test_values_refuse_garbled_records(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        datasheet.values(path)


def test_values_of_a_missing_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.values(tmp_path / "absent.csv")


def test_printed_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("nf_db = 4.23\np1db_dbm = -1.5\n")
    assert datasheet.printed(path, ["p1db_dbm", "nf_db"]) == {"p1db_dbm": -1.5, "nf_db": 4.23}
    with pytest.raises(MeasureError):
        datasheet.printed(path, ["settling_ns"])
    path.write_text("nf_db = 4.23\nnf_db = 4.5\n")
    with pytest.raises(MeasureError):
        datasheet.printed(path, ["nf_db"])
    path.write_text("nf_db = four\n")
    with pytest.raises(MeasureError):
        datasheet.printed(path, ["nf_db"])
    with pytest.raises(MeasureError):
        datasheet.printed(tmp_path / "absent.log", ["nf_db"])


def test_template_and_sections_must_match():
    assert datasheet.fill("a @ONE@ b", {"ONE": "1"}) == "a 1 b"
    with pytest.raises(MeasureError):
        datasheet.fill("a @ONE@ @TWO@", {"ONE": "1"})
    with pytest.raises(MeasureError):
        datasheet.fill("a @ONE@", {"ONE": "1", "TWO": "2"})


def test_committed_template_asks_for_what_the_generator_makes():
    markers = set(__import__("re").findall(r"@([A-Z_]+)@", datasheet.TEMPLATE.read_text()))
    assert markers == {"RUN", "SUMMARY", "ROWS", "CELL_ROWS", "CROSSED_ROWS", "RECEIVER", "AGREEMENT", "REFLECTION", "BAND",
                       "SETTLING", "HEADROOM", "RC", "RC_RUN", "POWERDOWN", "REFERENCE_ROWS", "OVERDRIVE"}


def test_rows_of_the_main_configuration_include_the_locked_ones():
    names = [row["name"] for row in datasheet.rows(datasheet.CONFIGS["vga"])]
    for name in ("gain", "step_error", "noise_figure", "p1db", "model_agreement", "receiver_sensitivity"):
        assert name in names


def rc_folders(tmp_path, noise, steps):
    (tmp_path / "noise").mkdir(parents=True)
    (tmp_path / "noise" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"noise_figure,{where},{value},dB,schematic\n" for where, value in noise))
    (tmp_path / "ac").mkdir()
    (tmp_path / "ac" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f'step_error,"{where}",{value},dB,schematic\n' for where, value in steps))
    return [tmp_path / "noise", tmp_path / "ac"]


def test_rc_table_beside_the_signed_figures_in_both_orders(tmp_path):
    signed = {"noise_figure": [("typical", 4.2, "schematic"), ("slow_hot", 5.45, "schematic")]}
    steps = [("fast_cold, 3sigma of 30 samples", 0.05), ("fast_cold, 3sigma of 30 samples", 0.22)]
    for order in (1, -1):
        folders = rc_folders(tmp_path / str(order), [("slow_hot", 5.6)], steps[::order])
        lines = datasheet.rc_table(datasheet.CONFIGS["vga"], signed, folders).split("\n")[2:]
        assert lines[0] == "| `step_error` | fast_cold, 3sigma of 30 samples | at most 0.3 dB | not run there | 0.22 dB | 0.08 dB |"
        assert lines[1] == "| `noise_figure` | slow_hot | at most 5.9 dB | 5.45 dB | 5.6 dB | 0.3 dB |"


def test_rc_table_needs_its_runs(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.rc_table(datasheet.CONFIGS["vga"], {}, [tmp_path / "absent"])
    folders = rc_folders(tmp_path, [], [])
    (folders[0] / "values.csv").write_text("row,where,value,unit,netlist\nunknown_row,typical,1,dB,schematic\n")
    (folders[1] / "values.csv").write_text("row,where,value,unit,netlist\nunknown_row,typical,1,dB,schematic\n")
    with pytest.raises(MeasureError):
        datasheet.rc_table(datasheet.CONFIGS["vga"], {}, folders)
