# ============================================================================
# rf.py: carrier and LO feedthrough from the rf bench's record
# ============================================================================

import os
import sys

from ricfir import measure


def main():
    run = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run, "rf_window.txt")) as window:
        t0 = window.read().split()[0]
    return measure.main(["rf", os.path.join(run, "rf.txt"), "--t0", t0, "--periods", "1"])


if __name__ == "__main__":
    sys.exit(main())
