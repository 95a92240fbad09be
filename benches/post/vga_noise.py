# ============================================================================
# vga_noise.py: VGA noise near the carrier against the FIR's residual
# ============================================================================

import math
import os
import sys

from ricfir import measure, vga


def main():
    run = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.path.join(run, "vga_noise_carrier.txt")) as stream:
            it, z_dac, z_code0, z_code4 = (float(word) for word in stream.read().split()[:4])
        carrier = vga.CARRIER_SHARE * it
        figures = {"dac_carrier_dbm": float(measure.power_dbm(carrier * z_dac))}
        for code, z_out in (("0", z_code0), ("4", z_code4)):
            frequency, density = vga.read_noise(os.path.join(run, f"vga_noise{code}.txt"))
            power = vga.band_density(frequency, density)
            figures[f"carrier{code}_dbm"] = float(measure.power_dbm(carrier * z_out))
            figures[f"noise_code{code}_dbc_hz"] = vga.density_dbc_hz(power, carrier * z_out)
        figures["fir_residual_dbc_hz"] = vga.long_residual_dbc_hz()
        figures["noise_margin_db"] = figures["fir_residual_dbc_hz"] - figures["noise_code4_dbc_hz"]
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"vga_noise: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"vga_noise: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
