"""Generated text between a pair of marker lines of a design note."""

from pathlib import Path


class NoteError(ValueError):
    pass


def replace_between(note, begin, end, text):
    """Put text between the markers, which must stand once each and in order, and leave the rest."""
    note = Path(note)
    if not note.is_file():
        raise NoteError(f"{note} is missing")
    content = note.read_text()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise NoteError(f"{note} needs the markers {begin} and {end} once each, in that order")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    note.write_text(f"{head}{begin}\n{text}{end}{tail}")


def table_row(fields):
    """One row of a markdown table, with an empty field left blank."""
    return "|" + "|".join(f" {field} " if field else " " for field in fields) + "|"


def corner_runs(entries, read):
    """{corner: read(log)} from CORNER=LOG arguments, in their order."""
    runs = {}
    for entry in entries:
        corner, _, log = entry.partition("=")
        if not corner or not log:
            raise NoteError(f"{entry!r} is not CORNER=LOG")
        if "|" in corner:
            raise NoteError(f"corner {corner!r} holds a '|'")
        if corner in runs:
            raise NoteError(f"corner {corner!r} is given twice")
        runs[corner] = read(log)
    return runs


def check_label(label, option="--note"):
    """A label that goes into an HTML comment, which a newline or "-->" would break open."""
    if "\n" in label or "-->" in label or not label.strip():
        raise NoteError(f"{option} {label!r} must name the runs on one line without '-->'")
