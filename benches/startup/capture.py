# ==============================================================================
# capture.py    Startup run tail as a test case
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amaxon.measure.pulses import read_wrdata                           # noqa: E402

NAMES     = [f"out{number}" for number in range(1, 7)] + ["sense", "ivdd"]
ROTATIONS = 16     # kept from the end of the run
PERIOD    = 250e-6  # s, longest period counted back


def main():
    parser = argparse.ArgumentParser(description="keep the tail of a startup run")
    parser.add_argument("run", type=Path, help="run folder of the startup deck")
    parser.add_argument("case", type=Path, help="case name, without suffix")
    options = parser.parse_args()

    columns = read_wrdata(options.run / "startup.data", NAMES)
    time = columns["time"]
    keep = time >= time[-1] - ROTATIONS * PERIOD
    rate = re.search(r"^rate_khz\s*=\s*(\S+)", (options.run / "run.log").read_text(),
                     re.MULTILINE)
    if rate is None:
        sys.exit("capture: the run printed no rate_khz")

    table = np.column_stack([time[keep]] + [columns[name][keep] for name in NAMES])
    options.case.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(options.case.with_suffix(".data"), table,
               fmt=["%.9e"] + ["%.4e"] * len(NAMES),
               header=" ".join(["time"] + NAMES), comments="")
    options.case.with_suffix(".txt").write_text(
        f"# Written by benches/startup/capture.py from {options.run}\n"
        f"rate_khz = {rate.group(1)}\n")


if __name__ == "__main__":
    main()
