import numpy as np
import pytest

import loop_bench as bench


def edges(cycles, first=3e-9, jitter=20e-12):
    return np.array([first + cycle * bench.T_REF + jitter * (-1) ** cycle for cycle in cycles])


def test_run_takes_every_cycle_in_range():
    times = edges(range(0, 40))

    picked = bench.settled_run(times, 3e-9, 5, 34)

    assert list(picked) == list(range(5, 34))


def test_run_starts_after_the_last_missing_cycle():
    cycles = [c for c in range(0, 40) if c not in (9, 21)]
    times = edges(cycles)

    picked = bench.settled_run(times, 3e-9, 3, 34)

    assert [cycles[i] for i in picked] == list(range(22, 34))


def test_run_is_empty_when_the_last_cycle_is_missing():
    times = edges([c for c in range(0, 40) if c != 33])

    assert len(bench.settled_run(times, 3e-9, 3, 34)) == 0


def test_run_stops_at_a_doubled_cycle():
    times = np.sort(np.append(edges(range(0, 40)), 3e-9 + 30 * bench.T_REF + 4e-9))

    picked = bench.settled_run(times, 3e-9, 3, 34)

    assert len(picked) == 3


def test_settling_report(capsys):
    errors = -4.6 + 30.0 * 0.8 ** np.arange(40)

    bench.report_settling("lock", errors, 16)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    window = errors[-16:]
    assert float(printed["lock_drift_ps"]) == pytest.approx(np.mean(window[:4]) - np.mean(window[-4:]), abs=0.006)
    assert float(printed["lock_drift_ps"]) > 0
    assert float(printed["lock_fit_a"]) == pytest.approx(0.2, abs=1e-3)
    assert float(printed["lock_scatter_ps"]) == pytest.approx(0.0, abs=0.006)


def test_settling_report_rejects_short_window():
    with pytest.raises(ValueError):
        bench.report_settling("lock", np.zeros(5), 16)
