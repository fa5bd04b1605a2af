#!/usr/bin/env python3
"""Closed loop of annularclock on transistors at one corner, against the model, run by signoff as bench loop."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import crossings, injected_error_ps, lock_error_ps, worst_abs  # noqa: E402
from model_bench import MAX_STEP, OPTRAN  # noqa: E402
from power import mean_power_mw  # noqa: E402
from settling import window_settling  # noqa: E402
from spectrum import spur_dbc  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 10e-9
# N = 4 is run outside CI with LOOP_N=4; CI runs N = 8 only
N = int(os.environ.get("LOOP_N", "8"))
F_TARGET = N / T_REF
TRIM_CENTRE = 16
START_OFFSET_V = 0.030
START_ERROR = 200e-12
STEP = 100e-12
INJ_EN_AT = 4e-9
PRE_PULSE = (1e-9, 3e-9)
PRE_STOP = 28e-9
REGISTER_LAG = 0.3e-9
HOLD_END = 0.5e-9

# Reference cycles from the first injection. Each window is read once the loop has settled into
# it. The first arming after enable is a re-phase, so the first comparison comes one cycle later,
# after a whole cycle of the start's 30 mV: about 300 ps at tt_27c_1v80 and 340 ps at ff_m40c_1v89
# rather than the 200 ps of the first injection. At a = 0.18 that falls under 1 ps of drift in
# about 28 cycles, and the trim write's move of up to 30 ps in about 16.
TRIM_CYCLE = 38
UNTRIMMED_CYCLES = 10
STEP_CYCLE = 70
LOCK_CYCLES = 16
AFTER_STEP = 10
# large-signal cycles of a segment left out of its settling fit
FIT_SKIP = 3
START_TOLERANCE = 5e-3

# Settling run: its first reference edge (s) restarts the fitted ring, and the PFD is released after
# it. The fitted ring's clear before each injection bounds how late its compared edge may come.
SETTLE_FIRST, SETTLE_RELEASE, CLEAR_WIDTH = 10e-9, 1.5e-9, 50e-12
# Transistor runs: the error at the model's lock VCTRL over three compared cycles, then ten cycles
# from the transistors' own lock point with the reference stepped at the eighth, VCTRL released 2 ns
# after the re-phase.
HELD_CYCLES, TEN_CYCLES, TEN_STEP, TEN_RELEASE = 3, 10, 8, 2e-9

TOP_PORTS = ("ref_in clk_out en inj_en locked preset band2 band1 band0 nsel2 nsel1 nsel0 "
             "icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 refb div reflost armedq wideq earlyq vctrl vdd vss")
SETTLE_PROBES = "v(fb) v(fbref) v(line) v(armf) v(refb) v(refbd) v(vctrl) v(pfdrst)"
PROBES = ("v(xtop.fb) v(xtop.fbref) v(xtop.mux) v(vctrl) v(clk_out) v(xtop.sel) v(refb) v(xtop.refbd) "
          "v(xtop.line) v(xtop.pfdrst) v(reflost) i(vdd)")


class SimulationError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def icp_reset(band, path=ROOT / "rtl" / "ac_icp_reset.svh"):
    """Pump code of a band as the controller loads it after the search, from its reset table."""
    codes = dict((int(b), int(c)) for b, c in
                 re.findall(r"(?m)^\s*localparam\s+logic\s*\[2:0\]\s*ICP_RESET_BAND(\d)\s*=\s*3'd(\d)\s*;", path.read_text()))
    if sorted(codes) != list(range(8)):
        raise SimulationError(f"{path.name} does not hold one pump code for each of the eight bands")
    return codes[band]


def code_sources(vdd, band, nsel, icp):
    names = [f"band{b}" for b in (2, 1, 0)] + [f"nsel{b}" for b in (2, 1, 0)] + [f"icp{b}" for b in (2, 1, 0)]
    levels = bits(band, 3) + bits(nsel, 3) + bits(icp, 3)
    return [f"v{name} {name} 0 dc {level * vdd}" for name, level in zip(names, levels)]


def trim_write(trim_before, trim_after, when):
    """TRIM bits as register outputs, rewritten once, each through a kit buffer."""
    lines = []
    for bit, before, after in zip((4, 3, 2, 1, 0), bits(trim_before, 5), bits(trim_after, 5)):
        lines.append(f"vtrimsrc{bit} trimsrc{bit} 0 pwl(0 {{vdd*{before}}} {when:.6g} {{vdd*{before}}} "
                     f"{when + 100e-12:.6g} {{vdd*{after}}})")
        lines.append(f"xtrimdrv{bit} trimsrc{bit} vss vss vddref vddref trim{bit} sky130_fd_sc_hd__buf_2")
    return lines


def reference(edges, vdd):
    """PWL source of REF_IN rising at each of edges (s), 5 ns high, with the pre-pulse first."""
    points = [(0.0, 0.0)]
    for rise, fall in [PRE_PULSE] + [(edge, edge + T_REF / 2) for edge in edges]:
        points += [(rise, 0.0), (rise + 100e-12, vdd), (fall, vdd), (fall + 100e-12, 0.0)]
    text = " ".join(f"{time:.12g} {level:g}" for time, level in points)
    return f"vrefsrc refsrc 0 pwl({text})"


def lock_point_line(line, **values):
    """The pump bench's .param line with these parameters set. The line also holds the bench's own lock point
    of N = 4 (n4_band and the others), which is left as it is."""
    for name, value in values.items():
        line, count = re.subn(rf"(?<=\s){name}=(\{{[^}}]*\}}|\S+)", f"{name}={value}", line)
        if count != 1:
            raise SimulationError(f"the pump bench's .param line has no single {name}")
    return line


def pump_trim(folder, header, netlist, band, icp, v_lock):
    """The pump bench's own trim search, rerun here on this corner's netlist at the lock voltage."""
    body = (ROOT / "bench" / "pump.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    chosen = [number for number, line in enumerate(body) if line.startswith(".param band=")]
    if len(chosen) != 1:
        raise SimulationError("the pump bench has no single .param line for band, code and lock voltage")
    body[chosen[0]] = lock_point_line(body[chosen[0]], band=band, icp=icp, vlock=f"{v_lock:.4f}", n=N)
    # only the searched code is needed here: the search stops at the change of sign
    search = [number for number, line in enumerate(body) if line.startswith(".csparam search_only")]
    if len(search) != 1:
        raise SimulationError("the pump bench has no single .csparam line for search_only")
    body[search[0]] = ".csparam search_only = 1"
    lines = ["* annularclock pump trim search", f'.include "{header}"', f'.include "{netlist}"', *body, ".end"]
    deck = folder / "pump.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "pump.log")
    log = (folder / "pump.log").read_text()
    found = re.findall(r"(?m)^trim_code\s*=\s*(\d+)", log)
    if len(found) != 1:
        raise SimulationError("the pump trim search printed no single trim_code")
    offset = re.findall(rf"(?m)^offset_c{int(found[0])}_ps\s*=\s*(\S+)", log)
    if len(offset) != 1:
        raise SimulationError(f"the pump trim search printed no single offset at code {found[0]}")
    return int(found[0]), float(offset[0])


def deck_head(title, header, netlist):
    return [f"* {title}",
            f'.include "{header}"',
            f'.include "{netlist}"',
            f'.include "{ROOT / "spice" / "annularclock.spice"}"',
            "vdd vdd 0 dc {vdd}",
            "vss vss 0 dc 0",
            "vddref vddref 0 dc {vdd}",
            f"xtop {TOP_PORTS} annularclock",
            "cphy clk_out 0 200f",
            "* the controller's flops on the held flags",
            "xarmedload armedq refb vddref vss vss vddref vddref nc_armed sky130_fd_sc_hd__dfrtp_1",
            "xwideload wideq refb vddref vss vss vddref vddref nc_wide sky130_fd_sc_hd__dfrtp_1",
            "xearlyload earlyq refb vddref vss vss vddref vddref nc_early sky130_fd_sc_hd__dfrtp_1",
            "xdivload div div vddref vss vss vddref vddref nc_div sky130_fd_sc_hd__dfrtp_1"]


def run_ngspice(deck_path, log_path):
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck_path.name} (exit {done.returncode}): {bad[:2]}; see {log_path}")


def start_source(v_start):
    """VCTRL's start behind the hold switch: a level, or (first, second, when) stepping between them."""
    if isinstance(v_start, tuple):
        first, second, when = v_start
        return f"vstart vstart 0 pwl(0 {first:.5f} {when:.6g} {first:.5f} {when + 100e-12:.6g} {second:.5f})"
    return f"vstart vstart 0 dc {v_start:.4f}"


def hold_source(hold_end):
    """Control of the switch that holds VCTRL at its start: open after hold_end, or closed throughout."""
    if hold_end is None:
        return "vhold hold 0 dc 1"
    return f"vhold hold 0 pwl(0 1 {hold_end:.6g} 1 {hold_end + 100e-12:.6g} 0)"


def loop_deck(name, header, netlist, vdd, band, v_start, icp, trims, ref_edges, stop, probes, step, hold_end=HOLD_END):
    lines = deck_head("annularclock closed loop", header, netlist)
    lines += code_sources(vdd, band, N - 4, icp)
    lines += trim_write(*trims)
    lines += ["ven en 0 dc {vdd}", "vpreset preset 0 dc 0",
              f"vinjsrc injsrc 0 pwl(0 0 {INJ_EN_AT:.6g} 0 {INJ_EN_AT + 100e-12:.6g} {{vdd}})",
              "xinjdrv injsrc vss vss vddref vddref inj_en sky130_fd_sc_hd__buf_2",
              "* the controller's locked flag, low from a start away from lock",
              "vlockedsrc lockedsrc 0 dc 0",
              "xlockeddrv lockedsrc vss vss vddref vddref locked sky130_fd_sc_hd__buf_2",
              reference(ref_edges, vdd),
              "xrefdrv refsrc vss vss vddref vddref ref_in sky130_fd_sc_hd__buf_2",
              "* VCTRL held at its start through a switch that opens before the pre-pulse. An .ic on VCTRL is lost",
              "* where the deck's operating point fails and ngspice falls back on its transient operating point",
              "* (ss, -40 C, 1.71 V, resistors and capacitors low).",
              start_source(v_start),
              hold_source(hold_end),
              "shold vctrl vstart hold 0 swhold",
              ".model swhold sw vt=0.5 vh=0 ron=1 roff=1e12",
              ".ic v(xtop.mux)=0",
              "* The pump's charge in one comparison is a small difference of large switching charges. Device",
              "* bypass and the default trtol left it several picoseconds wrong in each cycle, which the loop",
              "* integrated into a wander of 5 ps rms at ff_m40c_1v89.",
              "* rshunt puts 0.1 nS from every node to ground. Without it the operating point with the recovery",
              "* divider failed in every method at tt_27c_1v80, and ngspice's transient operating point then left",
              "* the bias unstarted (IREF 0.26 V against 0.755). With it the bias is on at all three corners. On",
              "* VCTRL it leaks under 0.1 nA, 1 aC in a reference cycle, which the pump's lowest current of 10 uA",
              "* returns in 0.1 ps.",
              ".option klu bypass=0 trtol=1 rshunt=1e10",
              f".save {probes}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              OPTRAN,
              f"tran {step} {stop:.6g} 0 {MAX_STEP}",
              f"wrdata {name}.txt {probes}",
              ".endc", ".end"]
    return lines


def first_arming(folder, header, netlist, vdd, band, v_start, icp, trim):
    """The same start with the reference held low after its pre-pulse: the source's edge to REFBD, and the
    first armed LINE rise."""
    lines = loop_deck("start", header, netlist, vdd, band, v_start, icp, (trim, trim, 1.0), [], PRE_STOP,
                      "v(xtop.refbd) v(xtop.sel) v(xtop.line)", "2p")
    deck = folder / "start.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "start.log")
    waves = read_wrdata(folder / "start.txt")
    time = waves["time"]
    refbd = crossings(time, waves["v(xtop.refbd)"], vdd / 2, "rise")
    if len(refbd) != 1:
        raise SimulationError(f"the pre-pulse gave {len(refbd)} REFBD edges, not one")
    sel = crossings(time, waves["v(xtop.sel)"], vdd / 2, "rise")
    sel = sel[sel > INJ_EN_AT]
    if len(sel) == 0:
        raise SimulationError(f"SEL never armed within {PRE_STOP * 1e9:.0f} ns of the start")
    line = crossings(time, waves["v(xtop.line)"], vdd / 2, "rise")
    line = line[line > sel[0]]
    if len(line) == 0:
        raise SimulationError("LINE did not rise after the first arming")
    return float(refbd[0] - PRE_PULSE[0]), float(line[0])


def armed_errors(waves, vdd, prefix="xtop."):
    """FBREF edges that had an armed injection, and FB minus FBREF at each."""
    time = waves["time"]
    fb = crossings(time, waves[f"v({prefix}fb)"], vdd / 2, "rise")
    fbref = crossings(time, waves[f"v({prefix}fbref)"], vdd / 2, "rise")
    armed = numpy.array([ref for ref in fbref if len(fb) and numpy.min(numpy.abs(fb - ref)) < T_REF / 2])
    errors = numpy.array([fb[numpy.argmin(numpy.abs(fb - ref))] - ref for ref in armed])
    return fb, fbref, armed, errors


def settled_run(times, first, start, stop):
    """Indices into times (FBREF edges) of the consecutive cycles, one edge each, that end at cycle stop - 1,
    going back no further than cycle start."""
    cycles = numpy.round((numpy.asarray(times) - first) / T_REF).astype(int)
    picked = []
    for cycle in range(stop - 1, start - 1, -1):
        hits = numpy.flatnonzero(cycles == cycle)
        if len(hits) != 1:
            break
        picked.append(int(hits[0]))
    return numpy.array(picked[::-1], dtype=int)


def report_settling(name, values, window):
    """Drift and scatter of the last window values of a segment, printed as name_drift_ps and name_scatter_ps."""
    settling = window_settling(values, len(values) - window, len(values))
    print(f"{name}_drift_ps = {settling['drift']:.2f}")
    print(f"{name}_scatter_ps = {settling['scatter']:.2f}")
    print(f"{name}_fit_a = {settling['a']:.3f}")


def in_cycles(times, first, start, stop):
    """Those of times (FBREF edges) that fall in reference cycles start to stop - 1 counted from first."""
    cycle = numpy.round((numpy.asarray(times) - first) / T_REF)
    return (cycle >= start) & (cycle < stop)


def save_traces(folder, waves, armed, errors):
    """Phase errors and VCTRL of a run, for the lock plot."""
    numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([armed, errors]), delimiter=",",
                  header="fbref_s,error_s", comments="")
    numpy.savetxt(folder / "vctrl.csv", numpy.column_stack([waves["time"][::20], waves["v(vctrl)"][::20]]),
                  delimiter=",", header="time_s,vctrl_v", comments="")


def print_extremes(waves):
    print(f"vctrl_max_v = {float(numpy.max(waves['v(vctrl)'])):.4f}")
    print(f"vctrl_min_v = {float(numpy.min(waves['v(vctrl)'])):.4f}")


def armed_window(armed, first_fbref, start, stop, need, before):
    """The settled run of armed cycles that ends before cycle stop, with at least need cycles."""
    segment = settled_run(armed, first_fbref, start, stop)
    if len(segment) < need:
        raise SimulationError(f"{len(segment)} consecutive armed injections before {before}, {need} needed")
    return segment


def schedule(first):
    """Reference edges from the first injection with the step, the trim write's time and the stop."""
    cycles = STEP_CYCLE + AFTER_STEP
    ref_edges = [first + k * T_REF + (STEP if k >= STEP_CYCLE else 0.0) for k in range(cycles + 1)]
    return ref_edges, first + TRIM_CYCLE * T_REF + REGISTER_LAG, first + cycles * T_REF + 2e-9


def check_start(waves, v_start):
    """VCTRL at the first time point against the intended start, printed and held to START_TOLERANCE."""
    vctrl_start = float(waves["v(vctrl)"][0])
    print(f"vctrl_start_v = {vctrl_start:.4f}")
    print(f"vctrl_start_error_mv = {(vctrl_start - v_start) * 1e3:.2f}")
    if abs(vctrl_start - v_start) > START_TOLERANCE:
        raise SimulationError(f"VCTRL started at {vctrl_start:.4f} V, not at {v_start:.4f} V")


def step_against_model(folder, armed, errors, first_fbref, band, icp, trim):
    """The response to the phase step against the model's on the same step; the model's lock VCTRL."""
    from model_bench import model_phase_step  # noqa: E402
    from step_compare import step_error_pct  # noqa: E402
    offset = float(numpy.mean(errors[in_cycles(armed, first_fbref, STEP_CYCLE - LOCK_CYCLES, STEP_CYCLE)]))
    response = errors[in_cycles(armed, first_fbref, STEP_CYCLE, STEP_CYCLE + AFTER_STEP)] - offset
    if len(response) != AFTER_STEP:
        raise SimulationError(f"{len(response)} armed injections in the {AFTER_STEP} cycles from the phase step")
    model, model_vctrl = model_phase_step(folder / "model_step", folder / "params.txt", N, band, icp, trim,
                                          STEP * 1e12, LOCK_CYCLES, AFTER_STEP)
    model = numpy.asarray(model)
    if not numpy.all(numpy.isfinite(model)):
        raise SimulationError("the model skipped an injection around the phase step")
    model = model[LOCK_CYCLES:] - numpy.mean(model[:LOCK_CYCLES])
    count = min(len(model), len(response))
    numpy.savetxt(folder / "step.csv", numpy.column_stack([response[:count], model[:count]]),
                  delimiter=",", header="transistor_s,model_s", comments="")
    print(f"step_error_pct = {step_error_pct(response, model):.2f}")
    return model_vctrl


def whole_loop(folder, header, netlist, vdd, band, v_lock, icp, trim):
    """The whole transistor loop from its preset start through the phase step, run outside CI."""
    # the first armed comparison sees the ring START_ERROR early
    v_start = v_lock + START_OFFSET_V
    source_to_refbd, line_rise = first_arming(folder, header, netlist, vdd, band, v_start, icp, TRIM_CENTRE)
    first = line_rise + START_ERROR - source_to_refbd
    ref_edges, trim_at, stop = schedule(first)

    lines = loop_deck("loop", header, netlist, vdd, band, v_start, icp, (TRIM_CENTRE, trim, trim_at), ref_edges,
                      stop, PROBES, "5p")
    deck = folder / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "loop.log")
    waves = read_wrdata(folder / "loop.txt")

    time = waves["time"]
    check_start(waves, v_start)
    fb, fbref, armed, errors = armed_errors(waves, vdd)
    mux = crossings(time, waves["v(xtop.mux)"], vdd / 2, "rise")
    first_fbref = first + source_to_refbd  # close enough to sort FBREF edges into cycles
    save_traces(folder, waves, armed, errors)

    print(f"armed_injections = {len(armed)}")
    if len(errors) == 0:
        raise SimulationError("no armed injection in the whole run")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    # from INJ_EN on: before it, the divider's latch is still leaving its initial operating point
    reflost = numpy.max(waves["v(reflost)"][time >= INJ_EN_AT]) > vdd / 2
    print(f"reflost_in_loop = {int(reflost)}")
    print_extremes(waves)

    # untrimmed and trimmed windows, each with its drift over the consecutive armed cycles before it
    segment = armed_window(armed, first_fbref, FIT_SKIP, TRIM_CYCLE, UNTRIMMED_CYCLES, "the trim write")
    untrimmed_run = injected_error_ps(mux, armed[segment], N)
    report_settling("untrimmed", untrimmed_run, UNTRIMMED_CYCLES)
    untrimmed = untrimmed_run[-UNTRIMMED_CYCLES:]
    print(f"inj_error_untrimmed_ps = {worst_abs(untrimmed):.2f}")
    print(f"inj_error_untrimmed_mean_ps = {float(numpy.mean(untrimmed)):.2f}")

    lock_end = STEP_CYCLE
    segment = armed_window(armed, first_fbref, TRIM_CYCLE + 1, lock_end, LOCK_CYCLES, "the phase step")
    trimmed_run = injected_error_ps(mux, armed[segment], N)
    report_settling("lock", trimmed_run, LOCK_CYCLES)
    # the phase errors that the step comparison takes its zero from
    report_settling("step_base", errors[segment] * 1e12, LOCK_CYCLES)
    trimmed = trimmed_run[-LOCK_CYCLES:]
    print(f"inj_error_ps = {worst_abs(trimmed):.2f}")
    print(f"inj_error_mean_ps = {float(numpy.mean(trimmed)):.2f}")
    counts = mux_counts(mux, paired(mux, armed[segment]))
    print(f"count_errors = {sum(count != N for count in counts)}")
    t_lock_end = first_fbref + (lock_end - 0.5) * T_REF
    print(f"lock_error_ps = {lock_error_ps(fb, fbref, t_lock_end, T_REF, LOCK_CYCLES):.2f}")

    start = t_lock_end - LOCK_CYCLES * T_REF
    print(f"power_mw = {mean_power_mw(time, waves['i(vdd)'], vdd, start, t_lock_end):.3f}")
    print(f"spur_dbc = {spur_dbc(time, waves['v(clk_out)'], F_TARGET, 1 / T_REF, start, t_lock_end):.2f}")
    settled = waves["v(vctrl)"][(time > start) & (time < t_lock_end)]
    vctrl_lock = float(numpy.mean(settled))
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")

    model_vctrl = step_against_model(folder, armed, errors, first_fbref, band, icp, trim)
    print(f"model_vctrl_lock_v = {model_vctrl:.4f}")
    print(f"vctrl_lock_diff_mv = {(model_vctrl - vctrl_lock) * 1e3:.2f}")
    response = numpy.loadtxt(folder / "step.csv", delimiter=",", skiprows=1)[:, 0]
    print(f"step_correction_ps = {response[1] * 1e12 * -numpy.sign(response[0]):.2f}")



def fitted_ring(params, band):
    """Instance of the fitted ring and divider with this corner's band, delays and lag."""
    volts = [params[f"tune_v{k}"] for k in range(8)]
    hertz = [params[f"tune_b{band}_v{k}_mhz"] * 1e6 for k in range(8)]
    table = " ".join(f"v{k}={volts[k]:.6g} f{k}={hertz[k]:.8g}" for k in range(8))
    return [f"xring clr vctrl line armf vdd vss ac_ring_fitted n={N} lag={params['ring_lag_ns'] * 1e-9:.6g}",
            f"+ linemux={params[f'line_mux_b{band}_ps'] * 1e-12:.6g} flock={F_TARGET:.6g}",
            f"+ {table}"]


def clear_source(injections):
    """The fitted ring's clear, one pulse ending at each injection (s)."""
    points = [(0.0, 0.0)]
    for injection in injections:
        points += [(injection - CLEAR_WIDTH - 1e-12, 0.0), (injection - CLEAR_WIDTH, 1.0),
                   (injection - 0.2e-12, 1.0), (injection, 0.0)]
    return "vclr clr 0 pwl(" + " ".join(f"{time:.12g} {level:g}" for time, level in points) + ")"


def reference_delay(folder, header, netlist, vdd):
    """Delay from the reference source's edge to REFBD, on the settling run's reference path."""
    lines = [f"* annularclock reference path", f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 dc {vdd}", "vss vss 0 dc 0", "vddref vddref 0 dc {vdd}",
             reference([], vdd),
             *REFERENCE_PATH,
             ".option klu bypass=0 trtol=1",
             ".save v(refbd)",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran 5p {PRE_STOP / 4:.6g} 0 {MAX_STEP}", "wrdata refpath.txt v(refbd)", ".endc", ".end"]
    deck = folder / "refpath.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "refpath.log")
    waves = read_wrdata(folder / "refpath.txt")
    refbd = crossings(waves["time"], waves["v(refbd)"], vdd / 2, "rise")
    if len(refbd) != 1:
        raise SimulationError(f"the pre-pulse gave {len(refbd)} REFBD edges on the reference path, not one")
    return float(refbd[0] - PRE_PULSE[0])


REFERENCE_PATH = ["xrefdrv refsrc vss vss vddref vddref ref_in sky130_fd_sc_hd__buf_2",
                  "xrefbuf ref_in refb refbd vdd vss ac_refbuf",
                  "xrefbload refb vss vss vddref vddref nc_refb sky130_fd_sc_hd__inv_2",
                  "xfbrefgate refbd vdd fbref vdd vss ac_divider_and2",
                  "cw_refb refb vss 18f", "cw_refbd refbd vss 18f", "cw_fbref fbref vss 4.5f"]


def settling_deck(header, netlist, vdd, params, band, v_start, icp, trims, ref_edges, injections, stop):
    selects = " ".join(f"selb{k}" for k in reversed(range(8)))
    release = ref_edges[0] + SETTLE_RELEASE
    lines = ["* annularclock settling run, ring and divider fitted",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "bench" / "behavioural" / "ac_ring_fitted.spice"}"',
             "vdd vdd 0 dc {vdd}",
             "vss vss 0 dc 0",
             "vddref vddref 0 dc {vdd}"]
    lines += code_sources(vdd, band, N - 4, icp)
    lines += trim_write(*trims)
    lines += ["ven en 0 dc {vdd}", "vpreset preset 0 dc 0", "vwclr wclr 0 dc 0",
              reference(ref_edges, vdd),
              *REFERENCE_PATH,
              *fitted_ring(params, band),
              clear_source(injections),
              "* FB through the divider's gate, matched to FBREF's",
              "xfbgate line vdd fb vdd vss ac_divider_and2",
              "* PFD held until the first injection, as the divider holds it after enable",
              f"vpfdrst pfdrst 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 100e-12:.6g} 0)",
              "xpfd fbref fb pfdrst up upb dn dnb wide wclr vdd vss ac_pfd",
              "xcpump up upb dn dnb icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 preset iref vpreset vctrl vdd vss ac_cpump",
              "xloopcap vctrl vss ac_loopcap",
              "xbias en iref vpreset vdd vss ac_bias",
              "* the ring's control branch as VCTRL's load",
              f"xdecode band2 band1 band0 {selects} vdd vss ac_ring_decode",
              f"xbranch vctrl {selects} vp vn vdd vss ac_ring_branch",
              "cw_vp vp vss 12f", "cw_vn vn vss 12f",
              "cw_line line vss 6f", "cw_fb fb vss 4.5f", "cw_pfdrst pfdrst vss 4.5f",
              "cw_up up vss 4.5f", "cw_upb upb vss 4.5f", "cw_dn dn vss 4.5f", "cw_dnb dnb vss 4.5f",
              "cw_vctrl vctrl vss 9f", "cw_iref iref vss 6f", "cw_vpreset vpreset vss 6f",
              f"vstart vstart 0 dc {v_start:.4f}",
              hold_source(HOLD_END),
              "shold vctrl vstart hold 0 swhold",
              ".model swhold sw vt=0.5 vh=0 ron=1 roff=1e12",
              ".ic v(xring.ph)=0",
              ".option klu bypass=0 trtol=1",
              f".save {SETTLE_PROBES}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              OPTRAN,
              f"tran 5p {stop:.6g} 0 {MAX_STEP}",
              f"wrdata settle.txt {SETTLE_PROBES}",
              ".endc", ".end"]
    return lines


def _sorted_times(name, times):
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1 or not numpy.all(numpy.isfinite(times)) or numpy.any(numpy.diff(times) < 0):
        raise ValueError(f"{name} must be finite edge times in order")
    return times


def paired(edges, times):
    """The edge of edges nearest each of times."""
    edges = _sorted_times("edges", edges)
    times = _sorted_times("times", times)
    if edges.size == 0:
        raise ValueError("no edges to pair")
    return numpy.array([edges[numpy.argmin(numpy.abs(edges - time))] for time in times])


def own_lock_vctrl(v_model, held_error_ps, offset_ps, sensitivity):
    """VCTRL at which the injected-cycle error is the pump's static offset, from that error with VCTRL
    held at v_model. The error grows by T_REF * S a volt, because the ring's own N periods shorten."""
    if not sensitivity > 0:
        raise ValueError(f"the sensitivity must be positive, not {sensitivity!r}")
    return v_model + (offset_ps - held_error_ps) * 1e-12 / (T_REF * sensitivity)


def settling_run(folder, header, netlist, vdd, params, band, v_lock, icp, trim):
    """PFD, pump, loop filter, bias and reference buffer on transistors, ring and divider fitted, from
    the preset start through the trim write and the phase step. Returns the model's lock VCTRL."""

    v_start = v_lock + START_OFFSET_V
    first = SETTLE_FIRST
    ref_edges, trim_at, stop = schedule(first)
    # MUX takes each REFBD edge the mux's own delay after it
    delay = reference_delay(folder, header, netlist, vdd) + params["ref_mux_ps"] * 1e-12
    injections = [edge + delay for edge in ref_edges]
    deck = folder / "settle.sp"
    deck.write_text("\n".join(settling_deck(header, netlist, vdd, params, band, v_start, icp,
                                            (TRIM_CENTRE, trim, trim_at), ref_edges, injections, stop)) + "\n")
    run_ngspice(deck, folder / "settle.log")
    waves = read_wrdata(folder / "settle.txt")
    time = waves["time"]

    check_start(waves, v_start)

    # every injection must follow an arming fall with REFB still low
    refb = crossings(time, waves["v(refb)"], vdd / 2, "rise")
    armf = crossings(time, waves["v(armf)"], vdd / 2, "rise")
    refbd = crossings(time, waves["v(refbd)"], vdd / 2, "rise")
    train = refbd[refbd > first]
    refused = 0
    for previous, edge in zip(train[:-1], train[1:]):
        rise = refb[(refb > previous) & (refb < edge)]
        arming = armf[(armf > previous) & (armf < edge)]
        if len(rise) != 1 or len(arming) != 1 or arming[0] >= rise[0]:
            refused += 1
    print(f"settle_armings_refused = {refused}")
    if refused:
        raise SimulationError(f"{refused} armings of the fitted ring came after REFB rose")
    # a compared edge later than the clear is lost in it
    line = crossings(time, waves["v(line)"], vdd / 2, "rise")
    late = sum(1 for injection in injections[1:]
               if not numpy.any((line > injection - T_REF / 2) & (line < injection - CLEAR_WIDTH)))
    print(f"settle_late_edges = {late}")
    if late:
        raise SimulationError(f"{late} compared edges of the fitted ring came after its clear")

    _, _, armed, errors = armed_errors(waves, vdd, prefix="")
    # injected-cycle error: REFBD's edge at the mux less the ring's own edge there
    injected = (paired(refbd, armed) + params["ref_mux_ps"] * 1e-12
                - paired(line, armed) - params[f"line_mux_b{band}_ps"] * 1e-12) * 1e12
    first_fbref = float(train[0])  # close enough to sort FBREF edges into cycles
    save_traces(folder, waves, armed, errors)
    print(f"settle_armed_injections = {len(armed)}")
    print_extremes(waves)

    segment = armed_window(armed, first_fbref, FIT_SKIP, TRIM_CYCLE, UNTRIMMED_CYCLES, "the trim write")
    report_settling("untrimmed", injected[segment], UNTRIMMED_CYCLES)
    untrimmed = injected[segment][-UNTRIMMED_CYCLES:]
    print(f"inj_error_untrimmed_ps = {worst_abs(untrimmed):.2f}")
    print(f"inj_error_untrimmed_mean_ps = {float(numpy.mean(untrimmed)):.2f}")

    lock_end = STEP_CYCLE
    segment = armed_window(armed, first_fbref, TRIM_CYCLE + 1, lock_end, LOCK_CYCLES, "the phase step")
    report_settling("lock", injected[segment], LOCK_CYCLES)
    report_settling("step_base", errors[segment] * 1e12, LOCK_CYCLES)
    settled = errors[segment][-LOCK_CYCLES:]
    print(f"settle_inj_error_mean_ps = {float(numpy.mean(injected[segment][-LOCK_CYCLES:])):.2f}")
    print(f"settle_phase_error_ps = {float(numpy.mean(settled)) * 1e12:.2f}")
    t_lock_end = first_fbref + (lock_end - 0.5) * T_REF
    window = (time > t_lock_end - LOCK_CYCLES * T_REF) & (time < t_lock_end)
    print(f"settle_vctrl_lock_v = {float(numpy.mean(waves['v(vctrl)'][window])):.4f}")

    model_vctrl = step_against_model(folder, armed, errors, first_fbref, band, icp, trim)
    print(f"model_vctrl_lock_v = {model_vctrl:.4f}")
    return {"phase_error": float(numpy.mean(settled)), "model_vctrl": model_vctrl}


def mux_counts(mux, injections, n=N):
    """MUX rising edges after each injected edge up to and including the next one."""
    mux = _sorted_times("mux", mux)
    injections = _sorted_times("injections", injections)
    if len(injections) < 2:
        raise ValueError("two injections are needed for a count")
    margin = 0.25 * T_REF / n
    return [int(numpy.count_nonzero((mux > start + margin) & (mux <= end + margin)))
            for start, end in zip(injections[:-1], injections[1:])]


def transistor_cycles(folder, header, netlist, vdd, band, v_lock, sensitivity, icp, trim, offset, settled):
    """The loop on transistors alone: its injected-cycle error with VCTRL held at the model's lock
    point, then ten reference cycles from its own lock point, where that error is the pump bench's
    static offset at the trim code, with the code preset."""
    source_to_refbd, line_rise = first_arming(folder, header, netlist, vdd, band, v_lock, icp, trim)
    first = line_rise + START_ERROR - source_to_refbd
    first_fbref = first + source_to_refbd

    # held at the model's lock VCTRL
    edges = [first + k * T_REF for k in range(HELD_CYCLES + 1)]
    lines = loop_deck("held", header, netlist, vdd, band, v_lock, icp, (trim, trim, 1.0), edges,
                      first + HELD_CYCLES * T_REF + 2e-9, PROBES, "5p", hold_end=None)
    deck = folder / "held.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "held.log")
    waves = read_wrdata(folder / "held.txt")
    _, _, armed, _ = armed_errors(waves, vdd)
    mux = crossings(waves["time"], waves["v(xtop.mux)"], vdd / 2, "rise")
    compared = armed[in_cycles(armed, first_fbref, 1, HELD_CYCLES + 1)]
    if len(compared) != HELD_CYCLES:
        raise SimulationError(f"{len(compared)} compared cycles with VCTRL held, {HELD_CYCLES} needed")
    # the first compared cycle still carries the re-phase's wait at the mux
    held = injected_error_ps(mux, compared, N)
    print(f"held_inj_error_ps = {float(numpy.mean(held[1:])):.2f}")
    print(f"held_first_cycle_ps = {held[0] - float(numpy.mean(held[1:])):.2f}")

    v_own = own_lock_vctrl(v_lock, float(numpy.mean(held[1:])), offset, sensitivity)
    print(f"vctrl_own_lock_v = {v_own:.4f}")

    # VCTRL held at the start run's voltage through the re-phase, so that the first arming comes at
    # the same LINE fall, and at the own lock point from there to the first comparison. A start at the
    # own lock point, 0.3 mV away, armed one reference cycle later at tt_27c_1v80.
    edges = [first + k * T_REF + (STEP if k >= TEN_STEP else 0.0) for k in range(TEN_CYCLES + 1)]
    release = first + TEN_RELEASE
    lines = loop_deck("ten", header, netlist, vdd, band, (v_lock, v_own, first + 1e-9), icp, (trim, trim, 1.0),
                      edges, first + TEN_CYCLES * T_REF + 2e-9, PROBES, "5p", hold_end=release)
    deck = folder / "ten.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "ten.log")
    waves = read_wrdata(folder / "ten.txt")
    time = waves["time"]
    vctrl_start = float(numpy.interp(release, time, waves["v(vctrl)"]))
    print(f"ten_vctrl_start_error_mv = {(vctrl_start - v_own) * 1e3:.2f}")
    if abs(vctrl_start - v_own) > START_TOLERANCE:
        raise SimulationError(f"VCTRL was {vctrl_start:.4f} V at the ten cycles' release, not {v_own:.4f} V")

    fb, fbref, armed, errors = armed_errors(waves, vdd)
    mux = crossings(time, waves["v(xtop.mux)"], vdd / 2, "rise")
    reflost = numpy.max(waves["v(reflost)"][time >= INJ_EN_AT]) > vdd / 2
    print(f"reflost_in_loop = {int(reflost)}")
    compared = in_cycles(armed, first_fbref, 1, TEN_CYCLES + 1)
    print(f"armed_injections = {int(numpy.count_nonzero(compared))}")
    if numpy.count_nonzero(compared) != TEN_CYCLES:
        raise SimulationError(f"{numpy.count_nonzero(compared)} compared cycles of {TEN_CYCLES}: a first "
                              "arming was refused or an injection is missing")
    cycle_armed = armed[in_cycles(armed, first_fbref, 0, TEN_CYCLES + 1)]
    counts = mux_counts(mux, paired(mux, cycle_armed))
    print(f"count_errors = {sum(count != N for count in counts)}")

    # lock window, before the step
    window = in_cycles(armed, first_fbref, 1, TEN_STEP)
    lock_cycles = int(numpy.count_nonzero(window))
    t_lock_end = first_fbref + (TEN_STEP - 0.5) * T_REF
    start = t_lock_end - lock_cycles * T_REF
    print(f"lock_error_ps = {lock_error_ps(fb, fbref, t_lock_end, T_REF, lock_cycles):.2f}")
    injected = injected_error_ps(mux, armed[window], N)
    print(f"inj_error_ps = {worst_abs(injected):.2f}")
    print(f"inj_error_mean_ps = {float(numpy.mean(injected)):.2f}")
    print(f"ten_inj_drift_ps = {float(numpy.mean(injected[1:3]) - numpy.mean(injected[-2:])):.2f}")
    print(f"power_mw = {mean_power_mw(time, waves['i(vdd)'], vdd, start, t_lock_end):.3f}")
    print(f"spur_dbc = {spur_dbc(time, waves['v(clk_out)'], F_TARGET, 1 / T_REF, start, t_lock_end):.2f}")
    inside = (time > start) & (time < t_lock_end)
    vctrl_lock = float(numpy.mean(waves["v(vctrl)"][inside]))
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"vctrl_lock_diff_mv = {(settled['model_vctrl'] - vctrl_lock) * 1e3:.2f}")

    # the step and the first correction after it, which must take back part of the step
    base = float(numpy.mean(errors[window]))
    after = errors[in_cycles(armed, first_fbref, TEN_STEP, TEN_CYCLES + 1)] - base
    print(f"ten_step_error_ps = {after[0] * 1e12:.2f}")
    print(f"step_correction_ps = {after[1] * 1e12 * -numpy.sign(after[0]):.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    # model parameters at this corner, and the lock point that the band search leads to
    from model_bench import lock_point, measure_parameters  # noqa: E402
    params = measure_parameters(folder, header, netlist, vdd)
    point = lock_point(params, N)
    band, v_lock, sensitivity = point["band"], point["vctrl_v"], point["sensitivity_per_v"]
    icp = icp_reset(band)
    print(f"band = {band}")
    print(f"v_lock_v = {v_lock:.4f}")
    print(f"sensitivity_per_v = {sensitivity:.4f}")
    print(f"icp = {icp}")

    trim, offset = pump_trim(folder, header, netlist, band, icp, v_lock)
    print(f"trim_code = {trim}")
    print(f"pump_offset_ps = {offset:.2f}")

    if os.environ.get("LOOP_RUN", "split") == "whole":
        whole_loop(folder, header, netlist, vdd, band, v_lock, icp, trim)
    else:
        settled = settling_run(folder, header, netlist, vdd, params, band, v_lock, icp, trim)
        transistor_cycles(folder, header, netlist, vdd, band, v_lock, sensitivity, icp, trim, offset, settled)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
