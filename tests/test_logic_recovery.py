import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_logic.sv"
BENCH = Path(__file__).parent / "cases" / "logic_recovery_tb.sv"

FRAME = 12
RECOVERY_CLOCKS = 8
WINDOW = 3 * FRAME
MODES = {0: "running, start high", 1: "idle, start high", 2: "running, start low until clock 30"}
START_CLOCK = 30


def legal_sequence():
    states = [0]
    while True:
        state = states[-1]
        following = ((state << 1) & 0b111110) | (1 - (state >> 5))
        if following == 0:
            return states
        states.append(following)


LEGAL = legal_sequence()
SUCCESSOR = {state: LEGAL[(index + 1) % FRAME] for index, state in enumerate(LEGAL)}


def record(fields):
    johnson, run, trk, eoc, act = fields
    return {"johnson": int(johnson, 2), "run": int(run), "trk": int(trk), "eoc": int(eoc), "act": int(act, 2)}


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be on PATH for the logic recovery test")
    build = tmp_path_factory.mktemp("logic_recovery")
    image = build / "logic_recovery.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(RTL), str(BENCH)], check=True)
    result = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True)

    reset = []
    wake = {}
    finished = False
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "reset":
            reset.append(record(fields[2:]))
        elif fields[0] == "wake":
            key = (int(fields[1]), int(fields[2], 2))
            wake.setdefault(key, []).append(record(fields[4:]))
        elif fields[0] == "done":
            finished = True
    assert finished, "testbench stopped early:\n" + result.stdout[-2000:]
    return reset, wake


def recovery_clock(clocks):
    """First clock from which the counter is legal and steps as the frame does."""
    first = None
    for index, now in enumerate(clocks[:-1]):
        expected = SUCCESSOR.get(now["johnson"]) if now["run"] else 0
        if now["johnson"] in SUCCESSOR and clocks[index + 1]["johnson"] == expected:
            if first is None:
                first = index
        else:
            first = None
    return first


def pulses(clocks, name):
    return [index for index, now in enumerate(clocks) if now[name]]


def check_frames(clocks, label):
    window = clocks[-WINDOW:]
    trk = pulses(window, "trk")
    eoc = pulses(window, "eoc")
    assert len(trk) == WINDOW // FRAME, f"{label}: trk high at {trk}"
    assert len(eoc) == WINDOW // FRAME, f"{label}: eoc high at {eoc}"
    assert all(b - a == FRAME for a, b in zip(trk, trk[1:])), f"{label}: trk at {trk}"
    assert all(b - a == FRAME for a, b in zip(eoc, eoc[1:])), f"{label}: eoc at {eoc}"

    # back to back, so eoc and track share cycle 0
    assert eoc == trk, f"{label}: eoc at {eoc}, trk at {trk}"
    for index in trk:
        assert window[index]["johnson"] == 0 and window[index]["run"], f"{label}: trk outside cycle 0"
        assert window[index]["act"] == 0, f"{label}: DAC not in its reset pattern while tracking"


def test_sequence_from_reset(trace):
    reset, _ = trace
    first_frame = pulses(reset, "run")[0]
    running = [now["johnson"] for now in reset[first_frame:]]
    assert running == [LEGAL[i % FRAME] for i in range(len(running))]

    # eoc only after a whole frame
    assert pulses(reset, "eoc")[0] == first_frame + FRAME
    check_frames(reset, "from reset")


@pytest.mark.parametrize("mode", sorted(MODES))
def test_recovery_from_every_state(trace, mode):
    _, wake = trace
    slow = {}
    for state in range(64):
        clocks = wake[(mode, state)]
        clock = recovery_clock(clocks)
        if clock is None or clock > RECOVERY_CLOCKS:
            slow[f"{state:06b}"] = clock
    assert not slow, f"{MODES[mode]}: recovery clocks over {RECOVERY_CLOCKS}: {slow}"


def test_worst_recovery_is_eight_clocks(trace):
    _, wake = trace
    worst = max(recovery_clock(wake[(0, state)]) for state in range(64))
    assert worst == RECOVERY_CLOCKS


@pytest.mark.parametrize("mode", sorted(MODES))
def test_frames_after_recovery(trace, mode):
    _, wake = trace
    for state in range(64):
        check_frames(wake[(mode, state)], f"{MODES[mode]}, woken at {state:06b}")


def test_run_returns_to_idle(trace):
    _, wake = trace
    for state in range(64):
        idle = wake[(2, state)][START_CLOCK - 1]
        assert (idle["run"], idle["johnson"], idle["act"]) == (0, 0, 0), f"woken at {state:06b}: {idle}"


@pytest.mark.parametrize("mode, first_clock", [(1, 0), (2, START_CLOCK)])
def test_whole_first_frame_after_idle(trace, mode, first_clock):
    _, wake = trace
    for state in range(64):
        clocks = wake[(mode, state)][first_clock:]
        label = f"{MODES[mode]}, woken at {state:06b}"
        trk = pulses(clocks, "trk")
        assert pulses(clocks, "eoc")[0] == trk[0] + FRAME, label
        assert all(clocks[index]["act"] == 0 for index in trk), f"{label}: DAC not in its reset pattern while tracking"
