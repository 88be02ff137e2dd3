"""Stress benches: every MOSFET's largest VGS, VGD and VDS over a run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from naiad import runner, stress

FULL_SCALE = 1.2
OVER_RANGE = -1.1 * FULL_SCALE


def adc_deck(env):
    """Power-up from a one-period vdd ramp, a frame at +FS, then one 10 % beyond -FS."""
    period = runner.CLOCK_PERIOD * 1e9
    ramp = period
    text, stop = runner.stimulus(float(env["vdd"]), float(env["vref"]), FULL_SCALE, 2, ramp=ramp)
    # the input steps in the track cycle of the second frame
    reset_end = ramp + 2.25 * period
    step = reset_end + 13.5 * period
    high, low = 0.9 + FULL_SCALE / 2, 0.9 + OVER_RANGE / 2
    vip = f"Vip vip_src 0 pwl(0 {high} {step:.2f}n {high} {step + 5:.2f}n {low})"
    vin = f"Vin vin_src 0 pwl(0 {1.8 - high} {step:.2f}n {1.8 - high} {step + 5:.2f}n {1.8 - low})"
    return replace_sources(text, {"Vip": vip, "Vin": vin}), stop


# vref after vdd
# The reference may come up after the supply. Both rails then float on
# leakage until it arrives, and rst_n rises only once it has settled.
VREF_DELAY_NS = 1000
VREF_RISE_NS = 20
VREF_SETTLE_NS = 200


def vref_late_deck(env):
    """Power-up with vref 1 us after the vdd ramp, then one frame at +FS."""
    period = runner.CLOCK_PERIOD * 1e9
    ramp = period
    vdd, vref = float(env["vdd"]), float(env["vref"])
    text, stop = runner.stimulus(vdd, vref, FULL_SCALE, 1, ramp=ramp)
    arrival = ramp + VREF_DELAY_NS
    # whole cycles of delay keep the reset's clock phase of the other runs
    delay = period * math.ceil((VREF_DELAY_NS + VREF_RISE_NS + VREF_SETTLE_NS) / period)
    reset_end = ramp + 2.25 * period + delay
    sources = {
        "Vref": f"Vref vref_src 0 pwl(0 0 {arrival:.2f}n 0 {arrival + VREF_RISE_NS:.2f}n {vref})",
        "Vrst": f"Vrst rst_src 0 pwl(0 0 {reset_end:.4f}n 0 {reset_end + 1:.4f}n {vdd})",
    }
    return replace_sources(text, sources), stop + delay


def replace_sources(text, sources):
    """`text` with each source line named in `sources` swapped for its new line."""
    lines = text.splitlines()
    for name, line in sources.items():
        found = [index for index, old in enumerate(lines) if old.startswith(name + " ")]
        if len(found) != 1:
            raise runner.RunError(f"{len(found)} lines of source {name} in the stimulus")
        lines[found[0]] = line
    return "\n".join(lines)


def cells_deck(env):
    """A flip-flop and inverters of the logic on the logic rail, lightly loaded.

    The clock, data and reset come in through pin receivers, as in the product.
    """
    vdd = float(env["vdd"])
    text = f"""
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {env['vref']}
Rref vref_src vref 10
Xldo vdd vref vddl logic_good 0 logic_ldo
Vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
Vd d_src 0 pulse(0 {vdd} 17n 1n 1n 49n 100n)
Vr rst_src 0 pwl(0 0 3n 0 4n {vdd})
Rclk clk_src clk_pin {runner.PIN_SOURCE_OHMS}
Rd d_src d_pin {runner.PIN_SOURCE_OHMS}
Rr rst_src rst_pin {runner.PIN_SOURCE_OHMS}
Xrclk clk_pin clk vddl 0 pin_receiver
Xrd d_pin d vddl 0 pin_receiver
Xrr rst_pin rst_n vddl 0 pin_receiver
Xflop clk d rst_n 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1
Xinv1 q 0 0 vddl vddl qb sky130_fd_sc_hd__clkinv_1
Xinv2 d 0 0 vddl vddl y1 sky130_fd_sc_hd__clkinv_1
Xinv3 y1 0 0 vddl vddl y2 sky130_fd_sc_hd__clkinv_1
Cqb qb 0 1f
Cy2 y2 0 1f
"""
    return text, 300.0


# step ceiling of the stress run
STEP_CEILING_NS = 1

# ngspice drops a save line of about 1100 arguments and then saves every node
SAVES_PER_LINE = 100


def save_lines(nodes):
    """Save commands for `nodes`, split into lines that ngspice accepts."""
    vectors = [f"v({node})" for node in nodes]
    return "\n".join("save " + " ".join(vectors[start:start + SAVES_PER_LINE]) for start in range(0, len(vectors), SAVES_PER_LINE))


# devices that each run scans: the IP, never the bench's own
SCANNED = {"adc": ("xadc.",), "cells": ("xflop.", "xinv1.", "xinv2.", "xinv3.")}


def scan_deck(folder, body, stop, parents, env, scanned, extra_nodes=()):
    """Deck of one stress run and the devices that it scans."""
    runner.check_kit_cells(parents + body, env["netlist"])
    head = f"""* naiad-sampler stress run
.include {env['header']}
.include {env['netlist']}
{parents}
{body}
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.spice").write_text(head)
    devices = [device for device in stress.mosfets(stress.read_lines(str(folder / "circuit.spice"))) if device[0].startswith(scanned)]
    if not devices:
        raise stress.StressError("no MOSFET of the IP found")
    nodes = sorted(({node for _, d, g, s in devices for node in (d, g, s)} | set(extra_nodes)) - {"0"})
    deck = f"""* naiad-sampler stress run
.include circuit.spice
* Gear, because trapezoidal ringing on the small internal nodes reads as
* false overshoot. A 1 ns ceiling read within 8 mV of a 0.5 ns one at tt in
* 70 % of its CPU time (failure note "Conversion run over its CPU budget").
.options method=gear
.control
{save_lines(nodes)}
tran 0.5n {stop:.3f}n 0 {STEP_CEILING_NS}n
write stress.raw
.endc
.end
"""
    return deck, devices, len(nodes)


def report(label, devices, voltage, count):
    worst = stress.ranking(devices, voltage, 12)
    print(f"{label}: {len(devices)} MOSFETs scanned, {count} nodes")
    for value, where, pair in worst:
        print(f"  {value:.3f} V {pair} {where}")
    return worst[0][0]


def read_codes(voltage, rail):
    return runner.codes_at_eoc(voltage("time"), voltage("eoc"), np.column_stack([voltage(bit) for bit in runner.CODE_BITS]), rail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("circuit", choices=["adc", "cells"])
    args = parser.parse_args(argv)
    env = runner.environment()
    base = Path(env["dir"])

    if args.circuit == "cells":
        body, stop = cells_deck(env)
        runs = [("cells", base / "cells", body, stop, "")]
    else:
        parents = runner.parent_text()
        body, stop = adc_deck(env)
        late_body, late_stop = vref_late_deck(env)
        runs = [("ramp", base / "adc", body, stop, parents), ("vref_late", base / "adc_vref_late", late_body, late_stop, parents)]
    extra = {"eoc", *runner.CODE_BITS} if args.circuit == "adc" else set()

    jobs, scans = [], []
    for label, folder, text, end, parents in runs:
        deck, devices, count = scan_deck(folder, text, end, parents, env, SCANNED[args.circuit], extra)
        jobs.append((folder, deck))
        scans.append((label, folder, devices, count))
    seconds = runner.run_all(jobs)
    print(f"CPU time {seconds / 60:.2f} min")

    worst = 0.0
    codes = {}
    rail = runner.RAIL_PER_VREF * float(env["vref"])
    for label, folder, devices, count in scans:
        voltage = stress.raw_voltages(str(folder / "stress.raw"))
        worst = max(worst, report(label, devices, voltage, count))
        if args.circuit == "adc":
            codes[label] = read_codes(voltage, rail)
        (folder / "stress.raw").unlink()
    print(f"max_stress_v = {worst:.4f}")

    if args.circuit == "adc":
        if len(codes["ramp"]) != 2:
            raise runner.RunError(f"{len(codes['ramp'])} codes for 2 frames after the vdd ramp")
        if len(codes["vref_late"]) != 1:
            raise runner.RunError(f"{len(codes['vref_late'])} codes for 1 frame with vref late")
        first, over = codes["ramp"]
        late = codes["vref_late"][0]
        print(f"codes {first} at {FULL_SCALE:+.2f} V and {over} at {OVER_RANGE:+.2f} V after the vdd ramp")
        print(f"code {late} at {FULL_SCALE:+.2f} V in the first frame with vref {VREF_DELAY_NS} ns after the vdd ramp")
        print(f"overrange_code = {over}")
        print(f"vref_late_code_error = {abs(late - first)}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, stress.StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
