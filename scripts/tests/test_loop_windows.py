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


def test_count_of_each_cycle():
    injections = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    mux = np.concatenate([start + (end - start) * np.arange(1, count + 1) / count
                          for start, end, count in zip(injections[:-1], injections[1:], (8, 7, 9))])

    assert bench.mux_counts(mux, injections, 8) == [8, 7, 9]
    assert bench.mux_counts(mux[::-1][::-1], injections[1:], 8) == [7, 9]


def test_count_needs_edges_in_order():
    with pytest.raises(ValueError):
        bench.mux_counts(np.array([3e-9, 1e-9]), np.array([0.0, 10e-9]), 8)
    with pytest.raises(ValueError):
        bench.mux_counts(np.array([1e-9, np.nan]), np.array([0.0, 10e-9]), 8)
    with pytest.raises(ValueError):
        bench.mux_counts(np.array([1e-9]), np.array([0.0]), 8)


def test_pairing_takes_the_nearest_edge():
    edges_s = np.array([1e-9, 2e-9, 3e-9])

    assert list(bench.paired(edges_s, np.array([0.9e-9, 2.6e-9]))) == [1e-9, 3e-9]
    with pytest.raises(ValueError):
        bench.paired(np.array([]), np.array([1e-9]))


def test_own_lock_point_moves_against_the_error():
    # 4 ps of injected-cycle error at the model's point against a static offset of -1 ps: the ring's own
    # periods are too short, so VCTRL goes down
    assert bench.own_lock_vctrl(0.88, 4.0, -1.0, 0.9) == pytest.approx(0.88 - 5e-12 / (10e-9 * 0.9))
    assert bench.own_lock_vctrl(0.88, -6.0, -1.0, 0.9) == pytest.approx(0.88 + 5e-12 / (10e-9 * 0.9))
    assert bench.own_lock_vctrl(0.88, -1.0, -1.0, 0.9) == pytest.approx(0.88)
    with pytest.raises(ValueError):
        bench.own_lock_vctrl(0.88, 0.0, 0.0, 0.0)


def test_clear_pulses_end_at_each_injection():
    line = bench.clear_source([10e-9, 20e-9])
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]

    assert times == sorted(times)
    assert levels[-1] == 0.0 and times[-1] == pytest.approx(20e-9)
    assert max(t for t, v in zip(times, levels) if v == 1.0) == pytest.approx(20e-9 - 0.2e-12)
    assert min(t for t, v in zip(times, levels) if v == 1.0) == pytest.approx(10e-9 - bench.CLEAR_WIDTH)
