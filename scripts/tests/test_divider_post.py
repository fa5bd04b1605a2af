import numpy as np
import pytest

import divider_post as post

NS = 1e-9
PS = 1e-12
VDD = 1.8
EDGE = 20 * PS


def waves(t_end, **signals):
    """Waves from {name: (initial level, toggle times in ns)}, with 20 ps ramps."""
    shapes = {}
    for name, (level, toggles) in signals.items():
        times, values = [0.0], [level * VDD]
        for toggle in toggles:
            times += [toggle * NS - EDGE / 2, toggle * NS + EDGE / 2]
            values += [level * VDD, (1 - level) * VDD]
            level = 1 - level
        times.append(t_end * NS)
        values.append(level * VDD)
        shapes[name] = (np.array(times), np.array(values))
    time = np.unique(np.concatenate([t for t, _ in shapes.values()]))
    data = {"time": time}
    for name, (t, v) in shapes.items():
        data[f"v({name})"] = np.interp(time, t, v)
    return post.Waves(data, VDD)


# narrowest pulse

@pytest.mark.parametrize("toggles, width", [
    pytest.param([4, 5, 6, 6.3, 7, 8], 0.3, id="narrow high last"),
    pytest.param([4, 4.25, 5, 6, 7, 8], 0.25, id="narrow high first"),
    pytest.param([4, 5, 5.2, 6, 7], 0.2, id="narrow low"),
])
def test_narrowest_pulse(toggles, width):
    run = waves(10, mux=(0, toggles))

    assert post.narrowest_pulse(run, "mux") == pytest.approx(width * NS, abs=1 * PS)


def test_narrowest_pulse_skips_start_up():
    run = waves(10, mux=(0, [1, 1.1, 4, 5, 6, 7]))

    assert post.narrowest_pulse(run, "mux") == pytest.approx(1 * NS, abs=1 * PS)


def test_narrowest_pulse_needs_edges():
    with pytest.raises(ValueError):
        post.narrowest_pulse(waves(10, mux=(0, [4])), "mux")


# normal arming

def arming_run(line_to_fb=50, refbd_to_fbref=45):
    # LINE falls at 10 ns and SEL arms 150 ps later; REFB rises at 10.45 ns
    # and REFBD 420 ps after it, while LINE has risen at 10.6 ns and waits.
    return waves(
        14,
        line=(1, [10.0, 10.6, 12.0]),
        sel=(0, [10.15, 11.1]),
        refb=(0, [10.45, 12.5]),
        refbd=(0, [10.87, 12.9]),
        fb=(0, [10.6 + line_to_fb / 1000, 11.15]),
        fbref=(0, [10.87 + refbd_to_fbref / 1000, 13.0]),
        pfdrst=(0, [10.08, 10.3]),
    )


def test_normal_arming_figures():
    result = post.normal_arming(arming_run(), 10.45 * NS)

    assert result["sel_delay_ps"] == pytest.approx(150, abs=0.5)
    assert result["fb_skew_ps"] == pytest.approx(5, abs=0.5)
    assert result["fb_delay_ps"] == pytest.approx(50, abs=0.5)
    assert result["pfdrst_start_ps"] == pytest.approx(80, abs=0.5)
    assert result["pfdrst_pulse_ps"] == pytest.approx(220, abs=0.5)
    assert result["pfdrst_end_ps"] == pytest.approx(300, abs=0.5)
    assert result["mux_wait_ps"] == pytest.approx(270, abs=0.5)
    assert result["sel_clear_ps"] == pytest.approx(230, abs=0.5)
    assert result["refbd_delay_ns"] == pytest.approx(0.42, abs=1e-3)
    assert result["refbd_margin_ps"] == pytest.approx(120, abs=0.5)


def test_fb_skew_sign():
    result = post.normal_arming(arming_run(line_to_fb=40, refbd_to_fbref=52), 10.45 * NS)

    assert result["fb_skew_ps"] == pytest.approx(-12, abs=0.5)


def test_normal_arming_needs_an_arming():
    run = waves(14, line=(1, [10.0, 10.6]), sel=(0, []), refb=(0, [10.45]), refbd=(0, [10.87]),
                fb=(0, []), fbref=(0, [10.92]), pfdrst=(0, []))

    with pytest.raises(ValueError):
        post.normal_arming(run, 10.45 * NS)


def test_arming_without_line_fall_is_rejected():
    run = waves(14, line=(1, [10.0, 10.6]), sel=(0, [11.5]))

    with pytest.raises(ValueError, match="no LINE fall"):
        post.armings(run)


# late reference

def late_run(margins_ps, up_set):
    # armed cycles every 10 ns; REFBD rises 0.5 ns after each LINE fall and
    # PFDRST ends margin before it
    line, sel, refb, refbd, pfdrst, up = [], [], [], [], [], []
    for k, (margin, set_up) in enumerate(zip(margins_ps, up_set)):
        fall = 10 + 10 * k
        line += [fall, fall + 0.6]
        sel += [fall + 0.15, fall + 1.0]
        refb += [fall + 0.08, fall + 3]
        refbd += [fall + 0.5, fall + 3.4]
        pfdrst += [fall + 0.05, fall + 0.5 - margin / 1000]
        if set_up:
            up += [fall + 0.6, fall + 0.8]
    return waves(10 + 10 * len(margins_ps), line=(1, line), sel=(0, sel), refb=(0, refb),
                 refbd=(0, refbd), pfdrst=(0, pfdrst), up=(0, up))


@pytest.mark.parametrize("margins", [[120, 60, 90], [60, 90, 120]], ids=["least second", "least first"])
def test_late_reference_least_margin(margins):
    run = late_run(margins, [True] * 3)

    offsets, margin, missed = post.late_reference(run, run.rises("refb"))

    assert margin == pytest.approx(60 * PS, abs=0.5 * PS)
    assert missed == 0
    np.testing.assert_allclose(offsets, 80 * PS, atol=0.5 * PS)


def test_late_reference_counts_missing_up():
    run = late_run([100, 100, 100], [True, False, True])

    assert post.late_reference(run, run.rises("refb"))[2] == 1


def skip_run(stale_up):
    # one armed cycle at 10 ns, then REFB 50 ps after the LINE fall at 20 ns
    # leaves SEL as a runt, so the injection is skipped
    up = [10.6, 10.8] + ([18.0] if stale_up else [])
    return waves(30, line=(1, [10.0, 10.6, 20.0, 20.6]), sel=(0, [10.15, 11.0, 20.12, 20.14]),
                 refb=(0, [10.08, 13, 20.05, 23]), refbd=(0, [10.5, 13.4, 20.47, 23.4]),
                 pfdrst=(0, [10.05, 10.4, 20.05, 20.1]), up=(0, up))


def test_skipped_late_cycle_with_up_held():
    run = skip_run(stale_up=True)

    offsets, margin, missed = post.late_reference(run, run.rises("refb"))

    assert missed == 0
    np.testing.assert_allclose(offsets, [80 * PS, 50 * PS], atol=0.5 * PS)
    assert margin == pytest.approx(100 * PS, abs=0.5 * PS)


def test_skipped_late_cycle_without_up():
    run = skip_run(stale_up=False)

    assert post.late_reference(run, run.rises("refb"))[2] == 1


# early release of the PFD

def test_early_release_counted():
    # armed at 10 ns and injected at 10.6 ns, SEL ends at 10.7 ns, then a release at 15 ns
    run = waves(20, line=(1, [10.0, 10.6]), sel=(0, [10.15, 10.7]), refbd=(0, [10.55, 15.55]),
                pfdrst=(1, [10.8, 14.0, 15.0]))

    assert post.early_releases(run) == 1


def test_short_pulse_on_a_free_pfd_is_not_a_release():
    run = waves(20, line=(1, [10.0, 10.6]), sel=(0, [10.15, 10.7]), refbd=(0, [10.55, 15.55]),
                pfdrst=(1, [10.8, 14.0, 14.2]))

    assert post.early_releases(run) == 0


def test_release_after_the_injection_is_not_early():
    run = waves(20, line=(1, [10.0, 10.6]), sel=(0, [10.15, 10.7]), refbd=(0, [10.55, 15.55]),
                pfdrst=(1, [10.8]))

    assert post.early_releases(run) == 0


def test_release_at_the_arming_pulse_is_early():
    # the PFD let go at the arming pulse, before the injected edge: the first comparison would
    # measure the ring's wait for REFB
    run = waves(20, line=(1, [10.0, 10.6]), sel=(0, [10.15, 10.7]), refbd=(0, [10.55, 15.55]),
                pfdrst=(1, [10.3]))

    assert post.early_releases(run) == 1


def test_release_after_a_timeout_is_early():
    # SEL armed at 10 ns times out at 14 ns with REFBD low; the PFD must stay held
    run = waves(20, line=(1, [10.0, 10.6]), sel=(0, [10.15, 14.0]), refbd=(0, [16.0, 18.0]),
                pfdrst=(1, [14.1]))

    assert post.early_releases(run) == 1


# held flags

def flag_run(early_events, earlyq_toggles, rephase=False, armedq=None):
    # captures (HALF rising) at 15, 25 and 35 ns, WCLR from 0.3 to 1 ns after
    # each; armed every cycle at 8 + 10k ns from a LINE fall 0.15 ns before; WIDE never set.
    # With rephase, the second arming finds the PFD held and sets no ARMED.
    half, wclr = [], []
    for capture in (15, 25, 35):
        half += [capture, capture + 1.25]
        wclr += [capture + 0.3, capture + 1.0]
    sel = [t for k in range(3) for t in (8 + 10 * k, 9 + 10 * k)]
    line = [t for k in range(3) for t in (7.85 + 10 * k, 8.5 + 10 * k)]
    cycles = (0, 2) if rephase else (0, 1, 2)
    armed = [t for k in cycles for t in (8.1 + 10 * k, 15.4 + 10 * k)]
    early = [t for event in early_events for t in (event, 15.4 + 10 * ((event - 5) // 10))]
    if armedq is None:
        armedq = [15.2, 25.2, 35.2] if rephase else [15.2]
    pfdrst = [17, 19.5] if rephase else []
    return waves(40, **{"xdut.half": (0, half), "wclr": (0, wclr), "sel": (0, sel), "line": (1, line),
                        "pfdrst": (0, pfdrst), "xdut.armed": (0, armed), "wide": (0, []), "early": (0, early),
                        "armedq": (0, armedq), "wideq": (0, []), "earlyq": (0, earlyq_toggles)})


def test_held_flags_caught():
    run = flag_run([20.1], [25.2, 35.2])

    errors, checks = post.held_flag_errors(run)

    assert (errors, checks) == (0, 6)


def test_held_armed_not_expected_after_a_rephase():
    run = flag_run([20.1], [25.2, 35.2], rephase=True)

    assert post.held_flag_errors(run) == (0, 6)


def test_held_armed_kept_through_a_rephase_is_an_error():
    run = flag_run([20.1], [25.2, 35.2], rephase=True, armedq=[15.2])

    assert post.held_flag_errors(run)[0] == 1


def test_held_flag_missed():
    run = flag_run([20.1], [])

    assert post.held_flag_errors(run)[0] == 1


def test_held_flag_changing_away_from_capture():
    run = flag_run([20.1], [25.2, 30.0])

    assert post.held_flag_errors(run)[0] == 1


# counter

def counter_run(periods_n, wrong_at=None):
    # 1.2 GHz clock, DIV rising every N clock rises, N = 4 + NSEL
    clock = 0.8333
    rises = np.arange(1, 400) * clock
    div, nc0, k = [], [], 0
    for index, n in enumerate(periods_n):
        step = n + (1 if index == wrong_at else 0)
        div += [rises[k] + 0.05, rises[k] + 0.05 + 2 * clock]
        k += step
    toggles = [t for r in rises[:k + 2] for t in (r, r + clock / 2)]
    changes = [rises[sum(periods_n[:i])] - 0.2 for i in range(1, len(periods_n))
               if periods_n[i] != periods_n[i - 1]]
    return waves(rises[k + 2], muxc=(0, toggles), divc=(0, div), nc2=(0, []), nc1=(0, []),
                 nc0=(0, changes))


def test_counter_counts():
    errors, checked, frequency = post.counter_errors(counter_run([4, 4, 4, 5, 5, 5, 5]))

    assert errors == 0
    assert checked[4] >= 1 and checked[5] >= 1
    assert frequency == pytest.approx(1.2e9, rel=1e-3)


def test_counter_wrong_period():
    assert post.counter_errors(counter_run([4, 4, 4, 5, 5, 5, 5], wrong_at=5))[0] == 1


def counter_bench(tmp_path, lost):
    # every N from 4 to 8 three times on a 1.2 GHz clock, NSEL changing 0.2 ns before each new N,
    # INJ_EN at 1 ns and REFLOST at the given times, written as wrdata
    periods_n = [4, 4, 4, 5, 5, 5, 6, 6, 6, 7, 7, 7, 8, 8, 8]
    clock = 0.8333
    rises = np.arange(1, 400) * clock
    div, k, starts = [], 0, []
    for n in periods_n:
        starts.append(rises[k])
        div += [rises[k] + 0.05, rises[k] + 0.05 + 2 * clock]
        k += n
    toggles = [t for r in rises[:k + 2] for t in (r, r + clock / 2)]
    bits = {name: [] for name in ("nc2", "nc1", "nc0")}
    level = {name: 0 for name in bits}
    for start, n, previous in zip(starts[1:], periods_n[1:], periods_n):
        if n == previous:
            continue
        for shift, name in enumerate(("nc2", "nc1", "nc0")):
            bit = (n - 4) >> (2 - shift) & 1
            if bit != level[name]:
                bits[name].append(start - 0.2)
                level[name] = bit
    run = waves(rises[k + 2], muxc=(0, toggles), divc=(0, div), injc=(0, [1.0]), lostc=(0, lost),
                **{name: (0, times) for name, times in bits.items()})
    names = ["muxc", "divc", "nc2", "nc1", "nc0", "injc", "lostc"]
    table = np.column_stack([run.time] + [run.wave(name) for name in names])
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(tmp_path / post.COUNT, table, header=header, comments="")


def test_counter_figures(tmp_path):
    counter_bench(tmp_path, [9.0])
    result = post.counter_figures(tmp_path, VDD)

    assert result["count_errors"] == 0
    assert result["count_mhz"] == pytest.approx(1200, rel=1e-3)
    assert result["reflost_stuck_high"] == 1
    assert result["reflost_stuck_high_ns"] == pytest.approx(8, abs=1e-3)


def test_counter_without_reflost(tmp_path):
    counter_bench(tmp_path, [])
    result = post.counter_figures(tmp_path, VDD)

    assert result["reflost_stuck_high"] == 0


def test_counter_file_missing(tmp_path):
    with pytest.raises(OSError):
        post.counter_figures(tmp_path, VDD)


# INJ_EN edges against REFB

def test_enable_phases():
    # REFB every 10 ns from 10 ns, INJ_EN rising at 2 ns, then four drops
    refs = np.arange(1, 9) * 10 * NS
    drops = [11.4, 12.7, 23.9, 25.2, 36.4, 37.7, 49.3, 50.7]
    run = waves(90, inj_en=(0, [2.0] + drops))

    phases = post.enable_phases(run, refs, refs)

    assert phases == pytest.approx([0.14, 0.27, 0.39, 0.52, 0.64, 0.77, 0.93, 0.07], abs=1e-3)


def test_enable_phases_need_every_edge():
    refs = np.arange(1, 9) * 10 * NS
    run = waves(90, inj_en=(0, [2.0, 11.4, 12.7]))

    with pytest.raises(ValueError, match="INJ_EN edges"):
        post.enable_phases(run, refs, refs)


# inputs

def test_missing_vector():
    run = waves(10, mux=(0, [4, 5, 6]))

    with pytest.raises(ValueError, match="no vector"):
        run.rises("sel")


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        post.figures(tmp_path, VDD)


def test_garbled_file(tmp_path):
    (tmp_path / post.STUCK).write_text("time v(mux)\n0 0\n1e-9 x\n")
    (tmp_path / post.RUN).write_text("time v(mux)\n0 0\n1e-9 1.8\n")

    with pytest.raises(ValueError):
        post.figures(tmp_path, VDD)


# REFB stuck low

def stuck_run(lost_early=False, div=tuple(12 + 10 * k for k in range(5)), lost=None, end=70):
    # armings at 20 and 35 ns, LINE rising 0.6 ns after each fall and SEL
    # timing out 4.5 ns later; REFLOST after the second, cleared once INJ_EN
    # falls at 56 ns
    if lost is None:
        lost = [30.0, 57.0] if lost_early else [40.0, 57.0]
    return waves(
        end,
        line=(1, [20.0, 20.6, 35.0, 35.6]),
        sel=(0, [20.15, 25.1, 35.15, 40.1]),
        pfdrst=(1, [20.3, 25.2, 35.3, 40.2]),
        reflost=(0, lost),
        inj_en=(0, [2.0, 56.0]),
        div=(0, [t for rise in div for t in (rise, rise + 2)]),
    )


def test_stuck_figures():
    result, early = post.stuck_figures(stuck_run())

    assert result["sel_timeout_ns"] == pytest.approx(4.5, abs=1e-3)
    assert result["reflost"] == 1
    assert result["reflost_cleared"] == 1
    assert result["div_gap_ns"] == pytest.approx(10, abs=1e-3)
    assert early == 0


def test_reflost_not_cleared():
    result, _ = post.stuck_figures(stuck_run(lost=[40.0]))

    assert result["reflost_cleared"] == 0


def test_reflost_not_raised():
    result, _ = post.stuck_figures(stuck_run(lost=[]))

    assert result["reflost"] == 0


def test_stuck_run_ending_at_the_enable_fall_fails():
    with pytest.raises(ValueError, match="ends"):
        post.stuck_figures(stuck_run(lost=[40.0], end=56.5))


# PFDRST at a timeout that finds the PFD free

def timeout_run(pfdrst):
    # an injection at 10.6 ns (REFBD high when SEL falls at 10.7 ns), then an arming at 20 ns that
    # finds no REFB and times out at 25.1 ns
    return waves(40, line=(1, [10.0, 10.6, 20.0, 20.6]), sel=(0, [10.15, 10.7, 20.15, 25.1]),
                 refbd=(0, [10.55, 15.55]), pfdrst=pfdrst)


def test_timeout_reset_measured_on_a_free_pfd():
    # released after the injection, reset 150 ps after the timeout
    assert post.timeout_resets(timeout_run((1, [10.8, 25.25]))) == pytest.approx([150 * PS], abs=0.5 * PS)


@pytest.mark.parametrize("delays", [(150, 80), (80, 150)])
def test_timeout_resets_keeps_each(delays):
    # two timeouts on a free PFD with unequal delays, in both orders
    run = waves(60, line=(1, [10.0, 10.6, 20.0, 20.6, 40.0, 40.6]),
                sel=(0, [10.15, 10.7, 20.15, 25.1, 40.15, 45.1]), refbd=(0, [10.55, 15.55]),
                pfdrst=(1, [10.8, 25.1 + delays[0] / 1000, 30.0, 45.1 + delays[1] / 1000]))

    assert max(post.timeout_resets(run)) == pytest.approx(150 * PS, abs=0.5 * PS)


def test_timeout_reset_ahead_of_sel_is_negative():
    assert post.timeout_resets(timeout_run((1, [10.8, 25.04]))) == pytest.approx([-60 * PS], abs=0.5 * PS)


def test_timeout_on_a_held_pfd_is_not_measured():
    # never released: the PFD is already in reset at the timeout
    assert post.timeout_resets(timeout_run((1, []))) == []


def test_timeout_without_pfdrst_fails():
    with pytest.raises(ValueError):
        post.timeout_resets(timeout_run((1, [10.8])))


def test_reflost_after_one_timeout_is_false():
    assert post.stuck_figures(stuck_run(lost_early=True))[1] == 1


def test_stuck_needs_two_armings():
    run = waves(100, line=(1, [20.0, 20.6]), sel=(0, [20.15, 25.1]))

    with pytest.raises(ValueError, match="two armings"):
        post.stuck_figures(run)


@pytest.mark.parametrize("rises, gap", [
    pytest.param([12, 22, 38, 44, 50], 16, id="longest first"),
    pytest.param([12, 22, 28, 38, 54], 16, id="longest last"),
])
def test_longest_div_gap(rises, gap):
    run = stuck_run(div=rises)

    assert post.stuck_figures(run)[0]["div_gap_ns"] == pytest.approx(gap, abs=1e-3)


# arming near 1 GHz

def fast_run(pulses, leads, pfd_held_first=True):
    """Three armings at 11, 21 and 31 ns with the given PFDRST pulses (ps, 0 for none) and ARM leads (ps)."""
    line, sel, pfdrst, arm = [], [], [], []
    for k, (pulse, lead) in enumerate(zip(pulses, leads)):
        fall = 11 + 10 * k
        line += [fall, fall + 0.5]
        sel += [fall + 0.2, fall + 2.0]
        arm += [fall - lead / 1000, fall + 0.6]
        if pulse:
            pfdrst += [fall + 0.12, fall + 0.12 + pulse / 1000]
    if pfd_held_first:
        pfdrst = [2.0, 11.3] + pfdrst[2:]
    mux = [1 + 0.48 * k for k in range(80)]
    return waves(42, line=(1, line), sel=(0, sel), pfdrst=(0, pfdrst), **{"xdut.arm": (0, arm)}, mux=(0, mux))


@pytest.mark.parametrize("pulses", [(250, 260, 240), (250, 240, 260)])
def test_fast_ring_narrowest_pulse(pulses):
    result = post.fast_ring_figures(fast_run(pulses, (150, 140, 160), pfd_held_first=False))

    assert result["fast_arm_pulse_ps"] == pytest.approx(240, abs=0.5)
    assert result["fast_arm_lead_ps"] == pytest.approx(140, abs=0.5)


def test_fast_ring_frequency():
    result = post.fast_ring_figures(fast_run((250, 260, 240), (150, 140, 160)))

    assert result["fast_ring_mhz"] == pytest.approx(1e3 / 0.96, rel=1e-3)


def test_fast_ring_skips_the_held_pfd():
    result = post.fast_ring_figures(fast_run((100, 260, 240), (150, 140, 160)))

    assert result["fast_arm_pulse_ps"] == pytest.approx(240, abs=0.5)


def test_fast_ring_runt_is_zero():
    result = post.fast_ring_figures(fast_run((250, 0, 240), (150, 140, 160), pfd_held_first=False))

    assert result["fast_arm_pulse_ps"] == 0


def test_fast_ring_needs_two_free_armings():
    with pytest.raises(ValueError):
        post.fast_ring_figures(fast_run((250, 260), (150, 140)))


def test_fast_case_file_missing_at_the_slow_corner(tmp_path):
    with pytest.raises((OSError, ValueError)):
        post.fast_case(tmp_path, 1.71)


def test_fast_case_not_run_at_the_other_corners(tmp_path):
    assert post.fast_case(tmp_path, 1.8) == {}


def test_fast_ring_late_arm_gives_a_negative_lead():
    result = post.fast_ring_figures(fast_run((250, 260, 240), (150, -40, 160), pfd_held_first=False))

    assert result["fast_arm_lead_ps"] == pytest.approx(-40, abs=0.5)


# compare only, re-phase, a check after an uncompared REFB rise, and a dropped pulse in lock

def recovery_run(compare_up_end=21.77, mux_edges=8, pump_at=None, sel_at_compare=False, late_dn_at=None,
                 late_held=True, locked=True, drop_dn=(70.9, 71.09), wrap=True):
    # A normal comparison of a ring 100 ps late at 5 ns (UP 10 ps over), the compare-only cycle of
    # REFB at 20 ns with the ring 700 ps late, its re-phase injected by REFB at 30 ns and a normal
    # arming after eight MUX edges; an early REFB at 50 ns and the re-phase to the one at 60 ns; and
    # a normal arming at 70 ns with LOCKED high whose reference does not come.
    mux = [t for k in range(mux_edges + 1) for t in (30.5 + 1.25 * k, 31.1 + 1.25 * k)]
    div = [30.7, 33.2, 30.7 + 1.25 * mux_edges, 33.2 + 1.25 * mux_edges] if wrap else [34.5, 37.0]
    sel = [27.15, 30.8, 40.05, 40.9, 53.15, 61.0, 70.15, 74.6]
    if sel_at_compare:
        sel = [20.1, 20.9] + sel
    up = [5.7, 6.11, 20.75, compare_up_end]
    dn = [5.8, 6.1, 21.45, 21.76]
    if pump_at is not None:
        dn += [pump_at, pump_at + 0.2]
    if late_dn_at is not None:
        dn += [late_dn_at, late_dn_at + 0.2]
    dn += list(drop_dn)
    pfdrst = [22.0, 30.9] + ([52.5, 61.2] if late_held else [])
    return waves(
        80,
        refb=(0, [5.0, 10.0, 20.0, 25.0, 30.0, 35.0, 50.0, 52.0, 60.0, 65.0]),
        refbd=(0, [5.4, 10.4, 20.4, 25.4, 30.4, 35.4, 50.4, 52.4, 60.4, 65.4]),
        fbref=(0, [5.4, 10.4, 20.45, 25.45]),
        fb=(0, [5.5, 5.9, 21.15, 21.6]),
        up=(0, sorted(up)), dn=(0, sorted(dn)),
        line=(1, [27.0, 27.6, 39.9, 40.5, 53.0, 53.6, 70.0, 70.6]),
        sel=(0, sel), mux=(0, mux), pfdrst=(0, pfdrst), div=(0, div),
        locked=(1 if locked else 0, []),
    )


def test_compare_known_answer():
    result = post.compare_figures(recovery_run(), 20 * NS, 30 * NS, 5 * NS)

    assert result["compare_lateness_ps"] == pytest.approx(700, abs=1)
    assert result["compare_up_error_ps"] == pytest.approx(0, abs=1)
    assert result["rephase_pump"] == 0
    assert result["rephase_count"] == 8


@pytest.mark.parametrize("end, error", [(21.79, 20), (21.75, -20)])
def test_compare_up_error_sign(end, error):
    result = post.compare_figures(recovery_run(compare_up_end=end), 20 * NS, 30 * NS, 5 * NS)

    assert result["compare_up_error_ps"] == pytest.approx(error, abs=1)


def test_compare_counts_a_short_count():
    assert post.compare_figures(recovery_run(mux_edges=7), 20 * NS, 30 * NS, 5 * NS)["rephase_count"] == 7


def test_compare_count_not_restarted_reads_zero():
    assert post.compare_figures(recovery_run(wrap=False), 20 * NS, 30 * NS, 5 * NS)["rephase_count"] == 0


def test_compare_sees_a_pump_in_the_rephase():
    assert post.compare_figures(recovery_run(pump_at=28.0), 20 * NS, 30 * NS, 5 * NS)["rephase_pump"] == 1


def test_compare_with_sel_armed_fails():
    with pytest.raises(ValueError):
        post.compare_figures(recovery_run(sel_at_compare=True), 20 * NS, 30 * NS, 5 * NS)


def test_compare_without_a_rephase_fails():
    run = recovery_run()
    run.data["v(pfdrst)"] = np.zeros_like(run.time)
    with pytest.raises(ValueError):
        post.compare_figures(run, 20 * NS, 30 * NS, 5 * NS)


def test_late_known_answer():
    assert post.late_figures(recovery_run(), 50 * NS, 60 * NS) == {"late_dn": 0, "late_rephased": 1}


def test_late_sees_a_dn():
    assert post.late_figures(recovery_run(late_dn_at=54.0), 50 * NS, 60 * NS)["late_dn"] == 1


def test_late_normal_arming_is_not_a_rephase():
    assert post.late_figures(recovery_run(late_held=False), 50 * NS, 60 * NS)["late_rephased"] == 0


@pytest.mark.parametrize("dn, width", [((70.9, 71.09), 190), ((70.9, 71.28), 380)])
def test_drop_known_answer(dn, width):
    assert post.drop_figures(recovery_run(drop_dn=dn), 65 * NS, 80 * NS)["drop_dn_ps"] == pytest.approx(width, abs=1)


def test_drop_unlocked_fails():
    with pytest.raises(ValueError):
        post.drop_figures(recovery_run(locked=False), 65 * NS, 80 * NS)


def test_drop_without_dn_fails():
    with pytest.raises(ValueError):
        post.drop_figures(recovery_run(drop_dn=()), 65 * NS, 80 * NS)
