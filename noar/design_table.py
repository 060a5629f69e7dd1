import argparse
import sys
from pathlib import Path

from .rfmode import read_figures


def stack_currents(spec, corners):
    currents = {}
    for corner in corners:
        figures = read_figures(Path(spec) / "current" / corner / "post.log")
        if "stack_ma" not in figures:
            raise ValueError(f"{spec}/current/{corner}: no stack_ma")
        currents[corner] = figures["stack_ma"]
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noar.design_table")
    parser.add_argument("spec", help="spec folder of the current bench's runs")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="what wrote the runs, for the table's first line")
    options = parser.parse_args(argv)
    try:
        currents = stack_currents(options.spec, options.corners.split(","))
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = [f"# written by {options.command} from the operating point of the extracted core at each corner",
             "corner,stack_ma"]
    lines += [f"{corner},{current:.3f}" for corner, current in currents.items()]
    Path(options.out).write_text("\n".join(lines) + "\n")
    print(f"{options.out}: {len(currents)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
