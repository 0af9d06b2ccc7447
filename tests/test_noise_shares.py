import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_shares.py"
CASES = ROOT / "tests" / "cases" / "noise_shares"
spec = importlib.util.spec_from_file_location("noise_shares", SCRIPT)
noise_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_shares)

LOGS = {corner: CASES / f"{corner}.txt" for corner in ("tt", "ss", "ff")}
NOTE = """# Noise

Text before the table.

<!-- noise shares begin -->
an old table
<!-- noise shares end -->

Text after the table.
"""


def edited(tmp_path, name, changes, added=""):
    lines = []
    for line in (CASES / name).read_text().splitlines():
        figure = line.partition("=")[0].strip()
        if figure not in changes:
            lines.append(line)
        elif changes[figure] is not None:
            lines.append(changes[figure])
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n" + added)
    return path


def arguments(*corners):
    return [f"{corner}={LOGS[corner]}" for corner in corners]


# TABLE

def test_the_hand_written_logs_give_the_hand_worked_table(capsys):
    noise_shares.main(["--note", "the hand-written logs tt.txt, ss.txt and ff.txt", *arguments("tt", "ss", "ff")])
    assert capsys.readouterr().out == (CASES / "expected.md").read_text()


@pytest.mark.parametrize("order", [["tt", "ss", "ff"], ["ff", "tt", "ss"]])
def test_the_corners_keep_the_order_given(capsys, order):
    noise_shares.main(arguments(*order))
    text = capsys.readouterr().out
    noise = {"tt": "20.47", "ss": "23.91", "ff": "18.73"}
    mirror = {"tt": "45.0", "ss": "41.8", "ff": "46.3"}
    assert text.splitlines()[0] == f"| Figure | {' | '.join(order)} | Unit |"
    assert f"| input noise, 0.1 f0 to 2 f0 | {' | '.join(noise[corner] for corner in order)} | nA rms |" in text
    assert f"| mirror | {' | '.join(mirror[corner] for corner in order)} | % |" in text


def test_the_bench_group_makes_no_row(tmp_path):
    path = edited(tmp_path, "tt.txt", {"share_mirror_pct": "share_mirror_pct = 44.8183",
                                       "share_bench_pct": "share_bench_pct = 0.2"})
    text = noise_shares.table({"tt": noise_shares.read(path)})
    assert "bench" not in text
    assert "| sum of the groups | 99.8 | % |" in text


# SUM OF THE GROUPS

@pytest.mark.parametrize("mirror, total, agrees", [
    ("45.4190", "100.4", True),
    ("45.6190", "100.60", False),
    ("44.6190", "99.6", True),
    ("44.4190", "99.40", False),
])
def test_the_groups_sum_to_100_within_half_a_percent(tmp_path, mirror, total, agrees):
    path = edited(tmp_path, "tt.txt", {"share_mirror_pct": f"share_mirror_pct = {mirror}"})
    if agrees:
        text = noise_shares.table({"tt": noise_shares.read(path)})
        assert f"| sum of the groups | {total} | % |" in text
    else:
        with pytest.raises(SystemExit, match=f"sum to {total} %, not to 100 within 0.5 %"):
            noise_shares.read(path)


# FAULTS OF A LOG

def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="^noise_shares: .*none.log is missing$"):
        noise_shares.read(tmp_path / "none.log")


@pytest.mark.parametrize("line", [
    "share_load_pct 10.9627",
    "share_load_pct =",
    "share_load_pct = 1O.9627",
    "share_load_pct = 10.9627 %",
    "share_load_pct = 1_0.9627",
    "share load pct = 10.9627",
    "Error: the device totals add up to 1.2e-07",
])
def test_a_line_that_is_not_name_equals_number_fails(tmp_path, line):
    path = edited(tmp_path, "tt.txt", {"share_load_pct": line})
    with pytest.raises(SystemExit, match="line 6 is not name = number"):
        noise_shares.read(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999"])
def test_a_number_that_is_not_finite_fails(tmp_path, value):
    path = edited(tmp_path, "tt.txt", {"in_rms_na": f"in_rms_na = {value}"})
    with pytest.raises(SystemExit, match=f"line 1 gives in_rms_na the number {value}, which is not finite"):
        noise_shares.read(path)


@pytest.mark.parametrize("group", ["switch", "cell_bias", "bench"])
def test_a_group_with_no_share_fails_and_names_it(tmp_path, group):
    path = edited(tmp_path, "tt.txt", {f"share_{group}_pct": None})
    with pytest.raises(SystemExit, match=f"gives no share of {group}$"):
        noise_shares.read(path)


def test_a_share_of_an_unknown_group_fails_and_names_it(tmp_path):
    path = edited(tmp_path, "tt.txt", {}, added="share_output_stage_pct = 0\n")
    with pytest.raises(SystemExit, match="line 14 gives a share of output_stage, which is no device group"):
        noise_shares.read(path)


@pytest.mark.parametrize("name", ["share_load_pct", "in_rms_ngspice_na"])
def test_a_name_given_twice_fails(tmp_path, name):
    path = edited(tmp_path, "tt.txt", {}, added=f"{name} = 1\n")
    with pytest.raises(SystemExit, match=f"gives {name} twice"):
        noise_shares.read(path)


@pytest.mark.parametrize("name", ["in_rms_na", "in_rms_ngspice_na"])
def test_a_missing_total_fails_and_names_it(tmp_path, name):
    path = edited(tmp_path, "tt.txt", {name: None})
    with pytest.raises(SystemExit, match=f"holds no {name}$"):
        noise_shares.read(path)


def test_a_share_in_exponent_form_is_read(tmp_path):
    path = edited(tmp_path, "tt.txt", {"share_switch_pct": "share_switch_pct = 1.07262e-05"})
    assert noise_shares.read(path)["share_switch_pct"] == 1.07262e-05


def test_blank_lines_are_passed_over(tmp_path):
    path = edited(tmp_path, "tt.txt", {"share_tail_pct": "\nshare_tail_pct = 1.83914\n"})
    assert noise_shares.read(path)["share_tail_pct"] == 1.83914


# FAULTS OF THE ARGUMENTS

@pytest.mark.parametrize("entry", ["tt.txt", f"={CASES / 'tt.log'}", "tt="])
def test_an_entry_that_is_not_corner_equals_log_fails(entry):
    with pytest.raises(SystemExit, match="is not CORNER=LOG"):
        noise_shares.main([entry])


def test_a_corner_given_twice_fails():
    with pytest.raises(SystemExit, match="corner 'tt' is given twice"):
        noise_shares.main([f"tt={LOGS['tt']}", f"tt={LOGS['ss']}"])


def test_a_corner_holding_a_bar_fails():
    with pytest.raises(SystemExit, match=r"holds a '\|'"):
        noise_shares.main([f"tt|ss={LOGS['tt']}"])


@pytest.mark.parametrize("note", ["run one\nrun two", "the runs --> of today", " "])
def test_a_note_that_would_break_its_comment_fails(capsys, note):
    with pytest.raises(SystemExit, match="must name the runs on one line without '-->'"):
        noise_shares.main(["--note", note, *arguments("tt")])
    assert capsys.readouterr().out == ""


def test_a_failing_run_exits_non_zero_and_prints_no_table(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), *arguments("tt"), f"ss={tmp_path / 'ss.log'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "noise_shares:" in run.stderr and "ss.log is missing" in run.stderr


# WRITING INTO A NOTE

def test_write_replaces_only_the_text_between_the_markers(tmp_path, capsys):
    note = tmp_path / "noise.md"
    note.write_text(NOTE)
    noise_shares.main(["--write", str(note), "--note", "the hand-written logs tt.txt, ss.txt and ff.txt",
                       *arguments("tt", "ss", "ff")])
    assert capsys.readouterr().out == ""
    head, _, tail = NOTE.partition("an old table\n")
    assert note.read_text() == head + (CASES / "expected.md").read_text() + tail


def test_write_twice_gives_the_same_note(tmp_path):
    note = tmp_path / "noise.md"
    note.write_text(NOTE)
    noise_shares.main(["--write", str(note), *arguments("ss")])
    once = note.read_text()
    noise_shares.main(["--write", str(note), *arguments("ss")])
    assert note.read_text() == once


@pytest.mark.parametrize("text", [
    NOTE.replace("<!-- noise shares end -->\n", ""),
    NOTE.replace("<!-- noise shares begin -->\n", ""),
    NOTE + "<!-- noise shares begin -->\n",
    NOTE + "<!-- noise shares end -->\n",
    "<!-- noise shares end -->\nan old table\n<!-- noise shares begin -->\n",
])
def test_markers_not_once_each_in_order_fail_and_leave_the_note(tmp_path, text):
    note = tmp_path / "noise.md"
    note.write_text(text)
    with pytest.raises(SystemExit, match="needs the markers .* once each, in that order"):
        noise_shares.main(["--write", str(note), *arguments("tt")])
    assert note.read_text() == text


def test_a_faulty_log_leaves_the_note(tmp_path):
    note = tmp_path / "noise.md"
    note.write_text(NOTE)
    with pytest.raises(SystemExit, match="is missing"):
        noise_shares.main(["--write", str(note), *arguments("tt"), f"ss={tmp_path / 'ss.log'}"])
    assert note.read_text() == NOTE


def test_a_missing_note_fails(tmp_path):
    with pytest.raises(SystemExit, match="noise.md is missing"):
        noise_shares.main(["--write", str(tmp_path / "noise.md"), *arguments("tt")])
