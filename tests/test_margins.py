import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "margins.py"
spec = importlib.util.spec_from_file_location("margins", SCRIPT)
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)


def log(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_device_just_under_the_bound_is_listed_and_one_just_over_is_not(tmp_path):
    path = log(tmp_path, "tt.log", ["margin1_mta_v = 0.0499", "margin2_mtb_v = 0.0501", "triode1_mldc_a_v = -0.0185"])
    text = margins.table({"tt": margins.read(path)}, 0.05)
    assert "| tt | cfta1 | mta | 49.9 | signal path |" in text
    assert "mtb | 50.1" not in text
    assert "| tt | cfta1 | mldc_a | -18.5 | diode-side cascode, triode by design |" in text


@pytest.mark.parametrize("order", [["margin1_ma_v = 0.3", "margin2_mb_v = 0.2"],
                                   ["margin2_mb_v = 0.2", "margin1_ma_v = 0.3"]])
def test_the_lowest_margin_is_found_in_either_order(tmp_path, order):
    text = margins.table({"ss": margins.read(log(tmp_path, "ss.log", order))}, 0.05)
    assert "| ss | cfta2 | lowest signal-path margin: mb | 200.0 |" in text


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        margins.read(tmp_path / "none.log")


def test_a_log_without_margins_fails(tmp_path):
    with pytest.raises(SystemExit, match="holds no margin figures"):
        margins.read(log(tmp_path, "garbled.log", ["margin1_ma_v = ", "Error: no such vector"]))


def test_an_entry_without_a_corner_fails():
    with pytest.raises(SystemExit, match="is not CORNER=LOG"):
        margins.main(["tt.log"])


def test_a_corner_given_twice_fails(tmp_path):
    path = log(tmp_path, "tt.log", ["margin1_mta_v = 0.0499"])
    with pytest.raises(SystemExit, match="^margins: corner 'tt' is given twice$"):
        margins.main([f"tt={path}", f"tt={path}"])


def test_a_log_with_only_triode_figures_fails(tmp_path):
    figures = margins.read(log(tmp_path, "tt.log", ["triode1_mldc_a_v = -0.0185"]))
    with pytest.raises(SystemExit, match="holds no signal-path margin"):
        margins.table({"tt": figures}, 0.05)
