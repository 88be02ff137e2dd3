import re

import pytest

from naiad import array_post, cdac_writer

BINARY = [256, 128, 64, 32, 16, 8, 4, 2, 1]


def test_binary_weights_are_linear():
    assert len(array_post.transitions(BINARY)) == 1023
    assert array_post.linearity(BINARY) == (pytest.approx(0), pytest.approx(0))


def test_heavy_msb_opens_the_mid_scale_code():
    heavy = [256.5] + BINARY[1:]
    dnl, _ = array_post.linearity(heavy)
    assert dnl == pytest.approx(0.5, abs=0.01)


def test_group_capacitances_from_steps():
    values = {"step_v": 1.2, "top_f": 520e-15}
    top = 0.0
    for group in array_post.GROUPS:
        units = 1 if group == "u9" else 2 ** (8 - int(group[1:]))
        values[f"before_{group}"] = top
        top += 1.2 * units * 1e-15 / 520e-15
        values[f"after_{group}"] = top
    capacitance, weights, array, parasitic = array_post.analyse(values)
    assert capacitance["a1"] == pytest.approx(128e-15)
    assert array == pytest.approx(512e-15)
    assert parasitic == pytest.approx(8e-15)
    assert weights[0] == pytest.approx(256e-15)


def test_array_netlist_holds_every_unit_once():
    text = cdac_writer.array_netlist()
    plates = re.findall(r"(?m)^XC_\S+ top (\S+) ", text)
    assert len(plates) == 512
    assert plates.count("p_a1") == 128 and plates.count("p_b8") == 1 and plates.count("p_u9") == 1
    assert plates.count("vss") == 1
    assert len(re.findall(r"(?m)^XD_\S+ vss vss ", text)) == cdac_writer.DUMMIES
