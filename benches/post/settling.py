# ============================================================================
# settling.py: slowest switched tap current of the slowest step
# ============================================================================

import os
import sys

from ricfir import settle

TAPS = 20


def main():
    run = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run, "settling_window.txt")) as window:
        t_fall = window.read().split()[0]
    arguments = ["--t-step", t_fall, "--columns", *[f"tap{k}" for k in range(TAPS)]]
    for step, held in settle.STEPS:
        arguments += ["--step", step, os.path.join(run, f"settling_{step}.txt"),
                      os.path.join(run, f"settling_{held}.txt")]
    return settle.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
