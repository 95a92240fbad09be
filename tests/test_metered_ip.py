# ==============================================================================
# test_metered_ip.py  Copy of the IP with ammeters on the taps' IF paths
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "inc" / "metered_ip.py"
SWITCH = ".subckt ifswitch vdd vss vsw clk p n d tap ifp ifn units=1\n.ends ifswitch\n"


def run(tmp_path, switch=SWITCH):
    netlist = tmp_path / "ifswitch.spice"
    netlist.write_text(switch)
    out = tmp_path / "ip"
    result = subprocess.run([sys.executable, str(SCRIPT), "--switch-netlist", str(netlist),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    return result, out


def test_every_tap_gets_a_meter_on_each_if_path(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    core = (out / "ricfir_core.spice").read_text()
    for k in range(20):
        assert f"vmeter_ifp_xsw{k} ifp ifp_xsw{k} 0" in core
        assert f"vmeter_ifn_xsw{k} ifn ifn_xsw{k} 0" in core
        line = re.search(rf"^xsw{k} .*$", core, re.M)[0]
        assert f" tap{k} ifp_xsw{k} ifn_xsw{k} ifswitch" in line
    assert len(re.findall(r"^vmeter_", core, re.M)) == 40
    assert (out / "ricfir.spice").read_text() == (ROOT / "spice" / "ricfir.spice").read_text()
    assert (out / "ricfir_units.spice").exists()


def test_switch_without_an_if_pin_fails(tmp_path):
    result, out = run(tmp_path, SWITCH.replace(" ifn units", " units"))
    assert result.returncode == 1
    assert "ifswitch has 9 ports" in result.stderr
    assert not (out / "ricfir_core.spice").exists()
