#!/usr/bin/env python3
# ============================================================================
# run.py: block runs of ricfir, then the real-number DAC model
# ============================================================================

import os
import re
import resource
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from ricfir import F_IF, F_S, aclr, dacmodel, evm, measure, modulator, wcdma

ROOT = Path.cwd()
BENCH = ROOT / "benches" / "model"
CORE = ROOT / "spice" / "ricfir_core.spice"
TOP = ROOT / "spice" / "ricfir.spice"
SOURCES = [ROOT / "rtl" / "ricfir_taps.sv", ROOT / "model" / "ricfir_vga.sv",
           ROOT / "model" / "ricfir_dac.sv", ROOT / "model" / "ricfir_model_tb.sv"]

FILL         = 48        # codes that fill the delay line before a window
TONE_SEED    = 1         # seed of tests/cases/tone_m3dbfs.txt
TONE_DBFS    = -3.0
WCDMA_SEED   = 1
WCDMA_DBFS   = -9.0
SAMPLES      = 2 ** 14
WCDMA_SAMPLES = 2 ** 17   # two seeds agree within 0.3 dB on ACLR (design notes 8.5)
DECIMATE     = 4         # model points averaged into one written point
DAC_NODES    = ("v(dac_p)", "v(dac_n)")

# ngspice goes on after many errors, so its log is searched as well.
LOG_FAULTS = re.compile(r"^\s*error\b|timestep too small|simulation interrupted|"
                        r"no such vector|bad syntax", re.I | re.M)


class BenchError(Exception):
    pass


# CPU seconds of each simulator run, by its log's name
COSTS = {}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, cwd, log):
    start = children_cpu()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    COSTS[Path(log).stem] = children_cpu() - start
    if result.returncode != 0:
        raise BenchError(f"{shlex.join(map(str, command))} exited with "
                         f"{result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def spice(name, folder, variables):
    """Write deck name with the run's paths filled in, run it, check its log."""
    text = (BENCH / f"{name}.sp").read_text()
    for key, value in variables.items():
        text = re.sub(r"\$" + key + r"\b", str(value), text)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = run(["ngspice", "-b", deck.name], folder, folder / f"{name}.log")
    fault = LOG_FAULTS.search(log)
    if fault:
        line = log[fault.start():].splitlines()[0].strip()
        raise BenchError(f"{name}.sp: '{line}' in {name}.log")


def instrument(folder, netlist):
    """Copy of the core with ammeters at the quad pins, and of the top level
    around it, with their includes. The top level then reads the copy."""
    cells = Path(netlist).read_text()
    ports = dacmodel.subckt_ports(cells, dacmodel.QUAD_CELL)
    supply_ports = {cell: dacmodel.subckt_ports(cells, cell) for cell in dacmodel.SUPPLY_CELLS}
    text, meters = dacmodel.meter_port(dacmodel.instrument_core(CORE.read_text(), ports),
                                       supply_ports)
    dacmodel.write_copy(text, CORE, TOP, folder)
    return meters


def supply_lines(meters):
    """Control lines of tone.sp that average each block's supply current in
    the window and write them to model_supply.txt, block by block."""
    saves, lines = [], []
    for cell, names in meters.items():
        branches = [f"v.xdut.xcore.{name}#branch" for name in names]
        saves += branches
        lines += [f"let i_{cell}={'+'.join(branches)}",
                  f"meas tran supply_{cell} avg i_{cell} from=$&t0 to=$&t1"]
    saves += ["vsup#branch", "vrf#branch"]
    lines += ["let i_core=-vsup#branch", "meas tran supply_core avg i_core from=$&t0 to=$&t1",
              "let i_vga=-vrf#branch", "meas tran supply_vga avg i_vga from=$&t0 to=$&t1"]
    blocks = list(meters) + ["core", "vga"]
    lines.append("echo " + " ".join(f"{block} $&supply_{block}" for block in blocks)
                 + " > model_supply.txt")
    return " ".join(saves), "\n".join(lines)


def supply_figures(folder, vdd):
    """Supply of each block in mA, and the core's and the chain's in mW."""
    words = (folder / "model_supply.txt").read_text().split()
    if len(words) % 2 or not words:
        raise BenchError("model_supply.txt is not block and current pairs")
    current = {words[index]: float(words[index + 1]) * 1e3 for index in range(0, len(words), 2)}
    for block in dacmodel.SUPPLY_CELLS + ("core", "vga"):
        if block not in current:
            raise BenchError(f"model_supply.txt has no {block}")
    figures = {f"supply_{block}_ma": value for block, value in current.items()}
    figures["supply_core_mw"] = current["core"] * vdd
    figures["chain_mw"] = (current["core"] + current["vga"]) * vdd
    return figures


def model(folder, vvp, name, codes, decimate, node="out"):
    path = folder / f"{name}_codes.txt"
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    out = folder / f"{name}_envelope.txt"
    log = run(["vvp", "-n", str(vvp), f"+codes={path}", f"+out={out}",
               f"+decimate={decimate}", f"+node={node}"], folder, folder / f"{name}_model.log")
    if f"{len(codes)} codes" not in log:
        raise BenchError(f"model did not read the {len(codes)} codes of {name}")
    return dacmodel.read_envelope(out, node)


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def parameters(folder):
    states = dacmodel.read_table(folder / "model_states.txt",
                                 ["i_ifp", "i_ifn", "v_ifp", "v_ifn"],
                                 rows=dacmodel.STATE_ROWS)
    shift = dacmodel.read_table(folder / "model_shift.txt", ["i_ifp", "v_ifp"], rows=3)
    tank_table = dacmodel.read_table(folder / "model_tank.txt", ["z_re", "z_im", "g_re", "g_im"])
    held = dacmodel.read_table(folder / "model_held.txt",
                               ["dac_p", "dac_n", "clk", "i_ifp", "i_ifn"])
    windows = [float(value) for value in (folder / "model_held_window.txt").read_text().split()]
    if len(windows) != 6:
        raise BenchError("model_held_window.txt does not hold six values")

    weights, levels = dacmodel.tap_weights(states)
    source = dacmodel.source_table(states)
    conductance = dacmodel.output_conductance(shift)
    tank = dacmodel.tank(tank_table["scale"], tank_table["z_re"] + 1j * tank_table["z_im"])
    vga = dacmodel.vga_gain(tank_table["scale"], tank_table["g_re"] + 1j * tank_table["g_im"])
    pole = dacmodel.envelope_pole(tank["resonance_hz"], tank["q"])
    timing = dacmodel.held_parameters(held, windows)
    values = dacmodel.model_parameters(weights, levels, conductance, source, timing, pole)
    values["vga"] = vga
    return values, tank, pole, timing


def side_table(folder):
    """Each quad side's gain against its current, from the sides run, with
    the share of the dumped current in each pin from the state sweep, and
    the figures: the gain of the smallest group against every tap's."""
    states = dacmodel.read_table(folder / "model_states.txt",
                                 ["i_ifp", "i_ifn", "v_ifp", "v_ifn"], rows=dacmodel.STATE_ROWS)
    share = dacmodel.dump_share(states)
    record = dacmodel.read_table(folder / "model_sides.txt",
                                 ["dac_p", "dac_n", "clk", "i_ifp", "i_ifn"])
    windows = [float(value) for value in (folder / "model_sides_window.txt").read_text().split()]
    if len(windows) != 3:
        raise BenchError("model_sides_window.txt does not hold three values")
    sides = dacmodel.side_gains(record, windows)
    figures = {"side_gain_low_db": 20 * np.log10(sides["magnitude"][0]),
               "side_phase_low_deg": float(np.degrees(sides["phase"][0])),
               "side_low_ma": sides["current"][0] * 1e3, "dump_share": share}
    return dacmodel.side_parameters(sides, share), figures


# The drive of the VGA's block run tops out at VGA_DRIVE times the largest
# DAC tank envelope that the model can make (every tap's current on one side,
# which the full-scale tone's bursts reach), and the table must reach
# VGA_REACH times it. Each pair of runs then gives one entry.
def vga_top(values):
    return dacmodel.VGA_DRIVE * dacmodel.largest_envelope(values)


def vga_stage(folder, values):
    columns = ["in_p", "in_n", "out_p", "out_n"]
    rows = (dacmodel.VGA_SETTLE + dacmodel.VGA_WINDOW) * dacmodel.VGA_POINTS + 1
    amplitude, gain, mix = [], [], []
    for index in range(len(dacmodel.vga_levels())):
        runs = [dacmodel.read_table(folder / f"model_vga_run{index}_{sign}.txt", columns, rows=rows)
                for sign in ("plus", "minus")]
        entry = dacmodel.vga_run(*runs)
        amplitude.append(entry[0])
        gain.append(entry[1])
        mix.append(entry[2])

    tank_table = dacmodel.read_table(folder / "model_vga_tank.txt", ["z_re", "z_im"])
    tank = dacmodel.tank(tank_table["scale"], tank_table["z_re"] + 1j * tank_table["z_im"])
    pole = dacmodel.envelope_pole(tank["resonance_hz"], tank["q"])
    table = dacmodel.vga_table(amplitude, gain, mix, dacmodel.point_response(pole, -F_IF))

    # AM-AM and AM-PM at the carrier, output tank included, for the datasheet
    gain = np.asarray(gain)
    phase = np.degrees(np.unwrap(np.angle(gain) - np.angle(gain[0])))
    np.savetxt(folder / "model_vga_curve.txt",
               np.column_stack([table["amplitude"], 20 * np.log10(np.abs(gain)), phase]),
               fmt="%.8e", header="dac_amplitude_v gain_db phase_deg (VGA block run, code 0)")

    reach = dacmodel.VGA_REACH * dacmodel.largest_envelope(values)
    if not table["amplitude"][-1] >= reach:
        raise BenchError(f"VGA table ends at {table['amplitude'][-1]:.4f} V, under "
                         f"{dacmodel.VGA_REACH:g} times the largest DAC envelope ({reach:.4f} V)")
    return table, tank, pole


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def full_scale(folder, vvp, table):
    """Carrier of the full-scale tone on the model and on the transistors,
    at the output and at the DAC tank, and the VGA's loss in the model
    against the table's small-signal gain.

    The DAC tank figures tell the DAC's part of the error from the VGA's.
    """
    codes = np.tile([1, 0, -1, 0], (FILL + 16) // 4)
    decimate, first, envelope = model(folder, vvp, "full_scale", codes, 1)
    window = dacmodel.envelope_window(envelope, first, decimate, FILL + 0.5, 4)
    model_dbm = dacmodel.carrier_dbm(window, 1)
    decimate, first, envelope = model(folder, vvp, "full_scale_dac", codes, 1, node="dac")
    dac_window = dacmodel.envelope_window(envelope, first, decimate, FILL + 0.5, 4)
    model_dac_dbm = dacmodel.carrier_dbm(dac_window, 1)
    small_signal_db = 20 * np.log10(abs(table["small_signal"]))

    t0 = float((folder / "model_tone_window.txt").read_text().split()[0])
    record = measure.read_record(folder / "model_tone.txt",
                                 [measure.PLUS, measure.MINUS] + list(DAC_NODES))
    transistor_dbm = measure.rf_figures(record, t0, 1)["carrier_dbm"]
    transistor_dac_dbm = measure.rf_figures(record, t0, 1, *DAC_NODES)["carrier_dbm"]
    return {"carrier_dbm": model_dbm, "transistor_carrier_dbm": transistor_dbm,
            "carrier_error_db": abs(model_dbm - transistor_dbm),
            "dac_carrier_error_db": abs(model_dac_dbm - transistor_dac_dbm),
            "transistor_vga_gain_db": transistor_dbm - transistor_dac_dbm,
            "vga_loss_db": small_signal_db - (model_dbm - model_dac_dbm),
            "transistor_vga_loss_db": small_signal_db - (transistor_dbm - transistor_dac_dbm),
            "dac_peak_v": float(np.max(np.abs(dac_window)))}


def modulated_tone(folder, vvp, weights):
    """Out-of-band suppression of the modulated tone against one ideal tap.

    The window is timed against the FIR of the measured weights, so that a
    tap of the wrong sign still gives a figure.
    """
    codes = modulator.tone(TONE_DBFS, FILL + SAMPLES + 4, TONE_SEED)
    decimate, first, envelope = model(folder, vvp, "tone", codes, DECIMATE)
    window = dacmodel.envelope_window(envelope, first, decimate, FILL + 0.5, SAMPLES)
    units = weights / np.mean(np.abs(weights))
    figures = dacmodel.suppression_figures(window, codes, FILL, SAMPLES, units)
    return {name: figures[name] for name in
            ("oob_suppression_db", "oob_lower_db", "oob_upper_db", "window_offset_samples")}


def wcdma_signal(folder, vvp, samples):
    """ACLR at 5 and 10 MHz and EVM of the W-CDMA-like signal, and its
    envelope for the datasheet."""
    codes = wcdma.codes(FILL + samples + 4, WCDMA_SEED, dbfs_rms=WCDMA_DBFS)
    decimate, first, envelope = model(folder, vvp, "wcdma", codes, DECIMATE)
    window = dacmodel.envelope_window(envelope, first, decimate, FILL + 0.5, samples)
    per_sample = dacmodel.STEPS // decimate
    try:
        ratios = aclr.aclr(window, F_S * per_sample, -F_IF)
        second = aclr.aclr(window, F_S * per_sample, -F_IF, aclr.SECOND_OFFSET_HZ)
    except ValueError as error:
        raise BenchError(f"ACLR: {error}") from None

    # the carrier below fLO is the lower sideband, so the chips come back mirrored
    chips = wcdma.code_chips(len(codes), WCDMA_SEED)
    try:
        quality = evm.evm(window, F_S * per_sample, chips, -F_IF, mirrored=True)
    except ValueError as error:
        raise BenchError(f"EVM: {error}") from None

    # each written point is the mean of decimate model points
    centre = (decimate - 1) / 2 / dacmodel.STEPS
    time = (FILL + 0.5 + centre + np.arange(len(window)) / per_sample) / F_S
    np.savetxt(folder / "model_wcdma.txt", np.column_stack([time, window.real, window.imag]),
               fmt="%.12e", header="time_s envelope_re_v envelope_im_v (envelope about fLO, model)")
    return {"acpr_dbc": float(ratios["worst_dbc"]), "acpr_lower_dbc": float(ratios["lower_dbc"]),
            "acpr_upper_dbc": float(ratios["upper_dbc"]),
            "aclr2_dbc": float(second["worst_dbc"]), "aclr2_lower_dbc": float(second["lower_dbc"]),
            "aclr2_upper_dbc": float(second["upper_dbc"]), "evm_pct": quality["evm_pct"]}


def block_figures(values, tank, pole, timing, carrier_dbm):
    ratio = tank["z_carrier"] / tank["z_lo"]
    one_pole = dacmodel.envelope_response(pole, -F_IF)
    feed_w = abs(values["vga_lo"] * values["feed"]) ** 2 / (2 * measure.LOAD_OHMS)
    return {
        "it_ma":                        float(np.sum(np.abs(values["weights"])) * 1e3),
        "held_if_ma":                   timing["held_a"] * 1e3,
        "held_drift_pct":               timing["drift"] * 100,
        "output_conductance_pct_per_v": values["conductance"] * 100,
        "switch_delay_ns":              timing["delay_s"] * 1e9,
        "conversion_gain_ohm":          abs(values["gain"]),
        "lo_feedthrough_dbc":           10 * np.log10(feed_w / 1e-3) - carrier_dbm,
        "tank_resonance_mhz":           tank["resonance_hz"] / 1e6,
        "tank_q":                       tank["q"],
        "tank_error_db":                20 * np.log10(abs(one_pole) / abs(ratio)),
        "vga_gain_db":                  20 * np.log10(abs(values["vga"])),
        "dac_common_db":                20 * np.log10(abs(timing["common"])),
    }


def stage_figures(table, tank):
    return {
        "vga_table_gain_db":      20 * np.log10(abs(table["small_signal"])),
        "vga_table_top_v":        float(table["amplitude"][-1]),
        "out_tank_resonance_mhz": tank["resonance_hz"] / 1e6,
        "out_tank_q":             tank["q"],
    }


ORDER = ["oob_suppression_db", "acpr_dbc", "carrier_error_db", "carrier_dbm",
         "transistor_carrier_dbm", "dac_carrier_error_db", "transistor_vga_gain_db",
         "acpr_lower_dbc", "acpr_upper_dbc", "oob_lower_db", "oob_upper_db",
         "window_offset_samples", "it_ma", "held_if_ma", "held_drift_pct",
         "output_conductance_pct_per_v", "switch_delay_ns", "conversion_gain_ohm",
         "lo_feedthrough_dbc", "tank_resonance_mhz", "tank_q", "tank_error_db", "vga_gain_db",
         "supply_bias_ma", "supply_lobuf_ma", "supply_ifswitch_ma", "supply_tank_ma",
         "supply_core_ma", "supply_vga_ma", "supply_core_mw", "chain_mw",
         "vga_loss_db", "transistor_vga_loss_db", "vga_table_gain_db", "vga_table_top_v",
         "dac_peak_v", "out_tank_resonance_mhz", "out_tank_q", "dac_common_db",
         "aclr2_dbc", "aclr2_lower_dbc", "aclr2_upper_dbc", "evm_pct",
         "side_gain_low_db", "side_phase_low_deg", "side_low_ma", "dump_share"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    wcdma_samples = float(os.environ.get("SIGNOFF_WCDMA_SAMPLES", WCDMA_SAMPLES))
    if wcdma_samples != int(wcdma_samples) or wcdma_samples < SAMPLES or wcdma_samples % 4:
        print(f"model: wcdma_samples={wcdma_samples:g}, need a multiple of 4 and at "
              f"least {SAMPLES}", file=sys.stderr)
        return 1

    try:
        saves, measures = supply_lines(instrument(folder, netlist))
        variables = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                     "SIGNOFF_DIR": folder, "ROOT": ROOT,
                     "SUPPLY_SAVES": saves, "SUPPLY_MEASURES": measures,
                     "SIDE_GROUPS": len(dacmodel.SIDE_GROUPS), "SIDE_DRIVE": dacmodel.side_drive()}
        for deck in ("static", "held", "sides", "tone"):
            spice(deck, folder, variables)
        values, tank, pole, timing = parameters(folder)
        sides, side_figures = side_table(folder)
        values.update(sides)

        common = dacmodel.common_drive(timing["common"])
        variables.update({"VGA_TOP": f"{vga_top(values):.6e}",
                          "VGA_COMMON_RE": f"{common.real:.6e}",
                          "VGA_COMMON_IM": f"{common.imag:.6e}",
                          "VGA_SETTLE": dacmodel.VGA_SETTLE, "VGA_WINDOW": dacmodel.VGA_WINDOW,
                          "VGA_POINTS": dacmodel.VGA_POINTS,
                          "VGA_LEVELS": " ".join(f"{level:.6f}" for level in dacmodel.vga_levels())})
        spice("vga_table", folder, variables)
        table, out_tank, out_pole = vga_stage(folder, values)
        values["vga_lo"] = table["magnitude"][0] * np.exp(1j * table["phase"][0])

        command = "benches/model/run.py at corner " + os.environ.get("SIGNOFF_CORNER", "?")
        dacmodel.write_parameters(folder / "ricfir_dac_params.svh", values, command)
        dacmodel.write_vga_parameters(folder / "ricfir_vga_params.svh", table,
                                      dacmodel.point_pole(out_pole), command)
        vvp = folder / "ricfir_model.vvp"
        run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(vvp)]
            + [str(path) for path in SOURCES], folder, folder / "iverilog.log")

        result = full_scale(folder, vvp, table)
        result.update(modulated_tone(folder, vvp, values["weights"]))
        result.update(wcdma_signal(folder, vvp, int(wcdma_samples)))
        result.update(block_figures(values, tank, pole, timing, result["carrier_dbm"]))
        result.update(stage_figures(table, out_tank))
        result.update(side_figures)
        result.update(supply_figures(folder, float(os.environ["SIGNOFF_VDD"])))
    except (BenchError, dacmodel.ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in ORDER:
        print(f"{name} = {result[name]:.4f}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model: {children_cpu():.0f} CPU s in simulators, "
          f"{own.ru_utime + own.ru_stime:.0f} CPU s in Python", file=sys.stderr)
    print("model: CPU s by run: " + ", ".join(f"{name} {cost:.1f}" for name, cost in COSTS.items()),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
