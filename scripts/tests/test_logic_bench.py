import pytest

from logic_bench import (BenchError, band_agrees, count_latches, frequency_mhz, parse_figures, read_params,
                         search_counts, search_outcome, trim_step_ps)


def tuning(band0_mhz, ratio=1.19):
    params = {"tune_v0": 0.5, "tune_v1": 1.0, "tune_v2": 1.5, "vpreset_v": 1.0}
    for band in range(8):
        for k, scale in enumerate((0.8, 1.0, 1.1)):
            params[f"tune_b{band}_v{k}_mhz"] = band0_mhz * ratio ** band * scale
    return params


def test_figures_known_answer():
    text = "VCD info\nn8_lock_time_us = 4.125\nFAIL lock8: no lock\nfailures = 2\n"
    assert parse_figures(text) == {"n8_lock_time_us": 4.125, "failures": 2.0}


def test_figures_garbled_and_repeated_fail():
    with pytest.raises(BenchError):
        parse_figures("failures = two\n")
    with pytest.raises(BenchError):
        parse_figures("failures = 0\nfailures = 1\n")


def test_params_read(tmp_path):
    path = tmp_path / "set.txt"
    path.write_text("# typical\n\ntune_v0 0.55\nc_loop_pf 1.6\n")
    assert read_params(path) == {"tune_v0": 0.55, "c_loop_pf": 1.6}


@pytest.mark.parametrize("text", ["tune_v0 0.55 0.6\n", "tune_v0\n", "tune_v0 low\n", "a 1\na 2\n"])
def test_params_garbled_fail(tmp_path, text):
    path = tmp_path / "set.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_params(path)


def test_params_missing_fails(tmp_path):
    with pytest.raises(OSError):
        read_params(tmp_path / "none.txt")


def test_frequency_interpolates_and_extrapolates():
    params = tuning(400.0)
    assert frequency_mhz(params, 0, 1.0) == pytest.approx(400.0)
    assert frequency_mhz(params, 0, 0.75) == pytest.approx(360.0)
    assert frequency_mhz(params, 0, 1.75) == pytest.approx(460.0)
    assert frequency_mhz(params, 0, 0.25) == pytest.approx(280.0)
    assert frequency_mhz(params, 1, 1.0) == pytest.approx(476.0)


def test_counts_scale_with_n():
    params = tuning(800.0)
    assert search_counts(params, 8)[0] == pytest.approx(64.0)
    assert search_counts(params, 4)[0] == pytest.approx(128.0)


def test_search_known_answers():
    counts = [50, 55, 60, 64, 67, 75, 85, 95]
    assert search_outcome(counts) == (4, True)
    assert search_outcome([c * 0.5 for c in counts]) == (7, False)
    assert search_outcome([81 + c for c in range(8)]) == (0, False)
    assert search_outcome([66, 70, 75, 80, 85, 90, 95, 99]) == (0, True)


def test_band_agreement():
    counts = [50, 55, 60, 64, 67, 75, 85, 95]
    assert band_agrees(4, counts)
    assert not band_agrees(5, counts)
    assert not band_agrees(3, counts)
    assert band_agrees(3, [50, 55, 60, 65.5, 67, 75, 85, 95])


def test_trim_step_is_largest_in_both_orders():
    assert trim_step_ps({"offset_trim0_ps": -40.0, "offset_trim8_ps": -16.0, "offset_trim16_ps": 8.0,
                         "offset_trim24_ps": 40.0}) == pytest.approx(4.0)
    assert trim_step_ps({"offset_trim0_ps": -40.0, "offset_trim8_ps": -8.0, "offset_trim16_ps": 16.0,
                         "offset_trim24_ps": 40.0}) == pytest.approx(4.0)
    with pytest.raises(BenchError):
        trim_step_ps({"offset_trim16_ps": 0.0})


def test_latches_counted_and_delay_cells_not():
    stat = """
      150  3.6E+03   sky130_fd_sc_hd__dfrtp_1
        3   45.043   sky130_fd_sc_hd__dlxtn_1
        2   30.029   sky130_fd_sc_hd__dlrtp_1
        4   40.038   sky130_fd_sc_hd__dlygate4sd3_1
"""
    assert count_latches(stat) == 5
    assert count_latches("      150  3.6E+03   sky130_fd_sc_hd__dfrtp_1\n") == 0
