"""Table of the typical-corner figures from the logs of signoff sim."""

import sys
from pathlib import Path

from extraction_table import read_log


def main(paths):
    if not paths:
        sys.exit("typical_table: no log given")
    rows, verdicts = [], []
    for path in map(Path, paths):
        nominal = read_log(path)[0]
        typical = [(bench, values) for (bench, corner), values in nominal.items() if corner == "typ"]
        if len(typical) != 1:
            sys.exit(f"typical_table: {path} holds {len(typical)} lines of typical figures, not one")
        bench, values = typical[0]
        rows += [(f"{bench}.{name}", value) for name, value in values.items()]
        verdicts += [line for line in path.read_text().splitlines() if line.startswith("row ")]

    # print figures, then the rows they judge
    width = max(len(name) for name, _ in rows)
    print(f"{'figure'.ljust(width)}  value (typ)")
    for name, value in rows:
        print(f"{name.ljust(width)}  {value:.6g}")
    print()
    print("\n".join(verdicts))


if __name__ == "__main__":
    main(sys.argv[1:])
