"""Lines of figures in the logs of signoff sim."""

import math
import re

LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


class LogError(Exception):
    pass


def case_of(text):
    """Parameters of a run as printed, each number written alike (signoff prints 5 as 5.0)."""
    items = []
    for item in text.split():
        name, value = item.split("=", 1)
        try:
            value = "%g" % float(value)
        except ValueError:
            pass
        items.append("%s=%s" % (name, value))
    return " ".join(items)


def parse(line, path):
    """Bench, corner, parameters and figures of a line of figures, or None for any other line."""
    match = LINE.match(line)
    if not match:
        return None
    figures = {}
    for item in match[4].split(", "):
        pair = PAIR.match(item)
        if not pair:
            raise LogError("no figures in %s: %s" % (path, line))
        try:
            value = float(pair[2])
        except ValueError:
            raise LogError("unreadable figure %r in %s" % (item, path))
        if not math.isfinite(value):
            raise LogError("unreadable figure %r in %s" % (item, path))
        figures[pair[1]] = value
    return match[1], match[2], case_of(match[3]), figures
