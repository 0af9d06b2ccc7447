from pathlib import Path

import pytest

from ophel_sizer import nodeset, spice

ROOT = Path(__file__).resolve().parents[1]
NODESET = ROOT / "build" / "spice" / "biquad_nodeset.spice"

LISTING = """
vdd = 1.80000000e+00
vdd#branch = -1.82108e-04
xdut.z1 = 1.10875400e+00
xdut.xcf1.nda0 = 6.71622474e-01
xdut.dv1 = 1.12550186e-01
c3 = 1.80000000e+00
"""


# LINES

def test_block_nodes_become_nodeset_lines():
    assert nodeset.nodeset_lines(LISTING) == [".nodeset v(xdut.xcf1.nda0)=0.671622474",
                                              ".nodeset v(xdut.dv1)=0.112550186"]


@pytest.mark.parametrize("line, message", [("xdut.x1 1.2", "not a name = value line"),
                                           ("xdut.x1 = 1.2V", "not a number"),
                                           ("xdut.x1 = nan", "not a finite number")])
def test_garbled_listing_fails(line, message):
    with pytest.raises(nodeset.NodesetError, match=message):
        nodeset.nodeset_lines(LISTING + line + "\n")


def test_listing_without_block_nodes_fails():
    with pytest.raises(nodeset.NodesetError, match="no node under xdut."):
        nodeset.nodeset_lines("vdd = 1.8\nc3 = 1.8\n")


# RUNS
# The mc deck at tt with and without the guesses: the same f0 and Q, and no gmin stepping with them.

def mc_run(folder, guesses):
    folder.mkdir()
    for name in nodeset.LINKS:
        (folder / name).symlink_to(ROOT / name)
    text = (ROOT / "benches" / "mc.sp").read_text()
    if not guesses:
        text = text.replace(".include build/spice/biquad_nodeset.spice\n", "")
    title, _, rest = text.partition("\n")
    return spice.run(title + "\n.param vdd=1.8\n" + rest, folder, name="mc", values=["code", "f0_mhz", "q"])


def test_guesses_leave_the_operating_point_alone(tmp_path):
    assert NODESET.exists(), f"{NODESET} is missing: run make first"
    with_guesses = mc_run(tmp_path / "with", True)
    without = mc_run(tmp_path / "without", False)
    assert "gmin stepping" not in with_guesses.log
    assert "gmin stepping" in without.log, "the case no longer needs the guesses"
    for name in ("code", "f0_mhz", "q"):
        assert with_guesses.values[name] == pytest.approx(without.values[name], rel=1e-4)
