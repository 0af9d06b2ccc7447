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
