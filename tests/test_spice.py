import os

import pytest

from ophel_sizer import spice

CIRCUIT = """* {title}
r1 a 0 1k
v1 a 0 1
"""


def deck(body, title="clean deck", control=None):
    control = control if control is not None else ["set num_threads=1", "op"]
    lines = [CIRCUIT.format(title=title) + body, ".control", *control, "echo " + spice.DONE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def test_clean_deck_gives_its_values(tmp_path):
    text = deck("", control=["set num_threads=1", "op", "let current = -i(v1)", "print current"])
    result = spice.run(text, tmp_path, values=["current"])
    assert result.values["current"] == pytest.approx(1e-3)
    assert (tmp_path / "deck.log").is_file()


def test_harmless_line_with_the_letters_error_passes(tmp_path):
    text = deck("", title="error amplifier bias",
                control=["set num_threads=1", "op", "echo error_amp trimmed", "let error_current = -i(v1)",
                         "print error_current"])
    result = spice.run(text, tmp_path, values=["error_current"])
    assert result.values["error_current"] == pytest.approx(1e-3)


def test_real_error_is_named(tmp_path):
    text = deck("x1 a 0 nosuchmodel_sub\n")
    with pytest.raises(spice.SpiceError, match="ngspice reports: .*nosuchmodel_sub"):
        spice.run(text, tmp_path)


def test_unknown_vector_is_an_error(tmp_path):
    text = deck("", control=["set num_threads=1", "op", "print nosuchvector"])
    with pytest.raises(spice.SpiceError, match="ngspice reports"):
        spice.run(text, tmp_path)


def test_killed_deck_fails(tmp_path):
    # The script replaces the shell that ngspice starts, so its parent is ngspice itself.
    (tmp_path / "kill.sh").write_text("kill -9 $PPID\n")
    text = deck("", control=["set num_threads=1", "op", "shell exec sh kill.sh"])
    with pytest.raises(spice.SpiceError, match="exited with status -9|stopped before the end"):
        spice.run(text, tmp_path)


def test_deck_without_done_line_is_refused(tmp_path):
    text = CIRCUIT.format(title="no done line") + ".control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="does not echo its done line"):
        spice.run(text, tmp_path)


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="num_threads=1"):
        spice.run(deck("", control=["op"]), tmp_path)


def test_missing_value_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no value for current"):
        spice.run(deck(""), tmp_path, values=["current"])


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no data.txt"):
        spice.run(deck(""), tmp_path, files=["data.txt"])


def test_stale_output_file_is_removed_first(tmp_path):
    (tmp_path / "data.txt").write_text("old\n")
    with pytest.raises(spice.SpiceError, match="wrote no data.txt"):
        spice.run(deck(""), tmp_path, files=["data.txt"])


def test_progress_lines_are_passed_on(tmp_path):
    seen = []
    spice.run(deck("", control=["set num_threads=1", "op", "echo progress: half way"]), tmp_path,
              progress=seen.append)
    assert seen == ["half way"]


# VALUES

def test_values_are_read():
    assert spice.parse_values("x = 1.5e-3\nother = 2\n", ["x"]) == {"x": 1.5e-3}


@pytest.mark.parametrize("text, message", [
    ("x = abc\n", "cannot read the line 'x = abc'"),
    ("x = 1 mV\n", "cannot read the line 'x = 1 mV'"),
    ("x = 1\nx = 2\n", "printed twice"),
    ("x = nan\n", "not a finite number"),
    ("y = 1\n", "printed no value for x"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_values(text, ["x"])


def test_error_lines():
    assert spice.error_line("Error: no such vector x\n") == "Error: no such vector x"
    assert spice.error_line("Reference value : 1e4Error on line 3 : bad\n")
    assert spice.error_line("doAnalyses: TRAN:  Timestep too small\n")
    assert spice.error_line("error_amp = 1\nerrors in the title are fine\n") is None


def test_the_first_error_line_is_named_in_either_order():
    assert spice.error_line("Error: first\nngspice ok\nERROR second\n") == "Error: first"
    assert spice.error_line("ERROR second\nngspice ok\nError: first\n") == "ERROR second"


# DATA FILES

HEADER = " frequency       a       b\n"


def test_wrdata_blocks(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(HEADER + " 1 2 3\n 4 5 6\n" + HEADER + " 7 8 9\n 1 2 3\n")
    data = spice.read_wrdata(path, ["frequency", "a", "b"], 2)
    assert data.shape == (2, 2, 3)
    assert data[1, 0, 2] == 9


@pytest.mark.parametrize("text, message", [
    (HEADER + " 1 2 3\n", "last block holds 1 rows, not 2"),
    (HEADER + " 1 2 3\n" + HEADER + " 1 2 3\n 4 5 6\n", "block holds 1 rows, not 2"),
    (" frequency a c\n 1 2 3\n 4 5 6\n", "header does not name the expected columns"),
    (HEADER + " 1 2\n 4 5 6\n", "2 numbers, not 3"),
    (" 1 2 3\n", "data before the first header"),
    ("", "no data"),
    (HEADER + " 1 2 nan\n 4 5 6\n", "not a finite number"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(path, ["frequency", "a", "b"], 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_wrdata(tmp_path / "none.txt", ["frequency"], 1)



def test_stderr_notes_never_split_a_figure_line(tmp_path, monkeypatch):
    # a stand-in ngspice that writes half a figure line, a note on stderr, then the rest
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nprintf 'current = 1.0'\necho 'Note: gmin stepping' >&2\n"
                    f"printf 'e-03\\n{spice.DONE}\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    result = spice.run(deck(""), tmp_path / "run", name="split", values=["current"])
    assert result.values["current"] == pytest.approx(1e-3)
    assert "Note: gmin stepping" in (tmp_path / "run" / "split.log").read_text()
