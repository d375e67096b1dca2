"""Replaces the generated block between two marker lines of a document."""
import os
import sys


def replace_between(path, begin, end, block):
    """Writes block (which holds both markers) in place of the text from begin to end."""
    with open(path) as handle:
        text = handle.read()
    if begin not in text or end not in text:
        sys.exit(f"error: {os.path.basename(path)} has no markers {begin!r} and {end!r}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as handle:
        handle.write(head + block + tail)
