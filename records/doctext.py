"""Shared by the records scripts: the figures a bench printed, and a generated block of a document."""
import re


def figures(path):
    """The `name = number` lines of a run's log, as {name: value}. Raises OSError on a missing log."""
    out = {}
    for line in open(path, errors="replace"):
        m = re.match(r"\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def splice(doc, begin, end, text, path):
    """doc with the lines from begin to end (both included) replaced by text, which carries them."""
    if begin not in doc or end not in doc:
        raise SystemExit("%s lacks the lines %s and %s" % (path, begin, end))
    head, rest = doc.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + text + tail
