# ============================================================================
# top.py: out-of-band suppression from the top bench's record
# ============================================================================

import os
import sys

from ricfir import measure

def main():
    run = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run, "top_window.txt")) as window:
        t0, fill, samples = window.read().split()
    return measure.main(["top", os.path.join(run, "top.txt"), "--codes", "tests/cases/tone_m3dbfs.txt",
                         "--skip", str(round(float(fill))), "--samples", str(round(float(samples))),
                         "--t0", t0])


if __name__ == "__main__":
    sys.exit(main())
