import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cfta_results.py"
CASES = ROOT / "tests" / "cases" / "cfta_results"
spec = importlib.util.spec_from_file_location("cfta_results", SCRIPT)
cfta_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cfta_results)


def edited(tmp_path, name, changes):
    lines = []
    for line in (CASES / name).read_text().splitlines():
        figure = line.partition("=")[0].strip()
        if figure not in changes:
            lines.append(line)
        elif changes[figure] is not None:
            lines.append(changes[figure])
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_hand_written_logs_give_the_hand_checked_section(capsys):
    cfta_results.main(["--note", "the hand-written logs tt.txt and ss.txt",
                       f"tt={CASES / 'tt.txt'}", f"ss (85 C)={CASES / 'ss.txt'}"])
    assert capsys.readouterr().out == (CASES / "expected.md").read_text()


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
def test_the_corners_keep_the_order_given(order):
    text = cfta_results.table({corner: cfta_results.read(CASES / f"{corner}.txt") for corner in order})
    alpha = {"tt": "0.994", "ss": "0.984"}
    assert text.splitlines()[0] == f"| Figure | {order[0]} | {order[1]} | Unit |"
    assert f"| alpha, cfta1 | {alpha[order[0]]} | {alpha[order[1]]} | |" in text


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="none.log is missing"):
        cfta_results.read(tmp_path / "none.log")


def test_a_log_missing_a_figure_fails_and_names_it(tmp_path):
    path = edited(tmp_path, "tt.txt", {"pm2_cmax_deg": None})
    with pytest.raises(SystemExit, match="holds no pm2_cmax_deg$"):
        cfta_results.read(path)


@pytest.mark.parametrize("value", ["", "5.21e+01x", "nan", "5_2.1"])
def test_a_garbled_figure_fails(tmp_path, value):
    path = edited(tmp_path, "tt.txt", {"gm1_us": f"gm1_us = {value}"})
    with pytest.raises(SystemExit, match="line 16 gives gm1_us no number"):
        cfta_results.read(path)


def test_a_figure_printed_twice_fails(tmp_path):
    path = edited(tmp_path, "tt.txt", {"fc1_mhz": "fc1_mhz = 2.631e+01\nfc1_mhz = 2.7e+01"})
    with pytest.raises(SystemExit, match="prints fc1_mhz twice"):
        cfta_results.read(path)


@pytest.mark.parametrize("beta_ap, agrees", [("1.0049", True), ("1.0051", False)])
def test_the_beta_copies_agree_within_half_a_percent(tmp_path, beta_ap, agrees):
    betas = {"beta2": "1.0000", "beta2_br": "1.0000", "beta2_ap": beta_ap}
    path = edited(tmp_path, "tt.txt", {name: f"{name} = {value}" for name, value in betas.items()})
    if agrees:
        assert cfta_results.read(path)["beta2_ap"] == 1.0049
    else:
        with pytest.raises(SystemExit, match="apart by 0.51 %"):
            cfta_results.read(path)


def test_an_entry_without_a_corner_fails():
    with pytest.raises(SystemExit, match="is not CORNER=LOG"):
        cfta_results.main(["tt.log"])


def test_a_corner_given_twice_fails():
    with pytest.raises(SystemExit, match="'tt' is given twice"):
        cfta_results.main([f"tt={CASES / 'tt.txt'}", f"tt={CASES / 'ss.txt'}"])


def test_a_failing_run_exits_non_zero_and_prints_no_table(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), f"tt={CASES / 'tt.txt'}", f"ss={tmp_path / 'ss.log'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "ss.log is missing" in run.stderr
