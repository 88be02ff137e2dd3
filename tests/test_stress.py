from pathlib import Path

import numpy as np
import pytest

from naiad import stress

CASE = Path(__file__).parent / "cases" / "stress_small.spice"


def devices():
    return stress.mosfets(stress.read_lines(str(CASE)))


def test_flat_names_follow_ngspice():
    found = {path: (d, g, s) for path, d, g, s in devices()}
    assert found["xchain.xfirst.xmn"] == ("xchain.mid", "a", "0")
    assert found["xchain.xsecond.xmp"] == ("b", "xchain.mid", "vdd")
    assert found["xmload"] == ("b", "a", "0")
    assert len(found) == 5


def voltages(**peaks):
    base = {"a": [0.0, 1.8], "b": [0.0, 1.8], "vdd": [1.8, 1.8], "xchain.mid": [1.8, 0.0]}
    base.update(peaks)
    return lambda node: np.array(base[node])


def test_known_worst_device():
    value, path, pair = stress.scan(devices(), voltages(**{"xchain.mid": [2.1, 0.0]}))
    assert value == pytest.approx(2.1)
    # the node is the first drain and the second gate, so either device may carry it
    assert (path, pair) in {("xchain.xfirst.xmn", "vds"), ("xchain.xfirst.xmn", "vgd"), ("xchain.xsecond.xmn", "vgs")}


@pytest.mark.parametrize("mid_low, b_high, expected", [(-0.4, 1.8, 2.2), (0.0, 2.05, 2.05)])
def test_worst_picked_in_either_order(mid_low, b_high, expected):
    table = voltages(**{"xchain.mid": [1.8, mid_low], "b": [0.0, b_high]})
    value, _, _ = stress.scan(devices(), table)
    assert value == pytest.approx(expected)


def test_gate_drain_counted():
    table = voltages(**{"a": [0.0, 1.9], "b": [0.0, -0.3], "xchain.mid": [1.8, 0.0], "vdd": [1.8, 1.6]})
    value, path, pair = stress.scan(devices(), table)
    assert value == pytest.approx(2.2)
    assert (path, pair) == ("xmload", "vgd")


def test_missing_node_raises():
    table = voltages()
    with pytest.raises(KeyError):
        stress.scan(devices(), lambda node: table(node) if node != "b" else {}["b"])


def test_undefined_subcircuit_raises(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("t\nX1 a b c missing_block\n.end\n")
    with pytest.raises(stress.StressError):
        stress.mosfets(stress.read_lines(str(deck)))


def test_truncated_raw_raises(tmp_path):
    raw = tmp_path / "run.raw"
    header = "Title: t\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    raw.write_bytes(header.encode() + np.zeros(5).astype("<f8").tobytes())
    with pytest.raises(stress.StressError):
        stress.read_raw(str(raw))
