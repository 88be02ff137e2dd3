"""Whole-ADC transistor runs for the command benches."""

import fcntl
import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

PARENTS = ("spice/naiad_adc.spice", "spice/comparator.spice", "spice/sar_logic.spice", "spice/cdac.spice")
CLOCK_PERIOD = 1 / 6e6
CYCLES_PER_FRAME = 12
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset filetype=binary\n"


class RunError(RuntimeError):
    pass


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in needed}


def parent_text(root="."):
    """Subcircuits above the listed cells, without their includes of the cells."""
    parts = []
    for name in PARENTS:
        text = Path(root, name).read_text()
        parts.append(re.sub(r"(?im)^\.include\s.*$", "", text))
    return "\n".join(parts)


def check_kit_cells(text, netlist):
    """Fail when a standard cell that `text` uses is missing from signoff's netlist.

    Every kit cell must come extracted from its layout through a [[cell]] entry
    of the configuration, because the kit's own SPICE has no junction areas.
    """
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    wanted = {name.lower() for name in re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text)}
    missing = sorted(wanted - have)
    if missing:
        raise RunError("standard cells missing from the netlist: " + ", ".join(missing))


# Each pin is driven from a vdd-level source with 1 ns edges through this
# resistance, as by a driver on the same supply.
PIN_SOURCE_OHMS = 50

# the analog blocks and the outputs run from vdda at 4/3 of vref, the logic
# from vddl at 9/8 of vref
RAIL_PER_VREF = 4 / 3
LOGIC_RAIL_PER_VREF = 9 / 8
CODE_BITS = [f"code{k}" for k in range(9, -1, -1)]

# Gear, a truncation tolerance of 3 and a 2 ns step ceiling. At the default
# trtol of 7 the sampled value at ff_hot was 0.5 mV off and the latch took a
# wrong decision on 11 mV at its input, so a level moved by two codes; trtol
# 3, 2 and 1 agree within 0.05 mV. With the default, a 2 ns ceiling let the
# frame start a cycle late at ss_cold and a 5 ns one let a flip-flop change
# state before its clock edge, and a reltol of 2e-3 moved a code by one
# (failure note "Conversion run over its CPU budget"). At ss_cold a 2 ns
# ceiling let the StrongARM's latch nodes swap within one step after a
# decision had held for 92 ns, so the ceiling is 1 ns (failure note "A latch
# flipped by the time step at ss_cold").
TRUNCATION_TOLERANCE = 3
STEP_CEILING_NS = 1


def stimulus(vdd, vref, differential, frames, ramp=None):
    """Supplies, clock, reset, start and the input of one run.

    With `ramp`, vdd rises from zero in that many ns and rst_n is held low for
    two cycles after the ramp's end; otherwise vdd is steady from the start.
    """
    period = CLOCK_PERIOD * 1e9
    ramp_end = ramp or 0.0
    reset_end = ramp_end + 2 * period + 0.25 * period
    vip = 0.9 + differential / 2
    vin = 0.9 - differential / 2
    if ramp:
        supply = f"Vdd vdd_src 0 pwl(0 0 {ramp}n {vdd})"
    else:
        supply = f"Vdd vdd_src 0 {vdd}"
    # start is taken at the first edge after reset and eoc rises 13.5 cycles
    # later, so the run ends a quarter cycle after the last eoc rises
    stop = reset_end + (frames * CYCLES_PER_FRAME + 2) * period
    lines = f"""
* supplies through their bench impedances
{supply}
Rdd vdd_src vdd 0.5
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10

* pins, each from a vdd-level source through its driver resistance
Vclk clk_src 0 pulse(0 {vdd} {period / 2:.4f}n 1n 1n {period / 2 - 1:.4f}n {period:.4f}n)
Vrst rst_src 0 pwl(0 0 {reset_end:.4f}n 0 {reset_end + 1:.4f}n {vdd})
Vstart start_src 0 {vdd}
Rclk clk_src clk {PIN_SOURCE_OHMS}
Rrst rst_src rst_n {PIN_SOURCE_OHMS}
Rstart start_src start {PIN_SOURCE_OHMS}

* input through the 1 kohm source
Vip vip_src 0 {vip:.6f}
Vin vin_src 0 {vin:.6f}
Rsp vip_src vip 1k
Rsn vin_src vin 1k

* device under test, outputs loaded by a register input each
Xadc vip vin vref clk rst_n start code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd vss naiad_adc
"""
    for bit in range(10):
        lines += f"Cl{bit} code{bit} vss 5f\n"
    lines += "Cleoc eoc vss 5f\n"
    return lines, stop


def deck(env, differential, frames, saves, extra_control="", ramp=None, root="."):
    text, stop = stimulus(float(env["vdd"]), float(env["vref"]), differential, frames, ramp)
    parents = parent_text(root)
    check_kit_cells(parents + text, env["netlist"])
    return f"""* naiad-sampler transistor run
.include {env['header']}
.include {env['netlist']}
{parents}
{text}
* Gear integration: the trapezoidal method rings on the isolated latch nodes
* of the flip-flops at each clock edge, and at ff_hot that ringing flipped a
* step flag on a falling edge (failure note "A step flag flips on a falling
* clock edge" in doc/failures).
.options method=gear trtol={TRUNCATION_TOLERANCE}
.control
save {' '.join(saves)}
tran 1n {stop:.3f}n 0 {STEP_CEILING_NS}n
{extra_control}
.endc
.end
""", stop


def runs_at_once():
    """Most ngspice runs that one command bench starts side by side.

    CI sets NAIAD_RUNS_AT_ONCE to one more than its spare cores, and the spare
    cores then decide. Each whole-ADC run holds about 1.4 GB.
    """
    cores = len(os.sched_getaffinity(0))
    value = os.environ.get("NAIAD_RUNS_AT_ONCE")
    if value is None:
        return max(1, min(4, cores))
    if not value.isdigit() or int(value) < 1:
        raise RunError(f"NAIAD_RUNS_AT_ONCE is {value!r}, not a count")
    return min(int(value), cores)


class SpareCores:
    """Cores that the command benches of one CI run share beyond their own.

    NAIAD_SPARE_CORES names a folder with one file a spare core, and a run
    holds a core while it holds the lock of its file. Each bench runs its first
    ngspice on its own signoff slot and every further one on a spare core, so
    a bench left alone at the end of a run takes every core that has come free.
    """

    def __init__(self):
        folder = os.environ.get("NAIAD_SPARE_CORES")
        self.files = []
        if folder:
            self.files = sorted(Path(folder).glob("core*"))
            if not self.files:
                raise RunError(f"NAIAD_SPARE_CORES names {folder}, which holds no core files")
        self.held = {}

    def take(self):
        """A lock on a free spare core, or None when every one is held."""
        for path in self.files:
            if path in self.held:
                continue
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            self.held[path] = handle
            return path
        return None

    def give(self, path):
        if path is not None:
            self.held.pop(path).close()


# seconds between looks for a spare core while runs wait
SPARE_POLL_SECONDS = 2


def run_all(jobs):
    """Run (folder, deck text) pairs side by side, one ngspice each; CPU seconds of all."""
    limit = runs_at_once()
    spare = SpareCores()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    waiting = list(jobs)
    running = []
    failures = []
    while waiting or running:
        while waiting and len(running) < limit:
            core = None
            if running and spare.files:
                core = spare.take()
                if core is None:
                    break
            folder, text = waiting.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            (folder / "run.spice").write_text(text)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((folder, log, process, core))
        # The first run to end frees its core. While runs wait for a spare
        # core, look again every few seconds; signoff's `minutes` bounds the
        # whole command, so there is no clock of our own.
        if waiting and spare.files and len(running) < limit:
            pid, status = os.waitpid(-1, os.WNOHANG)
            if pid == 0:
                time.sleep(SPARE_POLL_SECONDS)
                continue
        else:
            pid, status = os.wait()
        index = next((k for k, (_, _, process, _) in enumerate(running) if process.pid == pid), None)
        if index is None:
            continue
        folder, log, process, core = running.pop(index)
        spare.give(core)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        if code != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small|too many args", text):
            failures.append(f"{folder.name}: exit {code}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if failures:
        raise RunError("ngspice failed: " + "; ".join(failures))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_table(path, columns):
    """wrdata output: time and value pairs for each vector; returns time and a (points, columns) array."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise RunError(f"{path}: expected {columns} vectors")
    return data[:, 0], data[:, 1::2]


def codes_at_eoc(time_axis, eoc, bits, rail):
    """Codes at each rising eoc's mid-rail crossing, as a host captures them (MSB first in `bits`, outputs swinging 0 to `rail`)."""
    high = eoc > rail / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    codes = []
    for index in rising:
        fraction = (rail / 2 - eoc[index]) / (eoc[index + 1] - eoc[index])
        when = time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])
        levels = [np.interp(when, time_axis, bit) for bit in bits.T]
        if any(abs(level - rail / 2) < rail * 0.3 for level in levels):
            raise RunError(f"a code bit is between the rails at {when * 1e9:.1f} ns")
        codes.append(sum(1 << (len(levels) - 1 - k) for k, level in enumerate(levels) if level > rail / 2))
    return codes
