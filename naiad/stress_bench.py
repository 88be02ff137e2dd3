"""Stress benches: every MOSFET's largest VGS, VGD and VDS over a run."""

import argparse
import sys
from pathlib import Path

from naiad import runner, stress

FULL_SCALE = 1.2


def adc_deck(env):
    """Power-up from a vdd ramp, then one conversion at +FS and one at -FS."""
    period = runner.CLOCK_PERIOD * 1e9
    ramp = 1000.0
    text, stop = runner.stimulus(float(env["vdd"]), float(env["vref"]), FULL_SCALE, 2, ramp=ramp)
    # the input steps to -FS in the track cycle of the second frame
    reset_end = ramp + 2.25 * period
    step = reset_end + 13.5 * period
    vip = f"Vip vip_src 0 pwl(0 {0.9 + FULL_SCALE / 2} {step:.2f}n {0.9 + FULL_SCALE / 2} {step + 5:.2f}n {0.9 - FULL_SCALE / 2})"
    vin = f"Vin vin_src 0 pwl(0 {0.9 - FULL_SCALE / 2} {step:.2f}n {0.9 - FULL_SCALE / 2} {step + 5:.2f}n {0.9 + FULL_SCALE / 2})"
    lines = [vip if line.startswith("Vip ") else vin if line.startswith("Vin ") else line for line in text.splitlines()]
    return "\n".join(lines), stop


def cells_deck(env):
    """A flip-flop and inverters of the logic, lightly loaded, driven by buffers."""
    vdd = float(env["vdd"])
    text = f"""
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 5n 0.3n 0.3n 24.7n 50n)
Vd d_src 0 pulse(0 {vdd} 17n 0.3n 0.3n 49.7n 100n)
Vr rst_src 0 pwl(0 0 3n 0 3.3n {vdd})
Xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
Xbd d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
Xbr rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xflop clk d rst_n 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xinv1 q 0 0 vdd vdd qb sky130_fd_sc_hd__clkinv_1
Xinv2 d 0 0 vdd vdd y1 sky130_fd_sc_hd__clkinv_1
Xinv3 y1 0 0 vdd vdd y2 sky130_fd_sc_hd__clkinv_1
Cqb qb 0 1f
Cy2 y2 0 1f
"""
    return text, 300.0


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
    head = f"""* naiad-sampler stress run
.include {env['header']}
.include {env['netlist']}
{runner.kit_cells(parents + body, env['netlist'])}
{parents}
{body}
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.spice").write_text(head)
    devices = stress.mosfets(stress.read_lines(str(folder / "circuit.spice")))
    nodes = sorted({node for _, d, g, s in devices for node in (d, g, s)} - {"0"})
    deck = f"""* naiad-sampler stress run
.include circuit.spice
* Gear and a 0.5 ns step ceiling, because trapezoidal ringing on the small
* internal nodes reads as false overshoot.
.options method=gear
.control
save {' '.join(f'v({node})' for node in nodes)}
tran 0.5n {stop:.3f}n
write stress.raw
.endc
.end
"""
    seconds = runner.run_all([(folder, deck)])
    voltage = stress.raw_voltages(str(folder / "stress.raw"))
    worst = stress.ranking(devices, voltage, 12)
    (folder / "stress.raw").unlink()
    print(f"{len(devices)} MOSFETs scanned, {len(nodes)} nodes, CPU time {seconds / 60:.2f} min")
    for value, where, pair in worst:
        print(f"  {value:.3f} V {pair} {where}")
    print(f"max_stress_v = {worst[0][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, stress.StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
