import pytest

import loop_bench as bench


def test_lock_point_line_sets_the_loop_point_and_keeps_the_other():
    line = ".param band={vdd < 1.75 ? 7 : 6} icp=3 vlock={vdd > 1.85 ? 0.985 : 0.862} n=8 n4_band=1 n4_icp=2 n4_vlock=0.944"

    assert bench.lock_point_line(line, band=4, icp=2, vlock="0.9850", n=6) == (
        ".param band=4 icp=2 vlock=0.9850 n=6 n4_band=1 n4_icp=2 n4_vlock=0.944")


def test_lock_point_line_needs_each_name_once():
    with pytest.raises(bench.SimulationError):
        bench.lock_point_line(".param band=6 icp=3 vlock=0.862", band=4, n=8)
    with pytest.raises(bench.SimulationError):
        bench.lock_point_line(".param band=6 icp=3 band=5", band=4)
