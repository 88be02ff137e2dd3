"""Stress benches: every MOSFET's largest VGS, VGD and VDS over a run."""

import argparse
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
    lines = [vip if line.startswith("Vip ") else vin if line.startswith("Vin ") else line for line in text.splitlines()]
    return "\n".join(lines), stop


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("circuit", choices=["adc", "cells"])
    args = parser.parse_args(argv)
    env = runner.environment()
    folder = Path(env["dir"]) / args.circuit

    if args.circuit == "adc":
        body, stop = adc_deck(env)
        parents = runner.parent_text()
    else:
        body, stop = cells_deck(env)
        parents = ""
    runner.check_kit_cells(parents + body, env["netlist"])
    head = f"""* naiad-sampler stress run
.include {env['header']}
.include {env['netlist']}
{parents}
{body}
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.spice").write_text(head)
    devices = [device for device in stress.mosfets(stress.read_lines(str(folder / "circuit.spice"))) if device[0].startswith(SCANNED[args.circuit])]
    if not devices:
        raise stress.StressError("no MOSFET of the IP found")
    nodes = sorted({node for _, d, g, s in devices for node in (d, g, s)} - {"0"})
    if args.circuit == "adc":
        nodes = sorted(set(nodes) | {"eoc", *runner.CODE_BITS})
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
    seconds = runner.run_all([(folder, deck)])
    voltage = stress.raw_voltages(str(folder / "stress.raw"))
    worst = stress.ranking(devices, voltage, 12)
    print(f"{len(devices)} MOSFETs scanned, {len(nodes)} nodes, CPU time {seconds / 60:.2f} min")
    for value, where, pair in worst:
        print(f"  {value:.3f} V {pair} {where}")
    print(f"max_stress_v = {worst[0][0]:.4f}")
    if args.circuit == "adc":
        rail = runner.RAIL_PER_VREF * float(env["vref"])
        codes = runner.codes_at_eoc(voltage("time"), voltage("eoc"), np.column_stack([voltage(bit) for bit in runner.CODE_BITS]), rail)
        if len(codes) != 2:
            raise runner.RunError(f"{len(codes)} codes for 2 frames")
        print(f"codes {codes[0]} at {FULL_SCALE:+.2f} V and {codes[1]} at {OVER_RANGE:+.2f} V")
        print(f"overrange_code = {codes[1]}")
    (folder / "stress.raw").unlink()


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, stress.StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
