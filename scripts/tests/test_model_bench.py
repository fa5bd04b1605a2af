import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_bench as bench

PS = 1e-12
NS = 1e-9
ROOT = Path(__file__).resolve().parents[2]


# netlist and ngspice output

def test_ports_with_continuation(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n.subckt ac_pfd REF FB RST\n+ UP DN W=1\nm1 a b c d n\n.ends\n")

    assert bench.subckt_ports(netlist, "ac_pfd") == ["REF", "FB", "RST", "UP", "DN"]
    with pytest.raises(bench.SimulationError):
        bench.subckt_ports(netlist, "ac_ring")


def test_instance_follows_port_order_and_needs_every_net():
    nets = {"vdd": "vdd", "vss": "vss", "in": "ref_in", "out": "refb"}

    assert bench.instance("buf", "ac_refbuf", ["IN", "OUT", "VDD", "VSS"], nets) == "xbuf ref_in refb vdd vss ac_refbuf"
    with pytest.raises(bench.SimulationError):
        bench.instance("buf", "ac_refbuf", ["IN", "OUT", "OUTD", "VDD", "VSS"], nets)


def test_echoed_values():
    text = "noise\nring_b0_period = 1.5E-09\npump_up3 = -4e-05\nother = 2\n"

    assert bench.echoed(text, r"ring_b\d_period|pump_up\d") == {"ring_b0_period": 1.5e-9, "pump_up3": -4e-5}
    with pytest.raises(bench.SimulationError):
        bench.echoed("pump_up3 = nan(x)\n", r"pump_up\d")


# injection timing from waveforms

def pulses(time, edges, width, vdd=1.8, slew=20 * PS):
    """A logic waveform, rising at each of edges and falling width later."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / slew + 0.5, 0, 1) - np.clip((time - edge - width) / slew + 0.5, 0, 1)
    return value * vdd


def injection_waves(line_rise, ref_rise, until=30 * NS):
    """Two armed injections at 10 ns and 20 ns, with known delays around them."""
    time = np.arange(0, until, 2 * PS)
    line_fall = [t - 600 * PS for t in line_rise]
    sel_rise = [t + 160 * PS for t in line_fall]
    waves = {
        "time": time,
        "v(ref_in)": pulses(time, [t - 500 * PS for t in ref_rise], 5 * NS),
        "v(refb)": pulses(time, [t - 400 * PS for t in ref_rise], 5 * NS),
        "v(refbd)": pulses(time, ref_rise, 5 * NS),
        "v(line)": pulses(time, [t - 600 * PS for t in line_fall] + list(line_rise), 600 * PS),
        "v(sel)": pulses(time, sel_rise, max(ref_rise[0], line_rise[0]) + 200 * PS - sel_rise[0]),
        "v(mux)": pulses(time, [t + 80 * PS for t in ref_rise], 600 * PS),
        "v(fb)": pulses(time, [t + 82 * PS for t in line_rise], 500 * PS),
        "v(fbref)": pulses(time, [t + 75 * PS for t in ref_rise], 5 * NS),
        "v(pfdrst)": pulses(time, [t + 90 * PS for t in line_fall], 180 * PS),
        "v(clk_out)": pulses(time, [t + 80 * PS + 190 * PS for t in ref_rise], 600 * PS),
    }
    return waves


def test_injection_delays_known_answer():
    delays = bench.injection_delays(injection_waves([9.7 * NS, 19.7 * NS], [10 * NS, 20 * NS]), 1.8, "refbd")

    expected = {"sel_delay_ps": 160, "pfdrst_start_ps": 90, "pfdrst_width_ps": 180, "fbref_delay_ps": 75,
                "ref_mux_ps": 80, "sel_clear_ps": 200, "refb_delay_ps": 100, "refbd_delay_ps": 500,
                "outbuf_delay_ps": 190}
    for name, value in expected.items():
        assert delays[name] == pytest.approx(value, abs=0.5), name


def test_arming_after_the_reference_stopped_is_not_read():
    waves = injection_waves([9.7 * NS, 19.7 * NS], [10 * NS, 20 * NS], until=40 * NS)
    time = waves["time"]
    # a third arming at 29.26 ns with no reference edge after it, timing out 4.4 ns after LINE rises
    waves["v(line)"] += pulses(time, [29.7 * NS], 600 * PS)
    waves["v(sel)"] += pulses(time, [29.26 * NS], 4.84 * NS)
    waves["v(pfdrst)"] += pulses(time, [29.19 * NS], 180 * PS)

    delays = bench.injection_delays(waves, 1.8, "refbd")

    assert delays["sel_delay_ps"] == pytest.approx(160, abs=0.5)
    assert delays["ref_mux_ps"] == pytest.approx(80, abs=0.5)
    assert delays["sel_clear_ps"] == pytest.approx(200, abs=0.5)
    assert bench.timeout_ns(waves, 1.8, "refbd") == pytest.approx(4.4, abs=0.01)


def stopped_reference_waves(dn_width):
    waves = injection_waves([9.7 * NS, 19.7 * NS], [10 * NS, 20 * NS], until=40 * NS)
    time = waves["time"]
    # the arming at 29.26 ns finds no reference, and its lone DN starts 300 ps after LINE rises
    waves["v(line)"] += pulses(time, [29.7 * NS], 600 * PS)
    waves["v(sel)"] += pulses(time, [29.26 * NS], 4.84 * NS)
    # a DN at each comparison before it, which must not be read
    waves["v(dn)"] = pulses(time, [10.3 * NS, 20.3 * NS], 400 * PS) + pulses(time, [30.0 * NS], dn_width)
    return waves


@pytest.mark.parametrize("width", [120 * PS, 240 * PS])
def test_dn_bound_known_answer(width):
    assert bench.dn_bound_ps(stopped_reference_waves(width), 1.8, "refbd") == pytest.approx(width / PS, abs=1.0)


def test_dn_bound_fails_when_dn_lasts_to_the_timeout():
    with pytest.raises(bench.SimulationError):
        bench.dn_bound_ps(stopped_reference_waves(4.4 * NS), 1.8, "refbd")


def test_dn_bound_fails_without_dn():
    waves = stopped_reference_waves(120 * PS)
    waves["v(dn)"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.SimulationError):
        bench.dn_bound_ps(waves, 1.8, "refbd")


def test_ring_that_did_not_wait_fails():
    with pytest.raises(bench.SimulationError):
        bench.injection_delays(injection_waves([10.2 * NS, 20.2 * NS], [10 * NS, 20 * NS]), 1.8, "refbd")


def free_waves(period, sel_at):
    time = np.arange(0, 20 * NS, 2 * PS)
    rises = [0.3 * NS + k * period for k in range(int((sel_at - 0.3 * NS) / period) + 1)]
    return {"time": time, "v(mux)": pulses(time, rises, period / 2), "v(sel)": pulses(time, [1 * NS, sel_at], 1 * NS)}


def test_free_period_known_answer():
    waves = free_waves(1.2 * NS, 15 * NS)

    assert bench.free_period(waves, 1.8, 3 * NS) == pytest.approx(1.2 * NS, abs=0.5 * PS)
    assert bench.free_period(free_waves(0.6 * NS, 15 * NS), 1.8, 3 * NS) == pytest.approx(0.6 * NS, abs=0.5 * PS)


def test_free_period_needs_the_arming_and_eight_edges():
    with pytest.raises(bench.SimulationError):
        bench.free_period(free_waves(1.2 * NS, 15 * NS), 1.8, 16 * NS)
    with pytest.raises(bench.SimulationError):
        bench.free_period(free_waves(1.2 * NS, 8 * NS), 1.8, 3 * NS)


def test_timeout_known_answer():
    time = np.arange(0, 40 * NS, 5 * PS)
    waves = {"time": time, "v(refbd)": pulses(time, [5 * NS], 5 * NS),
             "v(sel)": pulses(time, [14 * NS], 5.2 * NS), "v(line)": pulses(time, [14.5 * NS], 8 * NS)}

    assert bench.timeout_ns(waves, 1.8, "refbd") == pytest.approx(4.7, abs=0.01)


# parameters and lock points

def linear_params(steps=1.19, slope=0.5, icp_ua=10.0):
    """Bands that step by `steps` at 1.05 V and tune linearly with (1/f) df/dV = slope there."""
    params = {f"tune_v{k}": volts for k, volts in enumerate(bench.TUNE_VOLTS)}
    for band in range(8):
        preset = 400e6 * steps ** band
        for k, volts in enumerate(bench.TUNE_VOLTS):
            params[f"tune_b{band}_v{k}_mhz"] = preset * (1 + slope * (volts - 1.05)) / 1e6
    params.update({f"icp{code}_ua": icp_ua * (code + 1) for code in range(8)})
    params.update({"vpreset_v": 1.05, "c_loop_pf": 1.6})
    return params


def test_search_keeps_lowest_band_counting_66():
    params = linear_params()
    # band 4 gives 802 MHz at V_preset, a count of 64.2 at N = 8; band 5 gives 955 MHz
    assert bench.searched_band(params, 8) == 5
    assert bench.searched_band(params, 4) == 1


def test_lock_point_known_answer():
    params = linear_params()
    point = bench.lock_point(params, 8)
    preset = 400e6 * 1.19 ** 5

    assert point["band"] == 5
    assert point["vctrl_v"] == pytest.approx(1.05 + (800e6 / preset - 1) / 0.5, abs=1e-4)
    assert point["sensitivity_per_v"] == pytest.approx(0.5 * preset / 800e6, rel=1e-3)


def test_no_band_fast_enough_fails():
    params = linear_params(steps=1.05)
    with pytest.raises(ValueError):
        bench.lock_point(params, 8)


def test_icp_for_the_centre_gain():
    params = linear_params()
    # a = T S I / C = 0.17 at S = 0.5 * 955 / 800 needs 45.6 uA, code 4 (50 uA) against code 3 (40 uA)
    assert bench.icp_for_band(params, 5) == 4
    # twice the current per code halves the code
    assert bench.icp_for_band(linear_params(icp_ua=20.0), 5) == 1


def test_icp_for_a_low_and_a_high_gain():
    params = linear_params()
    # S = 0.5 * 955 / 800 at the lock point of band 5, so each 10 uA gives a = 0.0373
    code, gain = bench.icp_for_gain(params, 5, 8, 0.07)
    assert code == 1 and gain == pytest.approx(0.0746, abs=1e-3)
    code, gain = bench.icp_for_gain(params, 5, 8, 0.25)
    assert code == 6 and gain == pytest.approx(0.261, abs=1e-3)


def slower(params, factor):
    return {name: value * factor if name.startswith("tune_b") else value for name, value in params.items()}


def test_band_kept_only_at_the_slow_corner():
    typical = linear_params()
    slow = slower(typical, 0.85)
    # typical keeps bands 1 to 5 over N = 4 to 8; at 0.85 of its speed N = 8 needs band 6 (965 MHz at
    # V_preset), where S = 0.5 * 965 / 800 gives a = 0.0377 for each 10 uA, so a = 0.22 is code 5
    assert bench.slow_only_codes(typical, slow) == {6: 5}
    assert bench.slow_only_codes(typical, typical) == {}


def test_icp_table_takes_the_slow_band_from_the_slow_corner(tmp_path):
    typical = linear_params()
    bench.write_params(tmp_path / "tt.txt", typical, "test")
    bench.write_params(tmp_path / "ss.txt", slower(typical, 0.85), "test")
    table = tmp_path / "icp.svh"
    bench.write_icp_table(tmp_path / "tt.txt", "run tt", table, tmp_path / "ss.txt", "run ss")
    text = table.read_text()
    assert "ICP_RESET_BAND6 = 3'd5;" in text
    assert f"ICP_RESET_BAND5 = 3'd{bench.icp_for_band(typical, 5)};" in text
    assert "run ss" in text


def test_icp_table_with_a_garbled_slow_file_fails(tmp_path):
    bench.write_params(tmp_path / "tt.txt", linear_params(), "test")
    (tmp_path / "ss.txt").write_text("tune_b0_v0_mhz\n")
    with pytest.raises(ValueError):
        bench.write_icp_table(tmp_path / "tt.txt", "run tt", tmp_path / "icp.svh", tmp_path / "ss.txt", "run ss")


def test_icp_for_a_gain_outside_the_band_fails():
    with pytest.raises(ValueError):
        bench.icp_for_gain(linear_params(), 1, 8, 0.07)


def test_params_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / "params.txt"
    bench.write_params(path, {"a_ps": 1.5, "b_v": -2e-3}, "test")
    assert bench.read_params(path) == {"a_ps": 1.5, "b_v": -2e-3}

    path.write_text("a_ps 1.5\nb_v 2 3\n")
    with pytest.raises(ValueError):
        bench.read_params(path)
    path.write_text("a_ps 1.5\na_ps 2\n")
    with pytest.raises(ValueError):
        bench.read_params(path)


# model output

def test_cycle_errors_pairs_edges_and_marks_skips():
    fbref = [k * 10 * NS + 0.5 * NS for k in range(5)]
    fb = [fbref[0] - 30 * PS, fbref[1] + 20 * PS, fbref[3] - 5 * PS, fbref[4]]

    errors = bench.cycle_errors(fb, fbref, 0, 5)
    np.testing.assert_allclose([errors[k] for k in (0, 1, 3, 4)], [-30 * PS, 20 * PS, -5 * PS, 0], atol=1e-15)
    assert math.isnan(errors[2])
    with pytest.raises(bench.SimulationError):
        bench.cycle_errors(fb + [fbref[4] + 1 * NS], fbref, 0, 5)
    with pytest.raises(bench.SimulationError):
        bench.cycle_errors(fb, fbref, 2, 5)


def test_model_output_parsed():
    run = bench.parse_model_output(["fb 1000.5", "fbref 1010.0", "locked_ps 4200000.0",
                                    "ERROR: model/ac_ring_model.sv:77: MUX pulse of 120.0 ps",
                                    "       Time: 5  Scope: x", "end"])

    assert run["fb"] == [pytest.approx(1000.5 * PS)] and run["values"] == {"locked_ps": 4.2e6}
    assert len(run["errors"]) == 1
    with pytest.raises(bench.SimulationError):
        bench.parse_model_output(["locked_ps four"])


def test_worst_lock_time_either_order():
    assert bench.worst_lock_us([4.1, 5.3]) == 5.3
    assert bench.worst_lock_us([5.3, 4.1]) == 5.3
    assert bench.worst_lock_us([4.1, None]) == bench.MODEL_STOP_US


# the model's own parameter reader

@pytest.mark.parametrize("text", ["# no value\nrefb_delay_ps\n", "refb_delay_ps 50 60\n", "refb_delay_ps fifty\n",
                                  "refb_delay_ps 50\nrefb_delay_ps 51\n", "other 1\n"])
def test_model_refuses_bad_parameters(tmp_path, text):
    source = tmp_path / "top.sv"
    source.write_text("module top;\n  logic in, out, outd;\n  ac_refbuf_model u (.in(in), .out(out), .outd(outd));\n"
                      "  initial #10 $finish;\nendmodule\n")
    params = tmp_path / "params.txt"
    params.write_text(text + "refbd_delay_ps 475\n")
    binary = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "top", "-o", str(binary), str(source),
                    str(ROOT / "model" / "ac_refbuf_model.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True)

    assert done.returncode != 0 and "FATAL" in done.stdout


def test_model_reads_good_parameters(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("`timescale 1ps / 1fs\nmodule top;\n  logic in, out, outd;\n"
                      "  ac_refbuf_model u (.in(in), .out(out), .outd(outd));\n"
                      "  initial begin in = 0; #100 in = 1; #60 $display(\"%b%b\", out, outd); #500 "
                      "$display(\"%b%b\", out, outd); $finish; end\nendmodule\n")
    params = tmp_path / "params.txt"
    params.write_text("# delays\nrefb_delay_ps 50\nrefbd_delay_ps 475\n")
    binary = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "top", "-o", str(binary), str(source),
                    str(ROOT / "model" / "ac_refbuf_model.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True)

    assert done.returncode == 0 and done.stdout.split()[:2] == ["10", "11"]


def test_simulators_present():
    for tool in ("iverilog", "vvp", "ngspice"):
        assert shutil.which(tool), tool


def test_bandwidth_known_answer():
    # a = 0.17 keeps 0.83 a cycle: -ln(0.83) * 100 MHz / (2 pi) = 2.966 MHz
    assert bench.bandwidth_mhz(0.17) == pytest.approx(2.966, abs=1e-3)
    assert bench.bandwidth_mhz(0.0) == 0.0
    with pytest.raises(ValueError):
        bench.bandwidth_mhz(1.2)


def test_arming_after_a_hold_is_passed_over():
    waves = injection_waves([9.7 * NS, 19.7 * NS], [10 * NS, 20 * NS])
    # PFDRST held high from a timeout before the second arming, released at its pulse's end
    waves["v(pfdrst)"] = pulses(waves["time"], [9.19 * NS, 15 * NS], 180 * PS) + pulses(
        waves["time"], [15 * NS], 19.19 * NS + 180 * PS - 15 * NS)
    waves["v(pfdrst)"] = np.minimum(waves["v(pfdrst)"], 1.8)
    delays = bench.injection_delays(waves, 1.8, "refbd")

    assert delays["pfdrst_start_ps"] == pytest.approx(90, abs=0.5)


# the ring's lag behind VCTRL

def lagged_periods(tau, step_at=5e-9, before=1200e-12, change=-17e-12, stop=60e-9):
    """Periods of a ring whose period follows a VCTRL step through a first-order lag tau."""
    times, periods, t = [], [], 0.0
    while t < stop:
        middle = t + before / 2
        settled = 0.0 if middle < step_at else 1 - math.exp(-(middle - step_at) / tau)
        period = before + change * settled
        times.append(t + period / 2)
        periods.append(period)
        t += period
    return np.array(times), np.array(periods)


@pytest.mark.parametrize("tau", [3e-9, 7e-9, 14e-9])
def test_fit_lag_finds_the_time_constant(tau):
    times, periods = lagged_periods(tau)

    assert bench.fit_lag(times, periods, 5e-9) == pytest.approx(tau, rel=0.1)


def test_fit_lag_reads_a_step_up_as_well():
    times, periods = lagged_periods(7e-9, change=+17e-12)

    assert bench.fit_lag(times, periods, 5e-9) == pytest.approx(7e-9, rel=0.1)


def test_fit_lag_fails_without_a_step():
    times, periods = lagged_periods(7e-9, change=0.0)

    with pytest.raises(bench.SimulationError):
        bench.fit_lag(times, periods, 5e-9)


@pytest.mark.parametrize("cut", ["short", "nan", "shape"])
def test_fit_lag_fails_on_garbled_input(cut):
    times, periods = lagged_periods(7e-9)
    if cut == "short":
        times, periods = times[:10], periods[:10]
    elif cut == "nan":
        periods[20] = math.nan
    else:
        periods = periods[:-1]

    with pytest.raises(bench.SimulationError):
        bench.fit_lag(times, periods, 5e-9)


# bandwidth from the decay after the peak

def lagged_response(gain, lag_ns, step=50 * PS, offset=18 * PS, before=4, cycles=30):
    errors = [offset] * before + [offset - step]
    control, followed = gain * step, 0.0
    for _ in range(cycles):
        total = 0.0
        for _ in range(100):
            followed += (control - followed) * (1 - math.exp(-0.1 / lag_ns))
            total += followed / 100
        errors.append(offset + total)
        control -= gain * total
    return errors


def test_from_peak_starts_one_cycle_before_the_largest_correction():
    errors = lagged_response(0.17, 7.0)
    tail = bench.from_peak(errors, 4)
    response = np.array(errors[5:]) - 18 * PS

    assert tail[1] == pytest.approx(errors[5 + int(np.argmax(response))])


def test_decay_from_the_peak_tells_gains_apart():
    # a model with 1.25 times the gain decays visibly faster from its peak
    slow = bench.fit_loop_gain(bench.from_peak(lagged_response(0.17, 7.0), 4))
    fast = bench.fit_loop_gain(bench.from_peak(lagged_response(0.17 * 1.25, 7.0), 4))

    assert 0.05 < slow < fast < 0.6


def test_decay_without_a_lag_is_the_gain():
    errors = [18 * PS] * 4 + [18 * PS - 50 * PS] + [18 * PS + 0.17 * 50 * PS * 0.83 ** k for k in range(30)]

    assert bench.fit_loop_gain(bench.from_peak(errors, 4)) == pytest.approx(0.17, abs=1e-3)


@pytest.mark.parametrize("errors", [[18 * PS] * 6, [18 * PS] * 4 + [math.nan] * 10])
def test_from_peak_fails_on_short_or_skipped(errors):
    with pytest.raises(bench.SimulationError):
        bench.from_peak(errors, 4)


# charge per comparison against FB's lag

def kinked_charges(skews_ps, zero=12.0, up=50e-6, dn=40e-6, kink=-18.0):
    """Net charge (C) of a comparison: up A a ps above the kink, dn A a ps below it, zero at zero."""
    skews = np.asarray(skews_ps, dtype=float)
    at_kink = up * (kink - zero) * PS
    return np.where(skews >= kink, up * (skews - zero) * PS, at_kink + dn * (skews - kink) * PS)


def test_charge_slopes_known_answer():
    skews = bench.GAIN_SKEWS_PS
    zero, up, dn = bench.charge_slopes(skews, kinked_charges(skews))

    assert zero == pytest.approx(12.0, abs=0.01)
    assert up == pytest.approx(50e-6, rel=1e-3)
    # from 88 ps before the zero: 30 ps at 50 uA and 70 ps at 40 uA
    assert dn == pytest.approx(43e-6, rel=1e-3)


def test_charge_slopes_sides_are_not_swapped():
    skews = bench.GAIN_SKEWS_PS
    _, up, dn = bench.charge_slopes(skews, kinked_charges(skews, up=40e-6, dn=80e-6, kink=0.0))

    assert up == pytest.approx(40e-6, rel=1e-3)
    assert dn == pytest.approx((12 * 40e-6 + 88 * 80e-6) / 100, rel=1e-3)


def test_charge_slopes_garbled_fail():
    skews = bench.GAIN_SKEWS_PS
    good = kinked_charges(skews)
    with pytest.raises(bench.SimulationError):
        bench.charge_slopes(skews, np.where(np.arange(len(skews)) == 5, np.nan, good))
    with pytest.raises(bench.SimulationError):
        bench.charge_slopes(skews[:-1], good)
    # no zero of the charge inside the deck
    with pytest.raises(bench.SimulationError):
        bench.charge_slopes(skews, kinked_charges(skews, zero=80.0))
    # a charge that falls with FB's lag
    with pytest.raises(bench.SimulationError):
        bench.charge_slopes(skews, -good)


def test_pulse_points_known_answer_and_overlap():
    points = bench.pulse_points([(1e-9, 2e-9)], edge=10 * PS)
    assert [level for _, level in points] == [0, 0, 1, 1, 0]
    assert [time / NS for time, _ in points] == pytest.approx([0, 1, 1.01, 2, 2.01])
    assert bench.pulse_points([(0.0, 1e-9)], edge=10 * PS)[0] == (0.0, 0)
    with pytest.raises(bench.SimulationError):
        bench.pulse_points([(1e-9, 3e-9), (2e-9, 4e-9)])


# sign detector trials

def early_waves(line_rise, ref_rise, early_high):
    """LINE and REFBD rising at the given times, EARLY high from 0.3 ns after each trial that is in
    early_high until 1 ns before the next; None in early_high leaves EARLY at half the supply."""
    time = np.arange(0, 30 * NS, 1 * PS)
    early = np.zeros_like(time)
    for start, level in zip(line_rise, early_high):
        window = (time > start + 0.3 * NS) & (time < start + 3 * NS)
        early[window] = 0.9 if level is None else 1.8 * level
    return {"time": time, "v(line)": pulses(time, line_rise, 600 * PS),
            "v(refbd)": pulses(time, ref_rise, 2 * NS), "v(early)": early}


def test_early_decisions_known_answer():
    line = [5 * NS, 10 * NS, 15 * NS]
    ref = [5 * NS + 3 * PS, 10 * NS - 2 * PS, 15 * NS]
    waves = early_waves(line, ref, [1, 0, None])

    results = bench.early_decisions(waves, 1.8, "refbd", [t - 300 * PS for t in line], 1 * NS)

    assert [decision for _, decision in results] == [1, 0, None]
    assert [skew / PS for skew, _ in results] == pytest.approx([-3, 2, 0], abs=0.05)


def test_early_decisions_without_a_reference_edge_fail():
    waves = early_waves([5 * NS, 10 * NS], [5 * NS, 12 * NS], [1, 0])
    with pytest.raises(bench.SimulationError):
        bench.early_decisions(waves, 1.8, "refbd", [4.7 * NS, 9.7 * NS], 1 * NS)


def test_flip_point_known_answer_in_any_order():
    results = [(3 * PS, 0), (-5 * PS, 1), (1 * PS, 1), (0.5 * PS, None), (-3 * PS, 1), (5 * PS, 0)]

    assert bench.flip_point(results) == pytest.approx(2 * PS)
    assert bench.flip_point(list(reversed(results))) == pytest.approx(2 * PS)


def test_flip_point_without_one_clean_flip_fails():
    with pytest.raises(bench.SimulationError):
        bench.flip_point([(-2 * PS, 1), (0, 1), (2 * PS, 1)])
    with pytest.raises(bench.SimulationError):
        bench.flip_point([(-2 * PS, 0), (2 * PS, 1)])
    with pytest.raises(bench.SimulationError):
        bench.flip_point([(-4 * PS, 1), (-2 * PS, 0), (0, 1), (2 * PS, 0)])
    with pytest.raises(bench.SimulationError):
        bench.flip_point([(-2 * PS, None), (2 * PS, 0)])


# the pump model's charge per comparison

PUMP_PARAMS = """icp0_ua 10\nicp1_ua 20\nicp2_ua 30\nicp3_ua 40\nicp4_ua 50\nicp5_ua 60\nicp6_ua 70\nicp7_ua 80
offset_trim0_ps 60\noffset_trim8_ps 40\noffset_trim16_ps 20\noffset_trim24_ps 10\noffset_trim31_ps 0
pfd_reset_ps 300\npump_up_gain 1.5\npump_dn_gain 1.1\npump_zero_ps 10\niref_ua 10\npreset_tau_ns 5\nc_loop_pf 1.6
"""

PUMP_BENCH = """`timescale 1ps / 1fs
module top;
  logic up, dn;
  logic [2:0] icp;
  logic [4:0] trim;
  real current, conductance, source_v, charge, held;
  realtime last;
  ac_cpump_model u (.up(up), .upb(~up), .dn(dn), .dnb(~dn), .icp(icp), .trim(trim), .preset(1'b0),
                    .iref(10.0), .vpreset(1.0), .current(current), .conductance(conductance), .source_v(source_v));
  always @(current) begin
    charge += held * ($realtime - last) * 1.0e-12;
    held = current;
    last = $realtime;
  end
  task automatic comparison(input real first_ps, input bit up_first, output real fc);
    charge = 0.0;
    last = $realtime;
    if (up_first) up = 1; else dn = 1;
    #(first_ps);
    if (up_first) dn = 1; else up = 1;
    #300;
    up = 0;
    dn = 0;
    #100;
    fc = charge * 1.0e15;
  endtask
  real q1, q2, q3, q4, q5;
  initial begin
    up = 0; dn = 0; icp = 3; trim = 16; charge = 0.0; held = 0.0; last = 0;
    #1000;
    comparison(100.0, 1, q1);
    comparison(100.0, 0, q2);
    comparison(10.0, 1, q3);
    trim = 24;
    #100;
    comparison(100.0, 1, q4);
    comparison(1000.0, 0, q5);
    $display("%0.4f %0.4f %0.4f %0.4f %0.4f", q1, q2, q3, q4, q5);
    $finish;
  end
endmodule
"""


def run_pump_model(tmp_path, params):
    source = tmp_path / "top.sv"
    source.write_text(PUMP_BENCH)
    (tmp_path / "params.txt").write_text(params)
    binary = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "top", "-o", str(binary), str(source),
                    str(ROOT / "model" / "ac_cpump_model.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={tmp_path / 'params.txt'}"],
                          capture_output=True, text=True)


def test_pump_model_charge_known_answer(tmp_path):
    done = run_pump_model(tmp_path, PUMP_PARAMS)
    q_up, q_dn, q_zero, q_trim, q_long = (float(value) for value in done.stdout.split()[:5])

    # TRIM 16: zero at 10 ps, so the overlap drives -40 uA * 1.5 * 10 / 300 = -2 uA for 300 ps
    assert q_up == pytest.approx(40e-6 * 1.5 * 100e-12 * 1e15 - 0.6, abs=0.01)
    assert q_dn == pytest.approx(-40e-6 * 1.1 * 100e-12 * 1e15 - 0.6, abs=0.01)
    assert q_zero == pytest.approx(0.0, abs=0.01)
    # TRIM 24 moves the zero by -10 ps to 0, so the overlap drives nothing
    assert q_trim == pytest.approx(6.0, abs=0.01)
    # a lone DN of 1 ns: the gain for 130 ps, then the DC current
    assert q_long == pytest.approx(-40e-6 * (1.1 * 130e-12 + 870e-12) * 1e15, abs=0.01)


def test_pump_model_refuses_a_missing_gain(tmp_path):
    done = run_pump_model(tmp_path, PUMP_PARAMS.replace("pump_dn_gain 1.1\n", ""))

    assert done.returncode != 0 and "FATAL" in done.stdout


# the divider model's arming rule, on the ring model at a fixed frequency

DIVIDER_BENCH = """`timescale 1ps / 1fs
module top;
  real stop_ns, slow_ns, locked_ns;
  int nsel_value;
  logic locked;
  logic refb, refbd, inj_en, mux, line, sel, fb, fbref, pfdrst, wclr, div, reflost, armedq, wideq, earlyq;
  logic [2:0] nsel;
  real vctrl;
  ac_ring_model ring (.mux(mux), .line(line), .vctrl(vctrl), .band(3'd0), .refb(refbd), .sel(sel));
  ac_divider_model divider (
    .mux(mux), .line(line), .refb(refb), .refbd(refbd), .nsel(nsel), .inj_en(inj_en), .wide(1'b0),
    .early(1'b0), .locked(locked), .band(3'd0), .sel(sel), .fb(fb), .fbref(fbref), .pfdrst(pfdrst), .wclr(wclr), .div(div),
    .reflost(reflost), .armedq(armedq), .wideq(wideq), .earlyq(earlyq));
  initial begin
    if (!$value$plusargs("nsel=%d", nsel_value)) $fatal(1, "no +nsel");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 1.0e9;
    if (!$value$plusargs("slow_ns=%f", slow_ns)) slow_ns = 1.0e9;
    if (!$value$plusargs("locked_ns=%f", locked_ns)) locked_ns = 1.0e9;
    nsel = nsel_value;
    locked = 1'b0;
    fork
      #(locked_ns * 1.0e3) locked = 1'b1;
    join_none
    vctrl = 1.0;
    fork
      #(slow_ns * 1.0e3) vctrl = 0.55;
    join_none
    inj_en = 0;
    #20000 inj_en = 1;
    #980000 $display("end");
    $finish;
  end
  always @(refb) refbd <= #400 refb;
  initial begin
    refb = 0;
    #5000;
    forever begin
      if ($realtime < stop_ns * 1.0e3) refb = 1;
      #5000 refb = 0;
      #5000;
    end
  end
  always @(posedge sel) $display("sel %0.1f %0s", $realtime, divider.armed ? "normal" : "rephase");
  always @(posedge divider.compare) $display("compare %0.1f", $realtime);
  always @(posedge fb) $display("fb %0.1f", $realtime);
  always @(negedge refb) $display("refb_fall %0.1f", $realtime);
  always @(posedge divider.timed_out) $display("timeout %0.1f", $realtime);
  always @(posedge reflost) $display("reflost %0.1f", $realtime);
  always @(posedge divider.hold) if (!refb) $display("held %0.1f", $realtime);
endmodule
"""


def divider_params(ring_mhz):
    """The ring at ring_mhz at 1.0 V and 0.55 times that at 0.55 V."""
    lines = [f"tune_v{k} {volts}" for k, volts in enumerate(bench.TUNE_VOLTS)]
    lines += [f"tune_b{band}_v{k}_mhz {ring_mhz * volts:.3f}"
              for band in range(8) for k, volts in enumerate(bench.TUNE_VOLTS)]
    lines += [f"line_mux_b{band}_ps 100" for band in range(8)] + [f"fb_delay_b{band}_ps 50" for band in range(8)]
    lines += ["ref_mux_ps 100", "ring_lag_ns 1", "sel_delay_ps 200", "sel_clear_ps 150", "sel_timeout_ns 3.5",
              "pfdrst_start_ps 100", "pfdrst_width_ps 200", "fbref_delay_ps 50", "dn_bound_ps 150"]
    return "\n".join(lines) + "\n"


def run_divider(tmp_path, ring_mhz, nsel, stop_ns=None, slow_ns=None, locked_ns=None):
    source = tmp_path / "top.sv"
    source.write_text(DIVIDER_BENCH)
    (tmp_path / "params.txt").write_text(divider_params(ring_mhz))
    binary = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "top", "-o", str(binary), str(source),
                    str(ROOT / "model" / "ac_ring_model.sv"), str(ROOT / "model" / "ac_divider_model.sv")], check=True)
    arguments = [f"+params={tmp_path / 'params.txt'}", f"+nsel={nsel}"]
    if stop_ns is not None:
        arguments.append(f"+stop_ns={stop_ns}")
    if slow_ns is not None:
        arguments.append(f"+slow_ns={slow_ns}")
    if locked_ns is not None:
        arguments.append(f"+locked_ns={locked_ns}")
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, check=True)
    assert "end" in done.stdout.split()
    events = {"normal": [], "rephase": [], "compare": [], "refb_fall": [], "timeout": [], "reflost": [], "held": [],
              "fb": []}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields[0] == "sel":
            events[fields[2]].append(float(fields[1]))
        elif fields[0] in events:
            events[fields[0]].append(float(fields[1]))
    return events


def test_ring_fast_arms_every_cycle_after_one_rephase(tmp_path):
    # 8 periods at 810 MHz end 123 ps before the reference, so every phased cycle is a normal arming
    events = run_divider(tmp_path, 810.0, 4)

    assert len(events["rephase"]) == 1 and events["rephase"][0] < events["normal"][0]
    assert len(events["normal"]) >= 95 and not events["compare"] and not events["timeout"]


def test_ring_late_is_compared_then_rephased(tmp_path):
    # 3 % slow: 0.33 ns late, past the 0.24 ns at which REFB is already high at the check
    events = run_divider(tmp_path, 776.0, 4)

    assert not events["normal"] and not events["timeout"]
    assert len(events["compare"]) >= 45
    # each compare-only cycle is followed by one re-phase before the next
    for first, second in zip(events["compare"], events["compare"][1:]):
        assert sum(first < when < second for when in events["rephase"]) == 1


def test_ring_over_half_a_period_late_is_never_compared(tmp_path):
    # The ring drops from 810 to 446 MHz just after the injection at 505.4 ns, so that cycle ends about
    # 8 ns late and its check comes after REFB has risen at 515 ns and fallen at 520 ns.
    events = run_divider(tmp_path, 810.0, 4, slow_ns=505.5)

    assert events["normal"][-1] < 506e3 < events["held"][-1]
    assert not events["compare"]


@pytest.mark.parametrize("nsel, ring_mhz, falls", [(4, 776.0, 3), (0, 350.0, 2)])
def test_rephase_at_the_counted_fall(tmp_path, nsel, ring_mhz, falls):
    events = run_divider(tmp_path, ring_mhz, nsel)
    period_ps = 1e6 / ring_mhz
    delays = []
    for when in events["rephase"][1:]:
        fall = max(edge for edge in events["refb_fall"] if edge < when)
        delays.append(when - fall - 200)

    # the k-th LINE fall after REFB's fall lies between k - 1 and k ring periods after it
    assert delays and all((falls - 1) * period_ps <= delay <= falls * period_ps for delay in delays)


def test_reference_stopped_low_raises_reflost(tmp_path):
    events = run_divider(tmp_path, 810.0, 4, stop_ns=500)

    assert len(events["timeout"]) == 2 and len(events["reflost"]) == 1
    assert 500e3 < events["timeout"][0] < events["timeout"][1] == events["reflost"][0]


def first_hold_after(events, when):
    held = min(t for t in events["held"] if t > when)
    fb = max(t for t in events["fb"] if t < held)
    return held - fb


def test_locked_bounds_a_comparison_whose_reference_stopped(tmp_path):
    # the reference stops at 500 ns, so the next normal arming's FB finds no REFBD
    events = run_divider(tmp_path, 810.0, 4, stop_ns=500, locked_ns=100)

    assert first_hold_after(events, 500e3) == pytest.approx(150.0, abs=1.0)
    assert len(events["reflost"]) == 1


def test_unlocked_holds_only_at_the_timeout(tmp_path):
    events = run_divider(tmp_path, 810.0, 4, stop_ns=500)

    assert first_hold_after(events, 500e3) > 3000.0


def test_a_step_that_is_not_corrected_gives_no_bandwidth():
    # locked, the stepped edge, then an error that creeps up instead of decaying
    errors = [20.8e-12, 21.0e-12, 21.1e-12, 21.3e-12, -28.6e-12] + [23.3e-12 + 0.03e-12 * k for k in range(30)]
    assert bench.bandwidth_mhz(bench.fit_loop_gain(bench.from_peak(errors, 4))) == 0.0
    assert bench.bandwidth_mhz(0.17) == pytest.approx(2.96, abs=0.01)
    with pytest.raises(ValueError):
        bench.bandwidth_mhz(1.2)
