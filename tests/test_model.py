import math
import shutil

import numpy as np
import pytest

from naiad import levels, linearity, model, runner

TONE = 234375.0


def ideal_cdac():
    weights = {}
    for side, half, step in model.controls():
        units = 1 if half == "u" else 2 ** (8 - step)
        weights[model.control_name(side, half, step)] = units / 512
    return {"weights": weights, "array_f": 4.0e-12, "parasitic_f": 0.0, "drift_v": 0.0}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp must be on PATH for the model tests")
    return model.compile_model(tmp_path_factory.mktemp("model"))


# sampler fit

def test_fit_recovers_cubic_and_delay():
    instants = (2 + np.arange(32)) * 2e-6 + 1 / 6e6
    delay = 3.7e-9
    x = model.SINE_AMPLITUDE * np.sin(2 * np.pi * TONE * (instants + delay))
    held = -2e-4 + 0.998 * x + 5e-5 * x**2 - 4e-4 * x**3
    coefficients, found = model.fit_sampler(held, instants, TONE)
    assert found == pytest.approx(delay, abs=2e-12)
    assert coefficients == pytest.approx([-2e-4, 0.998, 5e-5, -4e-4], rel=1e-4, abs=1e-9)


def test_fit_keeps_the_sign_of_the_delay():
    instants = (2 + np.arange(32)) * 2e-6 + 1 / 6e6
    x = model.SINE_AMPLITUDE * np.sin(2 * np.pi * TONE * (instants - 5e-9))
    _, found = model.fit_sampler(x, instants, TONE)
    assert found == pytest.approx(-5e-9, abs=2e-12)


# parameters

def test_ktc_of_both_sides():
    cdac = ideal_cdac()
    noise = {"offset_v": 0.0, "rms_v": 0.0, "gain": 5.0}
    text = model.parameters(cdac, noise=noise, temperature=27)
    value = float(next(line.split()[2] for line in text.splitlines() if line.startswith("ktc_rms")))
    assert value == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 4e-12), rel=1e-6)
    assert value == pytest.approx(45.5e-6, rel=0.01)


def test_noiseless_parameters_have_no_noise_lines():
    text = model.parameters(ideal_cdac())
    assert "ktc_rms" not in text and "comparator_rms" not in text
    assert "w_pa 1 2.500000000e-01" in text and "w_nu9 0 1.953125000e-03" in text


def test_gate_table_lines():
    gate = {"volts": np.array([-1.0, 0.0, 1.0]), "charge": np.array([-2e-15, 0.0, 3e-15])}
    lines = model.parameters(ideal_cdac(), gate=gate).splitlines()
    assert "top_plate_f 0 4.000000000e-12" in lines
    assert "gate_volts 0 -1.000000" in lines and "gate_volts 2 1.000000" in lines
    assert "gate_charge 0 -2.000000000e-15" in lines and "gate_charge 2 3.000000000e-15" in lines
    assert not any(line.startswith(("top_plate_f", "gate_")) for line in model.parameters(ideal_cdac()).splitlines())


# comparator gate charge from its ramp

def test_gate_charge_from_meter_currents(tmp_path):
    # a tanh of charge on each input, ramped as the deck ramps them
    start = model.GATE_SETTLE_NS * 1e-9
    time_axis = np.linspace(0, start + model.GATE_RAMP_NS * 1e-9, 20001)
    d = -model.GATE_RAMP_VOLTS + 2 * model.GATE_RAMP_VOLTS * np.clip((time_axis - start) / (model.GATE_RAMP_NS * 1e-9), 0, 1)

    def charge(volts):
        return 8e-15 * volts + 6e-15 * np.tanh(4 * (volts - 0.9))

    current_p = np.gradient(charge(0.9 + d / 2), time_axis)
    current_n = np.gradient(charge(0.9 - d / 2), time_axis)
    columns = [time_axis, d, time_axis, current_p, time_axis, current_n]
    np.savetxt(tmp_path / "gate.txt", np.column_stack(columns))
    gate = model.read_gate(tmp_path)
    expected = charge(0.9 + gate["volts"] / 2) - charge(0.9 - gate["volts"] / 2)
    assert len(gate["volts"]) == model.GATE_TABLE_POINTS
    assert gate["charge"] == pytest.approx(expected, abs=2e-18)


# model runs

def test_ideal_model_gives_ideal_codes(image, tmp_path):
    codes = model.level_codes(image, tmp_path, model.parameters(ideal_cdac()))
    assert codes == [round(levels.ideal_code(level)) for level in levels.LEVELS]


def test_positive_input_gives_high_code(image, tmp_path):
    (tmp_path / "levels.txt").write_text("0.5\n-0.5\n")
    codes = model.run_model(image, tmp_path, model.parameters(ideal_cdac()), [f"+levels={tmp_path / 'levels.txt'}"])
    assert codes == [math.floor(0.5 / levels.LSB + 512), math.floor(-0.5 / levels.LSB + 512)]


def test_parasitic_gives_gain_error(image, tmp_path):
    cdac = ideal_cdac()
    cdac["weights"] = {name: weight / 1.04 for name, weight in cdac["weights"].items()}
    codes = model.level_codes(image, tmp_path, model.parameters(cdac))
    ideal = [round(levels.ideal_code(level)) for level in levels.LEVELS]
    assert codes[-1] - codes[0] == pytest.approx((ideal[-1] - ideal[0]) * 1.04, abs=1)


def test_one_unit_too_many_fails_dnl(image, tmp_path):
    cdac = ideal_cdac()
    cdac["weights"]["pa2"] = 65 / 512
    cdac["weights"]["na2"] = 65 / 512
    figures = linearity.ramp(model.ramp_codes(image, tmp_path, model.parameters(cdac)))
    assert figures["dnl_lsb"] > 0.5


def test_ideal_ramp_is_linear(image, tmp_path):
    figures = linearity.ramp(model.ramp_codes(image, tmp_path, model.parameters(ideal_cdac())))
    assert figures["dnl_lsb"] < 0.1 and figures["inl_lsb"] < 0.1


def test_garbled_parameters_fail(image, tmp_path):
    with pytest.raises(runner.RunError):
        model.run_model(image, tmp_path, "w_pa one 0.25\n", ["+sine", "+amplitude=1", "+cycles=3", "+count=16"])


def test_unknown_parameter_fails(image, tmp_path):
    with pytest.raises(runner.RunError):
        model.run_model(image, tmp_path, "w_pq 1 0.25\n", ["+sine", "+amplitude=1", "+cycles=3", "+count=16"])


def test_gate_charge_moves_every_level_outward(image, tmp_path):
    # G steps by 0.75 LSB of top-plate charge each way from mid-scale
    step = 0.75 * levels.LSB * 4e-12
    gate = {"volts": np.array([-1.3, -0.01, 0.01, 1.3]), "charge": np.array([-step, -step, step, step])}
    codes = model.level_codes(image, tmp_path, model.parameters(ideal_cdac(), gate=gate))
    assert codes == [round(levels.ideal_code(level)) + int(np.sign(level)) for level in levels.LEVELS]


def test_gate_table_without_capacitance_fails(image, tmp_path):
    with pytest.raises(runner.RunError):
        model.run_model(image, tmp_path, "gate_volts 0 -1\ngate_volts 1 1\ngate_charge 0 0\ngate_charge 1 0\n", ["+sine", "+amplitude=1", "+cycles=3", "+count=16"])
