import numpy as np
import pytest

from naiad import runner, stress_bench


def test_save_lines_keep_every_node_under_the_limit():
    nodes = [f"xadc.n{k}" for k in range(1100)]
    lines = stress_bench.save_lines(nodes).splitlines()
    assert len(lines) == 11
    assert all(line.startswith("save ") for line in lines)
    saved = [word for line in lines for word in line.split()[1:]]
    assert saved == [f"v({node})" for node in nodes]
    assert max(len(line.split()) - 1 for line in lines) == stress_bench.SAVES_PER_LINE


def test_save_lines_of_a_short_list_is_one_line():
    assert stress_bench.save_lines(["b", "a"]) == "save v(b) v(a)"


def test_runs_at_once_follows_the_setting(monkeypatch):
    monkeypatch.setenv("NAIAD_RUNS_AT_ONCE", "1")
    assert runner.runs_at_once() == 1


def test_runs_at_once_never_exceeds_the_cores(monkeypatch):
    monkeypatch.setenv("NAIAD_RUNS_AT_ONCE", "4096")
    assert 1 <= runner.runs_at_once() < 4096


@pytest.mark.parametrize("value", ["", "two", "0", "-2", "1.5"])
def test_runs_at_once_refuses_a_garbled_setting(monkeypatch, value):
    monkeypatch.setenv("NAIAD_RUNS_AT_ONCE", value)
    with pytest.raises(runner.RunError):
        runner.runs_at_once()


def test_spare_cores_are_taken_once_each(monkeypatch, tmp_path):
    for k in range(2):
        (tmp_path / f"core{k}").touch()
    monkeypatch.setenv("NAIAD_SPARE_CORES", str(tmp_path))
    first, second = runner.SpareCores(), runner.SpareCores()
    taken = [first.take(), second.take()]
    assert None not in taken and taken[0] != taken[1]
    assert first.take() is None and second.take() is None
    first.give(taken[0])
    assert second.take() == taken[0]


def test_spare_cores_without_files_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("NAIAD_SPARE_CORES", str(tmp_path))
    with pytest.raises(runner.RunError):
        runner.SpareCores()


def test_run_all_waits_for_a_spare_core(monkeypatch, tmp_path):
    """Two runs with no spare core free run one after the other, and both end."""
    (tmp_path / "cores").mkdir()
    (tmp_path / "cores" / "core0").touch()
    monkeypatch.setenv("NAIAD_SPARE_CORES", str(tmp_path / "cores"))
    monkeypatch.setenv("NAIAD_RUNS_AT_ONCE", "2")
    holder = runner.SpareCores()
    assert holder.take() is not None
    monkeypatch.setattr(runner, "SPARE_POLL_SECONDS", 0.05)
    deck = "* test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    runner.run_all([(tmp_path / "one", deck), (tmp_path / "two", deck)])
    assert (tmp_path / "one" / "run.log").exists() and (tmp_path / "two" / "run.log").exists()


def edge(time_axis, start_ns, rise_ns, low, high):
    """A ramp from low to high that begins at start_ns and lasts rise_ns."""
    return np.interp(time_axis, [start_ns * 1e-9, (start_ns + rise_ns) * 1e-9], [low, high])


def conversion_waveforms(code_switch_ns):
    # eoc crosses mid-rail at 200.5 ns, and the code goes from 0b1010000101 to 0b0101111010
    rail = 1.6
    time_axis = np.arange(0, 400e-9, 0.1e-9)
    eoc = edge(time_axis, 200, 1, 0, rail)
    old, new = 0b1010000101, 0b0101111010
    bits = np.column_stack([
        edge(time_axis, code_switch_ns, 1, rail * (old >> k & 1), rail * (new >> k & 1))
        for k in range(9, -1, -1)
    ])
    return time_axis, eoc, bits, rail


def test_codes_at_eoc_reads_the_code_at_the_rising_edge():
    # the next code arrives 1.5 ns after the crossing
    assert runner.codes_at_eoc(*conversion_waveforms(202)) == [0b1010000101]


def test_codes_at_eoc_refuses_a_code_mid_swing_at_the_edge():
    with pytest.raises(runner.RunError, match="between the rails"):
        runner.codes_at_eoc(*conversion_waveforms(200))


def test_codes_at_eoc_reads_every_pulse():
    rail = 1.6
    time_axis = np.arange(0, 1000e-9, 0.1e-9)
    eoc = edge(time_axis, 100, 1, 0, rail) - edge(time_axis, 266, 1, 0, rail) + edge(time_axis, 600, 1, 0, rail)
    bits = np.column_stack([np.full(time_axis.shape, rail * (k % 2)) for k in range(10)])
    assert runner.codes_at_eoc(time_axis, eoc, bits, rail) == [0b0101010101, 0b0101010101]
