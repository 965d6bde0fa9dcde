# ---------------------------------------------------------------------------
# test_jobs.py: progress lines and results in item order
# ---------------------------------------------------------------------------

import pytest

from enfringe import jobs


@pytest.mark.parametrize("total, lines", [(20, 10), (3, 3), (1, 1), (25, 10)])
def test_progress_prints_every_tenth_and_the_end(capsys, total, lines):
    progress = jobs.Progress(total, "solver")
    for _ in range(total):
        progress.step()
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == lines
    assert printed[-1].startswith(f"solver: {total} of {total} done")


def square(value):
    return value * value


@pytest.mark.parametrize("workers", [1, 2])
def test_map_calls_keeps_item_order(workers, capsys):
    assert jobs.map_calls(square, [3, 1, 2, 5], workers, "squares") == [9, 1, 4, 25]
    assert "squares: 4 of 4 done" in capsys.readouterr().out


def failing(value):
    raise ValueError(f"item {value}")


def test_map_calls_raises_a_failed_item():
    with pytest.raises(ValueError, match="item"):
        jobs.map_calls(failing, [1, 2], 2)


@pytest.mark.parametrize("value, count", [("1", 1), ("3", 3)])
def test_worker_count_takes_the_environment(monkeypatch, value, count):
    monkeypatch.setenv("ENFRINGE_JOBS", value)
    assert jobs.worker_count() == count


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_worker_count_refuses_a_garbled_count(monkeypatch, value):
    monkeypatch.setenv("ENFRINGE_JOBS", value)
    with pytest.raises(jobs.JobError, match="positive count"):
        jobs.worker_count()
