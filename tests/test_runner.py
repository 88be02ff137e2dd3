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
