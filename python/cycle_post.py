"""Failures of the cycle bench, read from its raw file."""

import os
import sys
from pathlib import Path

from measure import MeasureError, cycle_errors, read_raw

TRACES = ["en", "pg", "vout", "vdd"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("cycle_post: SIGNOFF_DIR must be set")
    try:
        time, traces = read_raw(Path(folder, "cycle.raw"), TRACES)
        found = cycle_errors(time, *(traces[name] for name in TRACES))
    except MeasureError as error:
        sys.exit(f"cycle_post: {error}")

    # signoff reads every 'name = number' line, so the failures are printed without one.
    print(f"errors = {len(found)}")
    for message in found:
        print(f"cycle failure: {message}")


if __name__ == "__main__":
    main()
