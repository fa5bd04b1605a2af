import numpy as np
import pytest

import pump_post as post

MEASURED = sorted(set(post.FIT["diode"]) | set(post.FIT["source"]) | set(post.CHECK))


def sweep_text(offset, codes=MEASURED, sweep=1):
    """run.log of the pump bench with offset(code) printed for codes, among the bench's other lines."""
    lines = ["cal_ref             =  2.058e-09", "t_ref               =  2.058e-09"]
    lines += [f"offset_c{code}_ps = {offset(code):.6g}" for code in codes]
    lines += ["offset_untrimmed_ps = -14.49", f"trim_sweep = {sweep}", "n4_offset_c16_ps = -14.1"]
    return "\n".join(lines) + "\n"


def linear(code):
    """2.5 ps a code below 16 and 2 ps a code above it, zero at code 22."""
    return 2.5 * (code - 16) - 12.0 if code < 16 else 2.0 * (code - 16) - 12.0


def run(offset, **keywords):
    sweep, offsets = post.read_offsets(sweep_text(offset, **keywords))
    assert sweep
    return post.figures(offsets)


# known answers

def test_straight_sides_give_their_steps_and_ends():
    result = run(linear)

    assert result["trim_step_ps"] == pytest.approx(2.5, abs=1e-6)
    assert result["trim_range_lo_ps"] == pytest.approx(-40.0, abs=1e-6)
    assert result["trim_range_hi_ps"] == pytest.approx(30.0, abs=1e-6)
    assert result["trim_code"] == 22
    assert result["offset_trimmed_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["trim_check_error_ps"] == pytest.approx(0.0, abs=1e-6)


def test_cubic_side_is_filled_in_exactly():
    def curved(code):
        units = code - 16
        return -14.0 + 2.6 * units - 0.01 * units ** 2 + 0.0004 * units ** 3 if code >= 16 else linear(code)

    curve, _ = post.predict(post.read_offsets(sweep_text(curved))[1])

    assert curve[16:] == pytest.approx([curved(code) for code in range(16, 32)], abs=1e-6)


def test_a_step_twice_as_large_between_measured_codes_is_the_largest():
    def carry(code):
        return linear(code) + (2.0 if code >= 24 else 0.0)

    result = run(carry)

    assert result["trim_step_ps"] == pytest.approx(4.0, abs=1e-6)
    assert result["trim_step_code"] == 23


@pytest.mark.parametrize("high_side", ["diode", "source"])
def test_largest_step_is_found_on_either_side(high_side):
    def sides(code):
        if (code < 16) == (high_side == "diode"):
            return 3.1 * (code - 16)
        return 2.2 * (code - 16)

    result = run(sides)

    assert result["trim_step_ps"] == pytest.approx(3.1, abs=1e-6)
    assert (result["trim_step_code"] < 16) == (high_side == "diode")


def test_best_code_can_be_one_filled_in():
    result = run(lambda code: 2.0 * (code - 26.8))

    assert result["trim_code"] == 27
    assert result["offset_trimmed_ps"] == pytest.approx(0.4, abs=1e-6)


# the check codes against the cubic

@pytest.mark.parametrize("code", post.CHECK)
def test_check_code_off_the_cubic_is_reported_with_its_sign(code):
    result = run(lambda c: linear(c) - (1.0 if c == code else 0.0))

    assert result["trim_check_code"] == code
    assert result["trim_check_error_ps"] == pytest.approx(-1.0, abs=1e-6)


def test_main_refuses_a_check_code_off_the_cubic(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(sweep_text(lambda c: linear(c) + (0.5 if c == 20 else 0.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    with pytest.raises(SystemExit) as stop:
        post.main()

    assert "code 20" in str(stop.value)
    assert "trim_step_ps" not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(sweep_text(linear))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    post.main()

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trim_step_ps"]) == pytest.approx(2.5)
    assert float(printed["trim_range_hi_ps"]) == pytest.approx(30.0)


def test_main_prints_nothing_for_a_search(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(sweep_text(linear, codes=[16, 24, 20, 22, 21], sweep=0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    post.main()

    assert capsys.readouterr().out == ""


# missing or garbled input

def test_a_missing_code_fails():
    offsets = post.read_offsets(sweep_text(linear, codes=[code for code in MEASURED if code != 23]))[1]

    with pytest.raises(post.PumpPostError, match="missing \\[23\\]"):
        post.figures(offsets)


def test_an_unexpected_code_fails():
    offsets = post.read_offsets(sweep_text(linear, codes=MEASURED + [5]))[1]

    with pytest.raises(post.PumpPostError, match="unexpected \\[5\\]"):
        post.figures(offsets)


CODE_17 = f"offset_c17_ps = {linear(17):.6g}\n"


@pytest.mark.parametrize("text", [
    pytest.param(sweep_text(linear).replace(CODE_17, "offset_c17_ps = nan\n"), id="nan"),
    pytest.param(sweep_text(linear).replace(CODE_17, "offset_c17_ps = -10e\n"), id="cut number"),
    pytest.param(sweep_text(linear) + CODE_17, id="code twice"),
    pytest.param(sweep_text(linear).replace("trim_sweep = 1\n", ""), id="no sweep flag"),
    pytest.param(sweep_text(linear).replace("trim_sweep = 1", "trim_sweep = yes"), id="garbled sweep flag"),
    pytest.param(sweep_text(linear).replace("offset_c17_ps", "offset_c47_ps"), id="code out of range"),
])
def test_garbled_log_fails(text):
    assert text != sweep_text(linear)
    with pytest.raises(post.PumpPostError):
        post.read_offsets(text)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    with pytest.raises(SystemExit):
        post.main()


def test_side_units_count_the_switched_units():
    assert list(post.side_units("source", [16, 17, 31])) == [0, 1, 15]
    assert list(post.side_units("diode", [15, 8, 0])) == [0, 7, 15]
    assert np.all(np.diff(post.side_units("diode", range(16))) < 0)
