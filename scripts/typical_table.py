"""Table of the typical-corner figures from the logs of signoff sim."""

import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(\w+) typ: (.*)$")


def figures(text, path):
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match:
            pairs = [item.split("=", 1) for item in match[2].split(", ")]
            if not all(len(pair) == 2 for pair in pairs):
                sys.exit(f"typical_table: unreadable figures in {path}: {line}")
            return match[1], pairs
    sys.exit(f"typical_table: {path} holds no line of typical figures")


def main(paths):
    if not paths:
        sys.exit("typical_table: no log given")
    rows, verdicts = [], []
    for path in map(Path, paths):
        text = path.read_text()
        bench, pairs = figures(text, path)
        rows += [(f"{bench}.{name}", value) for name, value in pairs]
        verdicts += [line for line in text.splitlines() if line.startswith("row ")]

    # print figures, then the rows they judge
    width = max(len(name) for name, _ in rows)
    print(f"{'figure'.ljust(width)}  value (typ, schematic)")
    for name, value in rows:
        print(f"{name.ljust(width)}  {value}")
    print()
    print("\n".join(verdicts))


if __name__ == "__main__":
    main(sys.argv[1:])
