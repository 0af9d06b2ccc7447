import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / "build" / "venv"
NETLIST = ROOT / "build" / "netlist" / "cfta1.json"


def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True, check=True).stdout


def copy_of_the_project(target):
    """The tracked files in a repository of their own, with the built cell netlist beside them."""
    for name in git(ROOT, "ls-files").split():
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    git(target, "init", "-q")
    git(target, "add", "-A")
    git(target, "-c", "user.name=ophel-sizer", "-c", "user.email=ophel-sizer@localhost", "commit", "-q", "-m", "copy")
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make first"
    (target / "build" / "netlist").mkdir(parents=True)
    shutil.copy2(NETLIST, target / "build" / "netlist")
    return target


def test_make_without_xschem_leaves_the_tree_clean(tmp_path):
    copy = copy_of_the_project(tmp_path / "project")
    folders = [folder for folder in os.environ["PATH"].split(os.pathsep) if not (Path(folder) / "xschem").exists()]
    environment = dict(os.environ, PATH=os.pathsep.join(folders))
    assert shutil.which("xschem", path=environment["PATH"]) is None
    assert shutil.which("make", path=environment["PATH"]), "make shares its folder with xschem"
    run = subprocess.run(["make", "-C", str(copy), f"VENV={VENV}", "-o", f"{VENV}/.installed",
                          "-o", "build/netlist/cfta1.json", "build/xschem/cfta1.sch"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "xschem is not on PATH" in run.stderr
    assert git(copy, "status", "--porcelain") == ""
    assert (copy / "xschem" / "cfta1.sch").is_file()


def test_make_writes_schematics_only_under_build():
    run = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), f"VENV={VENV}", "-o", f"{VENV}/.installed",
                          "-o", "build/netlist/cfta1.json", "build/xschem/cfta1.sch"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "build/xschem/cfta1.sch" in run.stdout
    assert " xschem/cfta1.sch" not in run.stdout
