# ============================================================================
# vga_large.py: VGA carrier gain and compression from the records
# ============================================================================

import os
import sys

from ricfir import measure, vga

COLUMNS = list(vga.INPUT + vga.OUTPUT)
NAMES = ["gain_db", "gain_large_db", "compression_db", "carrier_dbm",
         "dac_carrier_dbm", "input_step_db", "peak_ratio"]


def main():
    run = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.path.join(run, "vga_large_window.txt")) as window:
            t0, periods = window.read().split()[:2]
        nominal = measure.read_record(os.path.join(run, "vga_nominal.txt"), COLUMNS)
        large = measure.read_record(os.path.join(run, "vga_large.txt"), COLUMNS)
        figures = vga.large_signal_figures(nominal, large, float(t0), int(float(periods)))
        vga.check_input_step(figures)
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"vga_large: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
