import re
from pathlib import Path

import pytest

from ophel_sizer import signoffbench, spice

ROOT = Path(__file__).resolve().parents[1]
QUIET = ROOT / "benches" / "quiet.sp"
STANDIN = ROOT / "tests" / "cases" / "biquad_standin.spice"
LEVELS = ROOT / "build" / "spice" / "cfta_levels.spice"


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A run folder with the header and netlist that signoff would give at tt, the stand-in as the cells."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(STANDIN.read_text())
    for name, path in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(path))
    return tmp_path


# DECK

def test_deck_takes_models_and_cells_from_signoff():
    text = signoffbench.signoff_deck(QUIET.read_text(), "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[0] == QUIET.read_text().splitlines()[0]
    assert re.findall(r"(?m)^\.include (\S+)$", text.partition("\n.control\n")[0]) == [
        "/run/header.spice", "/run/cells.spice", "benches/biquad_rig.spice"]
    assert re.findall(r"(?m)^xdut .* (\S+)$", text) == ["biquad"]
    assert text.partition("\n.control\n")[2] == QUIET.read_text().partition("\n.control\n")[2]


def test_deck_with_more_than_its_dut_fails():
    text = QUIET.read_text().replace("\n.control\n", "\ncin2 in 0 1p\n.control\n", 1)
    with pytest.raises(signoffbench.BenchError, match="nothing before .control but the include of its DUT"):
        signoffbench.signoff_deck(text, "h", "n")


# RUNS

def test_quiet_runs_on_the_given_cells(signoff, capsys):
    assert LEVELS.exists(), f"{LEVELS} is missing: run make first"
    assert signoffbench.main([str(QUIET)]) == 0
    figures = spice.parse_values(capsys.readouterr().out, ["code_1mhz", "code_2mhz", "lp_pp_ua"])
    assert figures["lp_pp_ua"] < 1e-6
    assert (signoff / "quiet.sp").read_text().count(str(signoff / "cells.spice")) == 1


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert signoffbench.main([str(QUIET)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_failed_run_fails(signoff, capsys):
    (signoff / "cells.spice").write_text("* no biquad\n")
    assert signoffbench.main([str(QUIET)]) == 1
    captured = capsys.readouterr()
    assert "ngspice reports" in captured.err and "lp_pp_ua" not in captured.out
