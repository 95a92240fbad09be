# ============================================================================
# rf.py: carrier and spurs from the rf bench's record
# ============================================================================

import os
import sys

from ricfir import measure

OUTPUT = (measure.PLUS, measure.MINUS)
DAC    = ("v(dac_p)", "v(dac_n)")

NAMES  = ["carrier_dbm", "lo_feedthrough_dbc", "image_dbc", "sampling_image_dbc"]


def main():
    run = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.path.join(run, "rf_window.txt")) as window:
            t0 = float(window.read().split()[0])
        record = measure.read_record(os.path.join(run, "rf.txt"), OUTPUT + DAC)
        output = measure.rf_figures(record, t0, 1, *OUTPUT)
        dac = measure.rf_figures(record, t0, 1, *DAC)
    except (OSError, IndexError, ValueError, measure.MeasureError) as error:
        print(f"rf: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {output[name]:.3f}")
    print(f"dac_carrier_dbm = {dac['carrier_dbm']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
