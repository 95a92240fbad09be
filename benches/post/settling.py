# ============================================================================
# settling.py: slowest switched tap current from the settling bench
# ============================================================================

import os
import sys

from ricfir import settle

TAPS = 20


def main():
    run = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run, "settling_window.txt")) as window:
        t_fall = window.read().split()[0]
    columns = [f"tap{k}" for k in range(TAPS)]
    return settle.main([os.path.join(run, "settling_step.txt"), os.path.join(run, "settling_held.txt"),
                        "--t-step", t_fall, "--columns", *columns])


if __name__ == "__main__":
    sys.exit(main())
