"""Stock ORFS flow of the SAR logic, timed at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")

STA_SCRIPT = """\
read_liberty {{{liberty}}}
read_verilog {{{netlist}}}
link_design sar_logic
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
puts "naiad setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "naiad hold [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


class Failure(Exception):
    pass


def tool_environment(work):
    # KLayout, Qt and Yosys write into HOME, so they get one in the work folder.
    home = work / "home"
    runtime = work / "runtime"
    home.mkdir(exist_ok=True)
    runtime.mkdir(mode=0o700, exist_ok=True)
    return {**os.environ, "HOME": str(home), "XDG_RUNTIME_DIR": str(runtime)}


def run(command, work, log_name):
    log = work / log_name
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=tool_environment(work), stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Failure(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def make_command(work, *goals):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={os.environ.get('NAIAD_RUNS_AT_ONCE', '2')}", *goals]


def flow_variables(work, names):
    text = run(make_command(work, *(f"print-{name}" for name in names)), work, "variables.log")
    found = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise Failure(f"the flow does not set {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


def existing(path):
    if not path.is_file():
        raise Failure(f"missing {path}")
    return path


def metric(json_path, key):
    value = json.loads(existing(json_path).read_text()).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
        raise Failure(f"no count {key} in {json_path}")
    return int(value)


def violations(variables):
    # We count detailed-routing DRC markers, nets still breaking the antenna
    # rule after repair, max slew, capacitance and fanout violators at finish,
    # and KLayout DRC markers on the final GDS.
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    route_text = existing(reports / "5_route_drc.rpt").read_text()
    route = len(re.findall(r"^\s*violation type", route_text, re.MULTILINE))

    existing(reports / "drt_antennas.log")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

    electrical = sum(metric(logs / "6_report.json", f"finish__timing__drv__{kind}")
                     for kind in ("max_slew", "max_cap", "max_fanout"))

    drc_path = existing(reports / "6_drc.lyrdb")
    try:
        items = ElementTree.parse(drc_path).getroot().find("items")
    except ElementTree.ParseError as error:
        raise Failure(f"unreadable {drc_path}: {error}")
    if items is None:
        raise Failure(f"no item list in {drc_path}")
    klayout = len(items.findall("item"))

    print(f"flow: route DRC {route}, antenna nets {antenna}, slew/cap/fanout {electrical}, KLayout DRC {klayout}")
    return route + antenna + electrical + klayout


def slacks(work, corner, liberty, results):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=existing(results / "6_final.v"),
                                        sdc=SDC, spef=existing(results / "6_final.spef")))
    text = run(["sta", "-no_init", "-exit", str(script)], work, f"sta_{corner}.log")
    found = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^naiad {kind} (\S+)$", text, re.MULTILINE)
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        # an unconstrained design reports an infinite slack
        if not abs(value) < 1e6:
            raise Failure(f"no {kind} slack at {corner}, see {work / f'sta_{corner}.log'}")
        found[kind] = match.group(1)
    return found


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise Failure(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    variables = flow_variables(work, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                      "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    if variables["CORNERS"].split() != list(CORNERS):
        raise Failure(f"the flow repairs at {variables['CORNERS']}, not at {' '.join(CORNERS)}")

    print(f"flow: ORFS in {work}, log in {work / 'flow.log'}", flush=True)
    run(make_command(work, "finish", "drc"), work, "flow.log")
    count = violations(variables)

    figures = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        if len(liberty.split()) != 1:
            raise Failure(f"{corner} has no single Liberty file")
        print(f"flow: timing at {corner}", flush=True)
        figures[corner] = slacks(work, corner, existing(Path(liberty)), Path(variables["RESULTS_DIR"]))

    print(f"violations = {count}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup']}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold']}")


if __name__ == "__main__":
    try:
        main()
    except (Failure, OSError, ValueError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
