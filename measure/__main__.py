# ==============================================================================
# __main__.py: command line, python3 -m measure BENCH
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from .benches import BENCHES
from .files import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Print the figures of one PAIL testbench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure {arguments.bench}: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    if not folder.is_dir():
        print(f"measure {arguments.bench}: run folder {folder} does not exist", file=sys.stderr)
        return 2

    # Check every figure before printing any, so a failure never leaves part of a result.
    try:
        result = BENCHES[arguments.bench](folder)
        for name, value in result.figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}, no figure possible")
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1

    lines = [f"# {comment}" for comment in result.comments]
    lines += [f"{name} = {value!r}" for name, value in result.figures]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
