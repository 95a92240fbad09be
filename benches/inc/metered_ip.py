#!/usr/bin/env python3
# ============================================================================
# metered_ip.py: copy of the IP with ammeters on every tap's IF paths
# ============================================================================

import argparse
import sys
from pathlib import Path

from ricfir import dacmodel

SPICE = Path("spice")
CORE = SPICE / "ricfir_core.spice"
TOP = SPICE / "ricfir.spice"
SWITCH = "ifswitch"
IF_PINS = ("ifp", "ifn")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metered_ip.py")
    parser.add_argument("--switch-netlist", required=True, help="netlist of the ifswitch cell")
    parser.add_argument("--out", required=True, help="folder of the copy")
    args = parser.parse_args(argv)

    ports = {SWITCH: dacmodel.subckt_ports(Path(args.switch_netlist).read_text(), SWITCH)}
    text = CORE.read_text()

    # The IF current of tap k is then i(vmeter_ifp_xswk) - i(vmeter_ifn_xswk)
    # inside the core.
    for pin in IF_PINS:
        text, meters = dacmodel.meter_port(text, ports, cells=(SWITCH,), port=pin)
        if len(meters[SWITCH]) != dacmodel.TAPS:
            raise dacmodel.ModelError(f"{len(meters[SWITCH])} instances of {SWITCH} in the "
                                      f"core, expected {dacmodel.TAPS}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    dacmodel.write_copy(text, CORE, TOP, out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except dacmodel.ModelError as error:
        print(f"metered_ip.py: {error}", file=sys.stderr)
        sys.exit(1)
