import os
import subprocess
from pathlib import Path

import pytest

from ophel_sizer import spice

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments, unset=False, **variables):
    environment = dict(os.environ)
    if unset:
        environment.pop("PDK_ROOT", None)
    command = ["make", "-n", "-C", str(ROOT), *arguments] + [f"{k}={v}" for k, v in variables.items()]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


def fake_kit(folder, magic=False):
    """A kit folder with an empty combined library and, if asked, the Magic start-up file."""
    combined = folder / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* empty\n")
    if magic:
        rc = folder / "sky130A" / "libs.tech" / "magic"
        rc.mkdir(parents=True)
        (rc / "sky130A.magicrc").write_text("# empty\n")
    return folder


# MAKE

def test_make_without_pdk_root_stops_with_one_line():
    run = make("cells", unset=True)
    assert run.returncode != 0
    assert "PDK_ROOT is not set" in run.stderr
    assert len([line for line in run.stderr.splitlines() if line.strip()]) == 1


def test_make_with_an_empty_pdk_root(tmp_path):
    run = make("cells", PDK_ROOT=tmp_path)
    assert run.returncode != 0
    assert f"PDK_ROOT={tmp_path} has no kit named sky130A" in run.stderr


def test_make_with_a_kit_named_nokit():
    run = make("cells", KIT="nokit")
    assert run.returncode != 0
    assert "has no kit named nokit" in run.stderr


def test_make_with_the_kit_plans_the_bench_includes():
    run = make("-B", "build/spice/kit.spice", "build/spice/cfta_levels.spice")
    assert run.returncode == 0, run.stderr
    assert "build/spice/kit.spice" in run.stdout and "--levels" in run.stdout


def test_missing_magicrc_is_named_before_magic_runs(tmp_path):
    kit = fake_kit(tmp_path)
    run = subprocess.run(["make", "-C", str(ROOT), "magicrc", f"PDK_ROOT={kit}"], capture_output=True, text=True)
    assert run.returncode != 0
    assert f"the kit's Magic start-up file {kit}/sky130A/libs.tech/magic/sky130A.magicrc is missing" in run.stderr


def test_magicrc_present_passes(tmp_path):
    kit = fake_kit(tmp_path, magic=True)
    run = subprocess.run(["make", "-C", str(ROOT), "magicrc", f"PDK_ROOT={kit}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_clean_needs_no_kit():
    assert make("clean", unset=True).returncode == 0


# KIT INCLUDE AND DECKS

def test_kit_include_names_the_library_under_pdk_root():
    include = ROOT / "build" / "spice" / "kit.spice"
    assert include.is_file(), f"{include} is missing: run make first"
    assert include.read_text() == f'.lib "{spice.find_kit().library}" tt\n'


def tracked(*patterns):
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", *patterns], capture_output=True, text=True,
                            check=True).stdout.split()
    return [ROOT / name for name in listed if name != "tests/test_kit.py"]


SOURCES = tracked("benches", "models", "layout/*.tcl", "layout/*.py", "src", "tests/*.py", "scripts", "Makefile")


def test_sources_are_listed():
    assert any(path.name == "cfta.sp" for path in SOURCES)


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_source_names_a_machine_path(path):
    text = path.read_text(errors="replace")
    if text.startswith("#!"):
        text = text.split("\n", 1)[-1]
    for marker in ("/opt/", "/home/", "/root/", "/usr/"):
        assert marker not in text, f"{path.relative_to(ROOT)} names a machine path ({marker})"
