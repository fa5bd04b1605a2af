#!/usr/bin/env python3
"""Block measurements at one corner, the real-number model's parameters, and the model run from reset."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import crossings  # noqa: E402
from step_compare import fit_loop_gain  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 10e-9
F_REF = 1 / T_REF
LOOP_GAIN = 0.17
# The transistor loop at the slow corner settled with a = 0.12 to 0.16 where the model gave 0.136 at
# the same code, and at 0.12 a 30 ps move takes 26 cycles to fall under 1 ps. A band used only there
# aims higher in the model, for about 0.2 on transistors.
SLOW_BAND_GAIN = 0.22
TUNE_VOLTS = [round(0.55 + 0.1 * k, 2) for k in range(8)]
PRESET_INDEX = 5
TRIM_CODES = [0, 8, 16, 24, 31]
# the band search keeps the lowest band counting this many DIV edges in 64 reference cycles
SEARCH_COUNT = 66
SEARCH_CYCLES = 64
RING_LEAD = 0.3e-9
MODEL_STOP_US = 12.0
DISTURBANCE_STOP_US = 20.0
PHASES_PS = [0.0, 2500.0, 5000.0, 7500.0]
BANDWIDTH_STEP_PS = 50.0
# the step runs' first armed injection comes at a random phase and its wait kicks VCTRL, so they
# settle until that has decayed to well under a picosecond
SETTLE_CYCLES = 100
START_OFFSET_V = 0.030
SLOW_START_PCT = [3, 16]
SLOW_START_GAINS = [0.07, 0.25]
FIT_CYCLES = 30
# cycles after the stepped edge in which the correction may still be growing behind the ring's lag
PEAK_CYCLES = 5
# Every transient that times the ring runs at the loop bench's largest step. A coarser step reads a
# ring slow (by 24 ps a period at 53 ps, tt_27c_1v80), and that moved the model's lock VCTRL.
TRAN_STEP = "5p"
MAX_STEP = "20p"
RING_PERIODS = 6
# When Newton, gmin and source stepping all fail on a deck's operating point, ngspice falls back to a
# transient of its own, by default 10 us long. With the ring running in it that took over 30 CPU
# minutes (the inject deck at ss, -40 C, 1.71 V, resistors and capacitors low), so it is cut to
# 10 ns, which still lets the branch's mirrors settle.
OPTRAN = "optran 1 1 1 10p 10n 0"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__and2_1"]


class SimulationError(RuntimeError):
    pass


# netlist and decks

def subckt_ports(netlist, name):
    """Ports of subcircuit name in a SPICE file, continuation lines included."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.upper() for port in ports if "=" not in port]
    raise SimulationError(f"{netlist} has no subcircuit {name}")


def instance(label, cell, ports, nets):
    """An instance line with its nets taken by port name; a port with no net is an error."""
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise SimulationError(f"{cell} has ports {missing} that this deck does not drive or load")
    return f"x{label} " + " ".join(nets[port.lower()] for port in ports) + f" {cell}"


def kit(label, cell, a, y, supply="vdd"):
    return f"x{label} {a} vss vss {supply} {supply} {y} {cell}"


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# CPU seconds of each deck and of the Icarus runs, written to cpu.txt at the end
CPU_SECONDS = {}


def children_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed_run(name, argv, **options):
    start = children_seconds()
    done = subprocess.run(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + children_seconds() - start
    return done


def run_ngspice(deck, log):
    # A gmin or source stepping that fails on the way to the operating point is only a warning
    # when a later method completes; a point that is never found ends in an error or an abort.
    done = timed_run(deck.stem, ["ngspice", "-b", str(deck)], cwd=deck.parent)
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()
           or ("failed" in line.lower() and "stepping failed" not in line.lower())]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return done.stdout


def echoed(text, pattern):
    """Values of echo lines `NAME = VALUE` whose NAME matches pattern, as a dict."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and re.fullmatch(pattern, match.group(1)):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable value in '{line.strip()}'") from None
    return found


def has_port(netlist, cell, port):
    return port in subckt_ports(netlist, cell)


def cell_exists(netlist, name):
    try:
        subckt_ports(netlist, name)
    except SimulationError:
        return False
    return True


class Deck:
    """One measurement deck: the corner's header and netlist, supplies, then the circuit."""

    def __init__(self, folder, name, title, header, netlist, vdd):
        self.folder = Path(folder)
        self.name = name
        self.netlist = netlist
        self.vdd = vdd
        self.lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      "vdd vdd 0 dc {vdd}", "vss vss 0 dc 0"]

    def block(self, label, cell, nets):
        nets = {"vdd": "vdd", "vss": "vss", **nets}
        self.lines.append(instance(label, cell, subckt_ports(self.netlist, cell), nets))

    def code(self, prefix, value, width):
        for bit, level in zip(reversed(range(width)), bits(value, width)):
            self.lines.append(f"v{prefix}{bit} {prefix}{bit} 0 dc {level * self.vdd}")

    def run(self, control):
        deck = self.folder / f"{self.name}.sp"
        deck.write_text("\n".join(self.lines + [".control", "set noaskquit", "set wr_singlescale",
                                                "set wr_vecnames", "option numdgt=10", OPTRAN, *control,
                                                ".endc", ".end"]) + "\n")
        return run_ngspice(deck, self.folder / f"{self.name}.log")


def ring_and_divider(deck):
    """Reference buffer, ring, divider and output buffer as at the top level, with the PFD as FB's load."""
    netlist = deck.netlist
    delayed = has_port(netlist, "ac_refbuf", "OUTD")
    refbd = "refbd" if delayed else "refb"
    deck.block("refbuf", "ac_refbuf", {"in": "ref_in", "out": "refb", "outd": "refbd"})
    deck.block("ring", "ac_ring", {"mux": "mux", "line": "line", "vctrl": "vctrl", "band2": "band2",
                                   "band1": "band1", "band0": "band0", "refb": refbd, "sel": "sel"})
    deck.block("divider", "ac_divider", {name: name for name in (
        "mux", "line", "refb", "nsel2", "nsel1", "nsel0", "inj_en", "locked", "wide", "early", "sel", "fb",
        "fbref", "pfdrst", "wclr", "div", "reflost", "armedq", "wideq", "earlyq")} | {"refbd": refbd})
    deck.block("pfd", "ac_pfd", {"ref": "fbref", "fb": "fb", "rst": "pfdrst", "up": "up", "upb": "upb",
                                 "dn": "dn", "dnb": "dnb", "wide": "wide", "wclr": "wclr"})
    deck.block("outbuf", "ac_outbuf", {"in": "mux", "out": "clk_out"})
    if cell_exists(netlist, "ac_early"):
        deck.block("early", "ac_early", {"line": "line", "refbd": refbd, "sel": "sel", "wclr": "wclr",
                                         "early": "early"})
    if not has_port(netlist, "ac_divider", "WCLR"):
        deck.lines.append("vwclr wclr 0 dc 0")
    if has_port(netlist, "ac_divider", "EARLY") and not cell_exists(netlist, "ac_early"):
        deck.lines.append("vearly early 0 dc 0")
    # the pump's switch gates on UP and DN, about 6 fF each
    deck.lines += ["cl_up up vss 6f", "cl_upb upb vss 6f", "cl_dn dn vss 6f", "cl_dnb dnb vss 6f"]
    deck.lines += ["cw_refb refb vss 18f", "cw_mux mux vss 9f", "cw_line line vss 6f", "cw_sel sel vss 6f",
                   "cw_fb fb vss 4.5f", "cw_fbref fbref vss 4.5f", "cw_pfdrst pfdrst vss 4.5f",
                   "cw_up up vss 4.5f", "cw_upb upb vss 4.5f", "cw_dn dn vss 4.5f", "cw_dnb dnb vss 4.5f",
                   "cw_vctrl vctrl vss 9f", "cw_clk_out clk_out vss 15f", "cphy clk_out vss 200f",
                   "cw_div div vss 15f", "cw_reflost reflost vss 15f"]
    if delayed:
        deck.lines.append("cw_refbd refbd vss 18f")
    return refbd


# measurements

def free_ring(deck, band, vforce):
    """The ring with its reference buffer and output buffer, injection off, in band, with VCTRL from
    the source line vforce and kit inverters on MUX and LINE, as in the line testbench."""
    delayed = has_port(deck.netlist, "ac_refbuf", "OUTD")
    deck.block("refbuf", "ac_refbuf", {"in": "ref_in", "out": "refb", "outd": "refbd"})
    deck.block("ring", "ac_ring", {"mux": "mux", "line": "line", "vctrl": "vctrl", "band2": "band2",
                                   "band1": "band1", "band0": "band0", "refb": "refbd" if delayed else "refb",
                                   "sel": "sel"})
    deck.block("outbuf", "ac_outbuf", {"in": "mux", "out": "clk_out"})
    deck.code("band", band, 3)
    deck.lines += ["vrefsrc refsrc 0 dc {vdd}", kit("refdrv", "sky130_fd_sc_hd__inv_1", "refsrc", "ref_in"),
                   "vselsrc selsrc 0 dc {vdd}", kit("seldrv", "sky130_fd_sc_hd__inv_1", "selsrc", "sel"),
                   vforce, ".ic v(mux)=0",
                   kit("muxload", "sky130_fd_sc_hd__inv_1", "mux", "mux_load"),
                   kit("lineload", "sky130_fd_sc_hd__inv_1", "line", "line_load"),
                   "cw_refb refb vss 18f", "cw_mux mux vss 9f", "cw_line line vss 6f", "cw_sel sel vss 6f",
                   "cw_clk_out clk_out vss 15f", "cphy clk_out vss 200f"]
    if delayed:
        deck.lines.append("cw_refbd refbd vss 18f")


def measure_ring(folder, header, netlist, vdd):
    """Free-running ring, every band at every tuning point, VCTRL forced, and LINE to MUX and through
    the divider's FB gate at V_preset. The rest of the divider's inputs are kit inverters here, as in
    the line testbench, because the whole divider tripled the run time."""
    deck = Deck(folder, "ring", "model bench: ring tuning, LINE to MUX and LINE to FB", header, netlist, vdd)
    free_ring(deck, 7, "vforce vctrl 0 dc 1.25")
    deck.lines += ["vgatesrc gatesrc 0 dc 0", kit("gatedrv", "sky130_fd_sc_hd__inv_1", "gatesrc", "gate"),
                   "xfbgate line gate fb vdd vss ac_divider_and2",
                   # the PFD's FB input and its wire
                   "cl_fb fb vss 5f", "cw_fb fb vss 4.5f"]

    # Each band is swept down from its fast end, and each run's length follows the last period. A
    # band starts from the band above at the same VCTRL, one band step (under 1.25) faster.
    control = ["let period = 1n", "let top = 1n"]
    for band in reversed(range(8)):
        for bit, level in zip((2, 1, 0), bits(band, 3)):
            control.append(f"alter vband{bit} dc = {level * vdd}")
        for k in reversed(range(len(TUNE_VOLTS))):
            control += [
                f"alter vforce dc = {TUNE_VOLTS[k]}",
                f"let tstop = 0.4n + {RING_PERIODS} * period",
                f"tran {TRAN_STEP} $&tstop 0 {MAX_STEP}",
                f"wrdata ring_b{band}_v{k}.txt v(mux) v(line) v(fb)",
                "let vhalf = v(vdd)[0] / 2",
                "let ta = -1",
                "let tb = -1",
                "meas tran ta when v(mux)=$&vhalf rise=2",
                "meas tran tb when v(mux)=$&vhalf rise=4",
                "if tb > ta",
                "  let period = (tb - ta) / 2",
                "end",
                "destroy all",
            ]
            if k == len(TUNE_VOLTS) - 1:
                control.append("let top = period")
        control.append("let period = top * 1.25")
    deck.run(control)

    table, line_mux, line_fb = {}, {}, {}
    for band in range(8):
        for k in range(len(TUNE_VOLTS)):
            waves = read_wrdata(folder / f"ring_b{band}_v{k}.txt")
            mux = rises(waves, "v(mux)", vdd)
            if mux.size < RING_PERIODS - 1:
                raise SimulationError(f"ring band {band} at {TUNE_VOLTS[k]} V gave {mux.size} MUX edges")
            # the last three periods, clear of the start from the operating point
            table[band, k] = 3 / (mux[-1] - mux[-4])
            if k == PRESET_INDEX:
                line = rises(waves, "v(line)", vdd)
                fb = rises(waves, "v(fb)", vdd)
                starts = line[(line > mux[-4]) & (line < mux[-1])]
                if starts.size < 2:
                    raise SimulationError(f"band {band}: {starts.size} LINE edges in the last periods")
                line_mux[band] = float(numpy.mean([first_after(mux, t, "MUX rise") - t for t in starts[:2]]))
                line_fb[band] = float(numpy.mean([first_after(fb, t, "FB rise") - t for t in starts[:2]]))
                for name, delay in (("MUX", line_mux[band]), ("FB", line_fb[band])):
                    if not 0 < delay < 0.5e-9:
                        raise SimulationError(f"band {band}: LINE to {name} reads {delay * 1e12:.1f} ps")
        if numpy.any(numpy.diff([table[band, k] for k in range(len(TUNE_VOLTS))]) <= 0):
            raise SimulationError(f"band {band} does not tune monotonically: "
                                  f"{[round(table[band, k] / 1e6) for k in range(len(TUNE_VOLTS))]} MHz")
    return table, line_mux, line_fb


LAG_STEP_AT = 8e-9
LAG_STEP_V = 0.02
LAG_STOP = 60e-9


def fit_lag(times, periods, step_at):
    """Time constant (s) of a ring's period settling after a VCTRL step at step_at.

    times are the middles of consecutive periods. The period before the step is the mean of those
    that end before it, the settled one the mean of the last fifth, and the normalised response
    1 - exp(-(t - step_at) / tau) is fitted over the periods that start after the step.
    """
    times = numpy.asarray(times, dtype=float)
    periods = numpy.asarray(periods, dtype=float)
    if times.shape != periods.shape or times.ndim != 1 or not numpy.all(numpy.isfinite(periods)):
        raise SimulationError("the ring's periods are not one finite sequence with their times")
    before = periods[times + periods / 2 < step_at]
    after = times - periods / 2 > step_at
    if before.size < 2 or numpy.count_nonzero(after) < 20:
        raise SimulationError(f"{before.size} periods before the VCTRL step and {numpy.count_nonzero(after)} after it")
    settled = periods[after][-max(numpy.count_nonzero(after) // 5, 3):]
    change = settled.mean() - before.mean()
    if abs(change) < 20 * numpy.std(before) or abs(change) < 1e-14:
        raise SimulationError(f"the VCTRL step moved the period by {change * 1e12:.3f} ps, lost in its scatter")
    response = (periods[after] - before.mean()) / change
    elapsed = times[after] - step_at
    candidates = numpy.geomspace(0.05e-9, 200e-9, 2000)
    residuals = [numpy.sum((response - (1 - numpy.exp(-elapsed / tau))) ** 2) for tau in candidates]
    best = int(numpy.argmin(residuals))
    if best in (0, len(candidates) - 1):
        raise SimulationError(f"the ring's lag fits at the end of its range ({candidates[best] * 1e9:.3g} ns)")
    return float(candidates[best])


def measure_ring_lag(folder, header, netlist, vdd, band, volts):
    """The ring in band, loaded as in the tuning deck, with VCTRL stepped by LAG_STEP_V at LAG_STEP_AT:
    the lag (s) with which its period follows VCTRL through the branch's mirrors."""
    deck = Deck(folder, "ring_lag", "model bench: the ring's period after a VCTRL step", header, netlist, vdd)
    free_ring(deck, band, f"vforce vctrl 0 pwl(0 {volts:.4f} {LAG_STEP_AT:.4g} {volts:.4f} "
                          f"{LAG_STEP_AT + 10e-12:.5g} {volts + LAG_STEP_V:.4f})")
    deck.run([f"tran 5p {LAG_STOP:.4g} 0 5p", "wrdata ring_lag.txt v(mux)"])
    edges = rises(read_wrdata(folder / "ring_lag.txt"), "v(mux)", vdd)
    # the first periods still carry the ring's start
    edges = edges[edges > 2e-9]
    return fit_lag((edges[1:] + edges[:-1]) / 2, numpy.diff(edges), LAG_STEP_AT)


def rises(waves, name, vdd):
    return crossings(waves["time"], waves[name], vdd / 2, "rise")


def falls(waves, name, vdd):
    return crossings(waves["time"], waves[name], vdd / 2, "fall")


def first_after(edges, when, what):
    later = edges[edges > when]
    if not later.size:
        raise SimulationError(f"no {what} after {when * 1e9:.3f} ns")
    return float(later[0])


def last_before(edges, when, what):
    earlier = edges[edges < when]
    if not earlier.size:
        raise SimulationError(f"no {what} before {when * 1e9:.3f} ns")
    return float(earlier[-1])


def injection_delays(waves, vdd, refbd):
    """Delays around the last armed injection of a run in which the ring waits at the mux."""
    sel_rise = rises(waves, "v(sel)", vdd)
    sel_fall = falls(waves, "v(sel)", vdd)
    line_fall = falls(waves, "v(line)", vdd)
    reset_rise = rises(waves, "v(pfdrst)", vdd)
    # the last arming whose PFDRST pulse stands alone, not one that ends a hold after a timeout, and
    # that a reference edge follows, not one after the reference stopped
    ref_rise = rises(waves, f"v({refbd})", vdd)
    armed = [t for t in sel_rise if sel_fall[sel_fall > t].size and line_fall[line_fall < t].size
             and ref_rise[ref_rise > t].size
             and reset_rise[(reset_rise > line_fall[line_fall < t][-1]) & (reset_rise < t + 0.5e-9)].size]
    if len(armed) < 1:
        raise SimulationError("no armed injection with its own PFDRST pulse")
    t_sel = armed[-1]
    t_line_fall = last_before(line_fall, t_sel, "LINE fall")
    t_line = first_after(rises(waves, "v(line)", vdd), t_sel, "LINE rise")
    t_ref = first_after(rises(waves, f"v({refbd})", vdd), t_sel, "REFBD rise")
    if t_line >= t_ref:
        raise SimulationError(f"LINE rose {(t_line - t_ref) * 1e12:.0f} ps after REFBD, so the ring did not wait")
    t_reset = first_after(reset_rise, t_line_fall, "PFDRST rise")
    t_mux = first_after(rises(waves, "v(mux)", vdd), t_ref, "injected MUX rise")
    t_ref_in = last_before(rises(waves, "v(ref_in)", vdd), t_ref, "REF_IN rise")
    t_refb = first_after(rises(waves, "v(refb)", vdd), t_ref_in, "REFB rise")
    delays = {
        "sel_delay_ps": t_sel - t_line_fall,
        "pfdrst_start_ps": t_reset - t_line_fall,
        "pfdrst_width_ps": first_after(falls(waves, "v(pfdrst)", vdd), t_reset, "PFDRST fall") - t_reset,
        "fbref_delay_ps": first_after(rises(waves, "v(fbref)", vdd), t_ref, "FBREF rise") - t_ref,
        "ref_mux_ps": t_mux - t_ref,
        "sel_clear_ps": first_after(sel_fall, t_sel, "SEL fall") - max(t_line, t_ref),
        "refb_delay_ps": t_refb - t_ref_in,
        "refbd_delay_ps": t_ref - t_ref_in,
        "outbuf_delay_ps": first_after(rises(waves, "v(clk_out)", vdd), t_mux, "CLK_OUT rise") - t_mux,
    }
    for name, value in delays.items():
        if not 0 < value < 5e-9:
            raise SimulationError(f"{name} reads {value * 1e12:.1f} ps")
    return {name: value * 1e12 for name, value in delays.items()}


def timeout_ns(waves, vdd, refbd):
    """LINE rising to SEL falling at the first arming after the reference stopped."""
    last_ref = rises(waves, f"v({refbd})", vdd)[-1]
    t_sel = first_after(rises(waves, "v(sel)", vdd), last_ref, "SEL rise after the reference stopped")
    t_line = first_after(rises(waves, "v(line)", vdd), t_sel, "LINE rise")
    t_fall = first_after(falls(waves, "v(sel)", vdd), t_line, "SEL timeout")
    return (t_fall - t_line) * 1e9


def dn_bound_ps(waves, vdd, refbd):
    """Width of the lone DN at the first arming after the reference stopped, with LOCKED high."""
    last_ref = rises(waves, f"v({refbd})", vdd)[-1]
    t_sel = first_after(rises(waves, "v(sel)", vdd), last_ref, "SEL rise after the reference stopped")
    t_dn = first_after(rises(waves, "v(dn)", vdd), t_sel, "DN rise after the last arming")
    width = first_after(falls(waves, "v(dn)", vdd), t_dn, "DN fall") - t_dn
    if not 0 < width < 1e-9:
        raise SimulationError(f"the lone DN lasted {width * 1e12:.1f} ps, so it was not bounded")
    return width * 1e12


INJECT_PULSES = 4
PRE_PULSE = (1e-9, 3e-9)
EDGE = 50e-12


def pwl_text(points):
    return " ".join(f"{time} {level}" for time, level in points)


def measure_injection(folder, header, netlist, vdd, table):
    """Ring and divider at N = 8 in the band that the search keeps at V_preset, in one transient.
    The reference is held low after a pre-pulse, so the ring runs free, which gives its period under
    the whole load, until injection comes on and SEL first arms. The run is paused there, and the
    reference starts at once, 0.3 ns longer than eight of those periods, for INJECT_PULSES edges
    before it stops for the SEL timeout."""
    deck = Deck(folder, "inject", "model bench: loaded ring, injection paths and SEL timeout", header, netlist, vdd)
    refbd = ring_and_divider(deck)
    n = 8
    band = next((b for b in range(8) if table[b, PRESET_INDEX] * SEARCH_CYCLES * T_REF / n >= SEARCH_COUNT), 7)
    f_ring = table[band, PRESET_INDEX]
    deck.code("band", band, 3)
    deck.code("nsel", n - 4, 3)

    # INJ_EN is retimed in count state 0 and arms in state N - 1, so the first arming comes 6.5 to
    # 15 periods after it, clear of the free periods read before it
    tinj = PRE_PULSE[1] + 2 / f_ring
    longest = tinj + 17 / f_ring + INJECT_PULSES * (8.8 / f_ring + RING_LEAD) + 10e-9
    pre = [(0, 0), (PRE_PULSE[0], 0), (PRE_PULSE[0] + EDGE, vdd), (PRE_PULSE[1], vdd), (PRE_PULSE[1] + EDGE, 0)]
    deck.lines += [
        f"vforce vctrl 0 dc {TUNE_VOLTS[PRESET_INDEX]}",
        f"vtrain train 0 pwl({pwl_text(pre)})",
        "vwindow window 0 dc {vdd}",
        "xgate train window vss vss vdd vdd ref_in sky130_fd_sc_hd__and2_1",
        f"vinjsrc injsrc 0 pwl(0 0 {tinj:.6g} 0 {tinj + EDGE:.6g} {{vdd}})",
        "xinj injsrc vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2",
        # LOCKED rises after the last reference edge, so that the arming that finds the reference
        # stopped shows the bounded DN and the armings measured before it are not bounded
        f"vlockedsrc lockedsrc 0 pwl(0 0 {longest:.6g} 0)",
        "xlocked lockedsrc vss vss vdd vdd locked sky130_fd_sc_hd__buf_2",
        ".ic v(mux)=0",
        # KLU and device bypass, as in the loop bench, halve this deck's time. At tt_27c_1v80 they
        # moved its delays by 0.3 ps or less, REFBD's by 2.3 ps and the load's delay by 1.0 ps.
        ".option klu bypass=1",
    ]
    probes = f"v(ref_in) v(refb) v({refbd}) v(line) v(mux) v(sel) v(fb) v(fbref) v(pfdrst) v(dn) v(clk_out)"
    if refbd == "refb":
        probes = probes.replace("v(refb) v(refb)", "v(refb)")

    # the reference edges after the pause, in the control language
    train = [f"let edge{k} = tfirst + {k} * pref" for k in range(INJECT_PULSES)]
    points = [f"{time:.6g} {level:g}" for time, level in pre]
    for k in range(INJECT_PULSES):
        train += [f"let rise{k} = edge{k} + {EDGE}", f"let fall{k} = edge{k} + pref / 2",
                  f"let down{k} = edge{k} + pref / 2 + {EDGE}"]
        train += [f'set edge{k}s = "$&edge{k}"', f'set rise{k}s = "$&rise{k}"', f'set fall{k}s = "$&fall{k}"',
                  f'set down{k}s = "$&down{k}"']
        points += [f"$edge{k}s 0", f"$rise{k}s {vdd:g}", f"$fall{k}s {vdd:g}", f"$down{k}s 0"]
    control = [
        f"stop when time > {tinj:.6g} when v(sel) > {vdd / 2:g}",
        f"tran {TRAN_STEP} {longest:.5g} 0 {MAX_STEP}",
        "let vhalf = v(vdd)[0] / 2",
        "meas tran ta when v(mux)=$&vhalf rise=3",
        "meas tran tb when v(mux)=$&vhalf rise=7",
        f"let pref = {n} * (tb - ta) / 4 + {RING_LEAD}",
        # SEL has armed with the reference low, and the ring's LINE rise is still a few stage
        # delays away, so a reference edge started now arrives while SEL waits for it
        f"let tfirst = time[length(time) - 1] + {EDGE}",
        f"let tend = tfirst + {INJECT_PULSES} * pref + 8n",
        *train, 'set tends = "$&tend"',
        "delete all",
        f"alter @vtrain[pwl] = [ {' '.join(points)} ]",
        f"let lock_at = edge{INJECT_PULSES - 1} + 2n",
        "let lock_up = lock_at + 50p",
        'set lock_ats = "$&lock_at"',
        'set lock_ups = "$&lock_up"',
        f"alter @vlockedsrc[pwl] = [ 0 0 $lock_ats 0 $lock_ups {vdd:g} ]",
        "stop when time > $tends",
        "resume",
        f"wrdata inject.txt {probes}",
    ]
    deck.run(control)

    waves = read_wrdata(folder / "inject.txt")
    t_sel = first_after(rises(waves, "v(sel)", vdd), tinj, "SEL rise after INJ_EN")
    if waves["time"][-1] < t_sel + INJECT_PULSES * 8 / f_ring:
        raise SimulationError(f"the inject run ended at {waves['time'][-1] * 1e9:.2f} ns, before its reference stopped")
    result = injection_delays(waves, vdd, refbd)
    result["sel_timeout_ns"] = timeout_ns(waves, vdd, refbd)
    result["dn_bound_ps"] = dn_bound_ps(waves, vdd, refbd)
    result["ring_load_ps"] = free_period(waves, vdd, tinj) * 1e12 - 1e12 / f_ring
    return result


def free_period(waves, vdd, tinj):
    """Period (s) of the ring running free, from MUX rises 5 to 8, all before SEL first arms after tinj."""
    t_sel = first_after(rises(waves, "v(sel)", vdd), tinj, "SEL rise after INJ_EN")
    mux = rises(waves, "v(mux)", vdd)
    mux = mux[mux < t_sel]
    if mux.size < 8:
        raise SimulationError(f"the loaded ring gave {mux.size} MUX edges running free before SEL armed")
    return float(mux[7] - mux[4]) / 3


def pump_blocks(deck, pfd):
    """Pump, loop capacitor and bias, with the detector in front when pfd is set."""
    if pfd:
        deck.block("pfd", "ac_pfd", {"ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "upb": "upb",
                                     "dn": "dn", "dnb": "dnb", "wide": "wide", "wclr": "wclr"})
    deck.block("cpump", "ac_cpump", {name: name for name in (
        "up", "upb", "dn", "dnb", "icp2", "icp1", "icp0", "trim4", "trim3", "trim2", "trim1", "trim0",
        "preset", "iref", "vpreset", "vctrl")})
    deck.block("loopcap", "ac_loopcap", {"vctrl": "vctrl"})
    deck.block("bias", "ac_bias", {"en": "en", "iref": "iref", "vpreset": "vpreset"})
    deck.lines += ["cw_up up vss 4.5f", "cw_upb upb vss 4.5f", "cw_dn dn vss 4.5f", "cw_dnb dnb vss 4.5f",
                   "cw_iref iref vss 6f", "cw_vpreset vpreset vss 6f", "vpre preset 0 dc 0", "ven en 0 dc {vdd}"]


def measure_pump_currents(folder, header, netlist, vdd):
    """DN and UP current of each ICP code into VCTRL held at 1.0 V, switches driven by kit inverters."""
    deck = Deck(folder, "pump_dc", "model bench: pump current of each ICP code", header, netlist, vdd)
    pump_blocks(deck, pfd=False)
    deck.code("icp", 0, 3)
    deck.code("trim", 16, 5)
    deck.lines += ["vupin upin 0 dc {vdd}", "vdnin dnin 0 dc {vdd}",
                   kit("upinv", "sky130_fd_sc_hd__inv_2", "upin", "up"),
                   kit("upbinv", "sky130_fd_sc_hd__inv_2", "up", "upb"),
                   kit("dninv", "sky130_fd_sc_hd__inv_2", "dnin", "dn"),
                   kit("dnbinv", "sky130_fd_sc_hd__inv_2", "dn", "dnb"),
                   "vctl vctrl 0 dc 1.0"]
    control = []
    for code in range(8):
        for bit, level in zip((2, 1, 0), bits(code, 3)):
            control.append(f"alter vicp{bit} dc = {level * vdd}")
        for switch, other, name in (("vupin", "vdnin", "up"), ("vdnin", "vupin", "dn")):
            control += [f"alter {switch} dc = 0", f"alter {other} dc = {vdd}", "op",
                        f"let current = vctl#branch", f"echo pump_{name}{code} = $&current", "destroy all"]
    values = echoed(deck.run(control), r"pump_(up|dn)\d")
    result = {}
    for code in range(8):
        # current through vctl flows from VCTRL to ground, so UP reads positive
        up, dn = values.get(f"pump_up{code}"), values.get(f"pump_dn{code}")
        if up is None or dn is None or not up > 0 > dn:
            raise SimulationError(f"ICP {code}: UP {up} A, DN {dn} A")
        result[f"icp{code}_ua"] = -dn * 1e6
        result[f"icp{code}_up_ua"] = up * 1e6
    return result


def measure_offsets(folder, header, netlist, vdd):
    """Static offset of detector and pump at five trim codes, and the detector's reset pulse."""
    deck = Deck(folder, "offset", "model bench: static offset against trim", header, netlist, vdd)
    pump_blocks(deck, pfd=True)
    deck.code("icp", 3, 3)
    deck.lines += [
        "vrsrc rsrc 0 pulse({vdd} 0 3n 60p 60p 4.94n 10n)",
        # FB 40 ps before REF in the first cycle and 40 ps after it in the second
        "vfsrc fsrc 0 pwl(0 {vdd} 2.96n {vdd} 3.02n 0 7.96n 0 8.02n {vdd} 13.04n {vdd} 13.10n 0 18.04n 0 18.10n {vdd})",
        kit("refdrv", "sky130_fd_sc_hd__inv_2", "rsrc", "ref"),
        kit("fbdrv", "sky130_fd_sc_hd__inv_2", "fsrc", "fb"),
        "vt4 trim4 0 dc {vdd}", "vt3 trim3 0 dc 0", "vt2 trim2 0 dc 0", "vt1 trim1 0 dc 0", "vt0 trim0 0 dc 0",
        "vrst rst 0 pulse({vdd} 0 1n 60p 60p 1 2)", "vwclr wclr 0 dc 0",
        "vctl vctrl 0 dc 1.0",
        # the net charge is a small difference of large switching charges, so truncation is held tight
        ".options trtol=1 reltol=1e-4",
    ]
    control = []
    for code in TRIM_CODES:
        for bit, level in zip((4, 3, 2, 1, 0), bits(code, 5)):
            control.append(f"alter vt{bit} dc = {level * vdd}")
        control += ["tran 20p 22n",
                    "meas tran q1 integ i(vctl) from=2n to=12n", "meas tran q2 integ i(vctl) from=12n to=22n",
                    "let offset = -40 - q1 * 80 / (q2 - q1)", f"echo offset_trim{code}_ps = $&offset"]
        if code == 16:
            control += ["let vhalf = v(vdd)[0] / 2",
                        "meas tran wup trig v(up) val=$&vhalf rise=1 targ v(up) val=$&vhalf fall=1",
                        "meas tran wdn trig v(dn) val=$&vhalf rise=2 targ v(dn) val=$&vhalf fall=2",
                        "let reset_ps = (wup + wdn) * 0.5e12", "echo pfd_reset_ps = $&reset_ps"]
        control.append("destroy all")
    values = echoed(deck.run(control), r"offset_trim\d+_ps|pfd_reset_ps")
    for code in TRIM_CODES:
        if not -200 < values.get(f"offset_trim{code}_ps", 1e9) < 200:
            raise SimulationError(f"offset at trim {code}: {values.get(f'offset_trim{code}_ps')}")
    if not 50 < values.get("pfd_reset_ps", 0) < 500:
        raise SimulationError(f"PFD reset pulse {values.get('pfd_reset_ps')} ps")
    return values


# FB minus FBREF of each comparison in the gain deck, from the static offset at TRIM 16: two far on
# the DN side, the rest around the zero of the net charge
GAIN_SKEWS_PS = [-130, -90, -30, -20, -10, 0, 10, 20, 30, 40]
GAIN_CYCLE = 10e-9
GAIN_UP_SPAN_PS = 20.0
GAIN_DN_SPAN_PS = 100.0


def charge_slopes(skews_ps, charges, up_span=GAIN_UP_SPAN_PS, dn_span=GAIN_DN_SPAN_PS):
    """Zero-charge skew (ps) and the charge per ps on each side of it (A), from the net charge of
    one comparison at each FB minus FBREF skew.

    The first two skews are on the DN side, where the charge is linear in the skew, and the rest
    bracket the zero. UP's gain is the slope of a line fitted to the skews from 10 ps before the zero
    to 10 ps past up_span after it, and DN's the chord from dn_span before the zero to the zero, which
    is what a loop settling from a phase step of that size sees. Single comparisons scatter by a few
    hundredths of a femtocoulomb even at tight truncation, so UP's gain is fitted rather than read
    between two of them.
    """
    skews = numpy.asarray(skews_ps, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.size < 5 or not numpy.all(numpy.isfinite(charges)):
        raise SimulationError("the gain deck's charges are not one finite value for each skew")
    if numpy.any(numpy.diff(skews) <= 0):
        raise SimulationError("the gain deck's skews do not rise")
    near_skews, near = skews[2:], charges[2:]
    if numpy.any(numpy.diff(near) <= 0):
        raise SimulationError(f"the charge does not rise with FB's lag: {near} C")
    if not near[0] < 0 < near[-1]:
        raise SimulationError(f"no zero of the net charge between {near_skews[0]:g} and {near_skews[-1]:g} ps")
    zero = float(numpy.interp(0.0, near, near_skews))
    if zero + up_span > near_skews[-1]:
        raise SimulationError(f"the zero at {zero:.1f} ps leaves no {up_span:g} ps above it in the deck")
    fitted = (near_skews >= zero - 10) & (near_skews <= zero + up_span + 10)
    if numpy.count_nonzero(fitted) < 3:
        raise SimulationError(f"{numpy.count_nonzero(fitted)} skews of the deck lie around the zero at {zero:.1f} ps")
    up = float(numpy.polyfit(near_skews[fitted] * 1e-12, near[fitted], 1)[0])
    slope = (charges[1] - charges[0]) / (skews[1] - skews[0])
    if not slope > 0:
        raise SimulationError("the charge does not rise with FB's lag on the DN side")
    dn_charge = charges[1] + slope * (zero - dn_span - skews[1])
    dn = -float(dn_charge) / (dn_span * 1e-12)
    if not (up > 0 and dn > 0):
        raise SimulationError(f"charge per ps of UP {up} A and DN {dn} A")
    return zero, up, dn


def measure_pump_gain(folder, header, netlist, vdd, volts, sel_clear_ps, centre_ps):
    """Net charge of one comparison against FB minus FBREF at the lock VCTRL, TRIM 16 and ICP 3, with
    FB and FBREF through the divider's gate cells and FB ending sel_clear_ps after the later edge, as
    SEL ends it in the loop. The skews are taken from centre_ps. Returns the zero-charge skew and the
    charge per ps of UP and of DN."""
    deck = Deck(folder, "pump_gain", "model bench: charge per comparison against FB's lag", header, netlist, vdd)
    pump_blocks(deck, pfd=True)
    deck.code("icp", 3, 3)
    deck.code("trim", 16, 5)
    # one comparison at the centre first, because the first after the operating point reads off
    measured = [round(centre_ps + skew, 1) for skew in GAIN_SKEWS_PS]
    skews = [measured[5]] + measured
    ref, fb, reset = ["0 {vdd}"], ["0 {vdd}"], ["0 0"]
    for index, skew in enumerate(skews):
        edge = 3e-9 + index * GAIN_CYCLE
        lag = edge + skew * 1e-12
        fb_end = max(edge, lag) + sel_clear_ps * 1e-12
        # the sources are inverted by the kit drivers
        ref += [f"{edge - 30e-12:.6g} {{vdd}}", f"{edge + 30e-12:.6g} 0", f"{edge + 5e-9:.6g} 0",
                f"{edge + 5.06e-9:.6g} {{vdd}}"]
        fb += [f"{lag - 30e-12:.6g} {{vdd}}", f"{lag + 30e-12:.6g} 0", f"{fb_end - 30e-12:.6g} 0",
               f"{fb_end + 30e-12:.6g} {{vdd}}"]
        # the divider's arming pulse on PFDRST, 0.6 ns before the comparison
        reset += [f"{edge - 0.6e-9:.6g} 0", f"{edge - 0.57e-9:.6g} {{vdd}}", f"{edge - 0.4e-9:.6g} {{vdd}}",
                  f"{edge - 0.37e-9:.6g} 0"]
    deck.lines += [f"vrsrc rsrc 0 pwl({' '.join(ref)})", f"vfsrc fsrc 0 pwl({' '.join(fb)})",
                   f"vrst rst 0 pwl({' '.join(reset)})",
                   kit("refdrv", "sky130_fd_sc_hd__inv_2", "rsrc", "refi"),
                   kit("fbdrv", "sky130_fd_sc_hd__inv_2", "fsrc", "fbi"),
                   "xrefgate refi vdd ref vdd vss ac_divider_and2",
                   "xfbgate fbi vdd fb vdd vss ac_divider_and2",
                   "cw_fbref ref vss 4.5f", "cw_fb fb vss 4.5f", "vwclr wclr 0 dc 0",
                   f"vctl vctrl 0 dc {volts:.4f}",
                   # the net charge is a small difference of large switching charges, so truncation is held tight
                   ".options trtol=1 reltol=1e-4"]
    stop = 3e-9 + len(skews) * GAIN_CYCLE
    control = [f"tran {TRAN_STEP} {stop - 1e-9:.6g} 0 {MAX_STEP}"]
    for index in range(len(measured)):
        edge = 3e-9 + (index + 1) * GAIN_CYCLE
        control += [f"meas tran q{index} integ i(vctl) from={edge - 2e-9:.6g} to={edge + 7.5e-9:.6g}",
                    f"echo gain_q{index} = $&q{index}"]
    values = echoed(deck.run(control), r"gain_q\d+")
    charges = [values.get(f"gain_q{index}") for index in range(len(measured))]
    if any(charge is None for charge in charges):
        raise SimulationError(f"the gain deck did not print every charge: {charges}")
    return charge_slopes(measured, charges)


WIDE_SKEWS_PS = [20, 35, 50, 65, 80, 100]
WIDE_CYCLE = 6e-9


def measure_wide_window(folder, header, netlist, vdd):
    """Smallest FB lag behind REF that sets WIDE, one skew a cycle with WCLR between."""
    deck = Deck(folder, "wide", "model bench: WIDE window of the detector", header, netlist, vdd)
    pump_blocks(deck, pfd=True)
    deck.code("icp", 3, 3)
    deck.code("trim", 16, 5)
    # WCLR (inverted here) pulses once before the first skew as well, to clear WIDE from power-up
    ref, fb, clear = ["0 {vdd}"], ["0 {vdd}"], ["0 {vdd}", "1.3n {vdd}", "1.36n 0", "1.6n 0", "1.66n {vdd}"]
    for index, skew in enumerate(WIDE_SKEWS_PS):
        start = 2e-9 + index * WIDE_CYCLE
        ref += [f"{start:.5g} {{vdd}}", f"{start + 60e-12:.5g} 0", f"{start + 3e-9:.5g} 0",
                f"{start + 3.06e-9:.5g} {{vdd}}"]
        lag = start + skew * 1e-12
        fb += [f"{lag:.5g} {{vdd}}", f"{lag + 60e-12:.5g} 0", f"{lag + 3e-9:.5g} 0", f"{lag + 3.06e-9:.5g} {{vdd}}"]
        clear += [f"{start + 4e-9:.5g} {{vdd}}", f"{start + 4.06e-9:.5g} 0", f"{start + 4.5e-9:.5g} 0",
                  f"{start + 4.56e-9:.5g} {{vdd}}"]
    deck.lines += [f"vrsrc rsrc 0 pwl({' '.join(ref)})", f"vfsrc fsrc 0 pwl({' '.join(fb)})",
                   f"vcsrc csrc 0 pwl({' '.join(clear)})",
                   kit("refdrv", "sky130_fd_sc_hd__inv_2", "rsrc", "ref"),
                   kit("fbdrv", "sky130_fd_sc_hd__inv_2", "fsrc", "fb"),
                   kit("clrdrv", "sky130_fd_sc_hd__inv_2", "csrc", "wclr"),
                   "vrst rst 0 pulse({vdd} 0 1n 60p 60p 1 2)", "vctl vctrl 0 dc 1.0"]
    control = [f"tran 20p {2e-9 + len(WIDE_SKEWS_PS) * WIDE_CYCLE:.5g}"]
    for index in range(len(WIDE_SKEWS_PS)):
        control += [f"meas tran w{index} find v(wide) at={2e-9 + index * WIDE_CYCLE + 3.5e-9:.5g}",
                    f"echo wide_{index} = $&w{index}"]
    values = echoed(deck.run(control), r"wide_\d+")
    levels = [values.get(f"wide_{index}") for index in range(len(WIDE_SKEWS_PS))]
    if any(level is None for level in levels):
        raise SimulationError(f"WIDE not read at every skew: {levels}")
    high = [level > vdd / 2 for level in levels]
    if not high[-1] or high[0] or any(a and not b for a, b in zip(high, high[1:])):
        raise SimulationError(f"WIDE against FB lag {WIDE_SKEWS_PS} ps is {levels}, not one step from low to high")
    first = high.index(True)
    return {"wide_window_ps": (WIDE_SKEWS_PS[first - 1] + WIDE_SKEWS_PS[first]) / 2}


def measure_bias(folder, header, netlist, vdd):
    """Bias start-up into the pump's IREF, VCTRL settling to V_preset, and the loop capacitor."""
    deck = Deck(folder, "bias", "model bench: bias start-up, preset settling and loop capacitor", header, netlist, vdd)
    deck.block("bias", "ac_bias", {"en": "en", "iref": "iref", "vpreset": "vpreset"})
    deck.block("cpump", "ac_cpump", {name: name for name in (
        "up", "upb", "dn", "dnb", "icp2", "icp1", "icp0", "trim4", "trim3", "trim2", "trim1", "trim0",
        "preset", "vpreset", "vctrl")} | {"iref": "iref_pump"})
    deck.block("loopcap", "ac_loopcap", {"vctrl": "vctrl"})
    deck.block("cap", "ac_loopcap", {"vctrl": "vcap"})
    deck.code("icp", 3, 3)
    deck.code("trim", 16, 5)
    deck.lines += [
        "viref iref iref_pump dc 0",
        "vensrc ensrc 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0)",
        kit("endrv", "sky130_fd_sc_hd__inv_2", "ensrc", "en"),
        "vpresrc presrc 0 dc 0",
        kit("predrv", "sky130_fd_sc_hd__inv_2", "presrc", "preset"),
        "vupsrc upsrc 0 dc {vdd}", kit("updrv", "sky130_fd_sc_hd__inv_2", "upsrc", "up"),
        kit("upbdrv", "sky130_fd_sc_hd__inv_2", "up", "upb"),
        "vdnsrc dnsrc 0 dc {vdd}", kit("dndrv", "sky130_fd_sc_hd__inv_2", "dnsrc", "dn"),
        kit("dnbdrv", "sky130_fd_sc_hd__inv_2", "dn", "dnb"),
        "cw_iref iref vss 6f", "cw_vpreset vpreset vss 6f", "cw_vctrl vctrl vss 9f",
        # 10 uA for 10 ns into the second capacitor, from 0.5 V
        "icharge 0 vcap pwl(0 0 450n 0 450.01n 10u 460.01n 10u 460.02n 0)",
        ".ic v(vcap)=0.5 v(vctrl)=0",
    ]
    control = ["tran 0.1n 500n", "let vhalf = v(vdd)[0] / 2",
               "meas tran t_en when v(en)=$&vhalf rise=1",
               "meas tran iref_a avg i(viref) from=400n to=440n",
               "meas tran vpreset_v find v(vpreset) at=440n",
               "meas tran vfinal find v(vctrl) at=440n",
               "let v63 = vfinal * 0.6321", "let v86 = vfinal * 0.8647", "let v95 = 0.95 * iref_a",
               "meas tran t63 when v(vctrl)=$&v63 rise=1", "meas tran t86 when v(vctrl)=$&v86 rise=1",
               "meas tran t_iref when i(viref)=$&v95 rise=1",
               "meas tran vc0 find v(vcap) at=449n", "meas tran vc1 find v(vcap) at=470n",
               "let iref_ua = iref_a * 1e6", "let preset_tau_ns = (t86 - t63) * 1e9",
               "let bias_start_ns = (t_iref - t_en) * 1e9", "let c_loop_pf = 0.1 / (vc1 - vc0)",
               "let preset_error_mv = abs(vfinal - vpreset_v) * 1e3",
               "echo iref_ua = $&iref_ua", "echo vpreset_v = $&vpreset_v", "echo preset_tau_ns = $&preset_tau_ns",
               "echo bias_start_ns = $&bias_start_ns", "echo c_loop_pf = $&c_loop_pf",
               "echo preset_error_mv = $&preset_error_mv"]
    values = echoed(deck.run(control), r"iref_ua|vpreset_v|preset_tau_ns|bias_start_ns|c_loop_pf|preset_error_mv")
    limits = {"iref_ua": (2, 50), "vpreset_v": (0.6, 1.3), "preset_tau_ns": (0.5, 200), "bias_start_ns": (0, 300),
              "c_loop_pf": (0.3, 10), "preset_error_mv": (0, 20)}
    for name, (low, high) in limits.items():
        if not low <= values.get(name, -1e9) <= high:
            raise SimulationError(f"bias run: {name} = {values.get(name)}")
    return values


# LINE minus REFBD of each trial of the sign detector, and ring periods between trials
EARLY_SKEWS_PS = [-10, -7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10]
EARLY_PERIODS = 3
EARLY_MAX_STEP = "4p"


def early_circuit(deck, band, volts, ref_points, sel_points, clear_points):
    """Reference buffer, ring and sign detector as at the top level, the ring in band at volts, with
    REF_IN, SEL and WCLR from kit buffers driven by the given PWL points. SEL arms the ring's mux as
    the divider does, so each trial restarts the ring from REFBD."""
    delayed = has_port(deck.netlist, "ac_refbuf", "OUTD")
    refbd = "refbd" if delayed else "refb"
    deck.block("refbuf", "ac_refbuf", {"in": "ref_in", "out": "refb", "outd": "refbd"})
    deck.block("ring", "ac_ring", {"mux": "mux", "line": "line", "vctrl": "vctrl", "band2": "band2",
                                   "band1": "band1", "band0": "band0", "refb": refbd, "sel": "sel"})
    deck.block("outbuf", "ac_outbuf", {"in": "mux", "out": "clk_out"})
    deck.block("early", "ac_early", {"line": "line", "refbd": refbd, "sel": "sel", "wclr": "wclr",
                                     "early": "early"})
    deck.code("band", band, 3)
    for name, points in (("ref", ref_points), ("sel", sel_points), ("clr", clear_points)):
        text = " ".join(f"{time:.12g} {{vdd*{level}}}" for time, level in points)
        deck.lines.append(f"v{name}src {name}src 0 pwl({text})")
    deck.lines += [kit("refdrv", "sky130_fd_sc_hd__buf_2", "refsrc", "ref_in"),
                   kit("seldrv", "sky130_fd_sc_hd__buf_2", "selsrc", "sel"),
                   kit("clrdrv", "sky130_fd_sc_hd__buf_2", "clrsrc", "wclr"),
                   f"vforce vctrl 0 dc {volts:.4f}", ".ic v(mux)=0",
                   # the divider's and PFD's inputs on LINE, MUX and REFB, and the controller's flop on EARLY
                   kit("muxload", "sky130_fd_sc_hd__inv_1", "mux", "mux_load"),
                   kit("lineload", "sky130_fd_sc_hd__inv_1", "line", "line_load"),
                   kit("refload", "sky130_fd_sc_hd__inv_1", "refb", "ref_load"),
                   kit("earlyload", "sky130_fd_sc_hd__inv_1", "early", "early_load"),
                   "cw_refb refb vss 18f", "cw_mux mux vss 9f", "cw_line line vss 6f", "cw_sel sel vss 6f",
                   "cw_wclr wclr vss 6f", "cw_early early vss 4.5f", "cw_clk_out clk_out vss 15f",
                   "cphy clk_out vss 200f"]
    if delayed:
        deck.lines.append("cw_refbd refbd vss 18f")
    return refbd


def pulse_points(pulses, edge=30e-12):
    """PWL points of a logic source, low, high over each (start, stop) of pulses."""
    points = [] if pulses and pulses[0][0] <= 0 else [(0.0, 0)]
    for start, stop in pulses:
        points += [(start, 0), (start + edge, 1), (stop, 1), (stop + edge, 0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise SimulationError("pulses of a PWL source overlap or are out of order")
    return points


def early_decisions(waves, vdd, refbd, trials, read_after):
    """LINE minus REFBD (s) and EARLY (1, 0, or None when between 20 and 80 % of the supply) at each
    trial, a trial being the first LINE rise after each of the given times, read read_after later."""
    line = rises(waves, "v(line)", vdd)
    ref = rises(waves, f"v({refbd})", vdd)
    results = []
    for start in trials:
        t_line = first_after(line, start, "LINE rise at a trial")
        t_ref = ref[numpy.argmin(numpy.abs(ref - t_line))] if ref.size else math.nan
        if not abs(t_ref - t_line) < 0.2e-9:
            raise SimulationError(f"no REFBD edge near the trial's LINE rise at {t_line * 1e9:.3f} ns")
        level = float(numpy.interp(t_line + read_after, waves["time"], waves["v(early)"]))
        decision = 1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None
        results.append((t_line - t_ref, decision))
    return results


def flip_point(results):
    """LINE minus REFBD (s) at which EARLY changes from early to late, the middle of the last early
    trial and the first late one in order of skew. Unresolved trials are left out."""
    decided = sorted((skew, decision) for skew, decision in results if decision is not None)
    if len(decided) < 2:
        raise SimulationError("fewer than two trials of the sign detector resolved")
    decisions = [decision for _, decision in decided]
    if decisions[0] != 1 or decisions[-1] != 0:
        raise SimulationError(f"EARLY does not flip within the trials: {decided}")
    flips = [index for index in range(len(decisions) - 1) if decisions[index] != decisions[index + 1]]
    if len(flips) != 1:
        raise SimulationError(f"EARLY changes more than once with the skew: {decided}")
    index = flips[0]
    return (decided[index][0] + decided[index + 1][0]) / 2


def measure_early_offset(folder, header, netlist, vdd, band, volts):
    """The sign detector's offset: LINE minus REFBD at the mux inputs where EARLY flips.

    A first run injects the ring once and gives the time from that REFBD edge to the ring's own LINE
    rise EARLY_PERIODS later. The second run then places each REFBD edge that far after the last one,
    less the trial's skew, so that each trial's LINE edge comes from a ring just restarted by REFBD."""
    folder = Path(folder)
    first_ref = 3e-9
    deck = Deck(folder, "early_cal", "model bench: sign detector, ring after one injection", header, netlist, vdd)
    refbd = early_circuit(deck, band, volts, pulse_points([(first_ref, first_ref + 2e-9)]),
                          pulse_points([(first_ref - 0.3e-9, first_ref + 0.9e-9)]), pulse_points([(0.0, 2e-9)]))
    deck.run([f"tran 1p {first_ref + 6e-9:.6g} 0 {EARLY_MAX_STEP}", f"wrdata early_cal.txt v({refbd}) v(line)"])
    waves = read_wrdata(folder / "early_cal.txt")
    t_ref = first_after(rises(waves, f"v({refbd})", vdd), first_ref, "REFBD rise")
    line = rises(waves, "v(line)", vdd)
    free = line[line < first_ref - 0.3e-9]
    if free.size < 2:
        raise SimulationError(f"{free.size} LINE rises before the calibration injection")
    # an edge of the free ring may still be on its way through the stages when REFBD restarts it
    line = line[line > t_ref + (free[-1] - free[-2]) / 2]
    if line.size < EARLY_PERIODS + 1:
        raise SimulationError(f"{line.size} LINE rises after the calibration injection")
    spacing = float(line[EARLY_PERIODS - 1] - t_ref)
    period = float(numpy.mean(numpy.diff(line[:EARLY_PERIODS + 1])))
    source_delay = t_ref - first_ref

    # each REFBD edge is placed at the ring's expected LINE rise less the skew
    refs, sels = [(first_ref, first_ref + 2e-9)], [(first_ref - 0.3e-9, first_ref + 0.9e-9)]
    clears, trials = [(0.0, 2e-9), (t_ref + 1.5e-9, t_ref + 1.8e-9)], []
    ref_edge = t_ref
    for skew in EARLY_SKEWS_PS:
        line_rise = ref_edge + spacing
        ref_edge = line_rise - skew * 1e-12
        source = ref_edge - source_delay
        refs.append((source, source + 2e-9))
        # SEL ends as late after each reference edge as after the calibration's, because the mux's
        # switch back to LINE shortens the next period when it comes close to LINE's fall
        sels.append((line_rise - period / 2 + 0.15e-9, source + 0.9e-9))
        clears.append((line_rise + 1.5e-9, line_rise + 1.8e-9))
        trials.append(line_rise - period / 4)
    deck = Deck(folder, "early", "model bench: sign detector trials", header, netlist, vdd)
    early_circuit(deck, band, volts, pulse_points(refs), pulse_points(sels), pulse_points(clears))
    deck.run([f"tran 1p {ref_edge + 2e-9:.6g} 0 {EARLY_MAX_STEP}", f"wrdata early.txt v({refbd}) v(line) v(early)"])
    results = early_decisions(read_wrdata(folder / "early.txt"), vdd, refbd, trials, 1.2e-9)
    return flip_point(results) * 1e12


CAP_FREQUENCY = 1e6


def measure_vctrl_capacitance(folder, header, netlist, vdd, band, volts):
    """Small-signal capacitance of the whole VCTRL node at volts: the loop capacitor, the ring's
    control branch in band, the pump with its switches off and the wire, from a 1 MHz AC current."""
    deck = Deck(folder, "vctrl_cap", "model bench: capacitance of the VCTRL node", header, netlist, vdd)
    delayed = has_port(netlist, "ac_refbuf", "OUTD")
    deck.block("ring", "ac_ring", {"mux": "mux", "line": "line", "vctrl": "vctrl", "band2": "band2",
                                   "band1": "band1", "band0": "band0", "refb": "refbd" if delayed else "refb",
                                   "sel": "sel"})
    deck.block("cpump", "ac_cpump", {name: name for name in (
        "up", "upb", "dn", "dnb", "icp2", "icp1", "icp0", "trim4", "trim3", "trim2", "trim1", "trim0",
        "preset", "iref", "vpreset", "vctrl")})
    deck.block("loopcap", "ac_loopcap", {"vctrl": "vctrl"})
    deck.block("bias", "ac_bias", {"en": "en", "iref": "iref", "vpreset": "vpreset"})
    deck.code("band", band, 3)
    deck.code("icp", 3, 3)
    deck.code("trim", 16, 5)
    deck.lines += ["vref refbd 0 dc 0" if delayed else "vref refb 0 dc 0", "vsel sel 0 dc 0",
                   "vup up 0 dc 0", "vupb upb 0 dc {vdd}", "vdn dn 0 dc 0", "vdnb dnb 0 dc {vdd}",
                   "vpre preset 0 dc 0", "ven en 0 dc {vdd}", "cw_vctrl vctrl vss 9f",
                   "cw_iref iref vss 6f", "cw_vpreset vpreset vss 6f",
                   f"vhold hold 0 dc {volts:.4f}", "rhold hold vctrl 1g", "iprobe 0 vctrl dc 0 ac 1"]
    control = [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
               f"let c_pf = imag(1 / v(vctrl)) / (2 * pi * {CAP_FREQUENCY:g}) * 1e12",
               "let c_pf_real = real(c_pf)", "echo c_vctrl_pf = $&c_pf_real"]
    values = echoed(deck.run(control), r"c_vctrl_pf")
    if not 0.3 <= values.get("c_vctrl_pf", -1) <= 10:
        raise SimulationError(f"VCTRL capacitance {values.get('c_vctrl_pf')} pF")
    return values["c_vctrl_pf"]


# parameters

def measure_parameters(folder, header, netlist, vdd):
    """Every block measured at this corner; the model's parameters, also written to folder/params.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table, line_mux, line_fb = measure_ring(folder, header, netlist, vdd)
    injection = measure_injection(folder, header, netlist, vdd, table)

    # The ring deck loads LINE and MUX lighter than the divider and detector do. Their extra delay,
    # measured once in the loaded ring, is added to every period of the table.
    load = injection.pop("ring_load_ps") * 1e-12
    print(f"ring_load_ps = {load * 1e12:.2f}")
    if not -20e-12 < load < 150e-12:
        raise SimulationError(f"the whole load changes the ring's period by {load * 1e12:.1f} ps")
    params = {}
    for k, volts in enumerate(TUNE_VOLTS):
        params[f"tune_v{k}"] = volts
    for band in range(8):
        for k in range(len(TUNE_VOLTS)):
            params[f"tune_b{band}_v{k}_mhz"] = 1 / (1 / table[band, k] + load) / 1e6
        params[f"line_mux_b{band}_ps"] = line_mux[band] * 1e12
        params[f"fb_delay_b{band}_ps"] = line_fb[band] * 1e12
    params.update(injection)
    currents = measure_pump_currents(folder, header, netlist, vdd)
    params.update({name: value for name, value in currents.items() if "_up_" not in name})
    params.update(measure_offsets(folder, header, netlist, vdd))
    params.update(measure_wide_window(folder, header, netlist, vdd))
    bias = measure_bias(folder, header, netlist, vdd)
    params.update({name: value for name, value in bias.items() if name != "preset_error_mv"})
    # The lag, the node's capacitance, the charge per comparison and the detector's offset are taken
    # at the band and VCTRL of lock at N = 8 (band 7 near its top when no band is searched there).
    band = searched_band(params, 8)
    volts = slope_point(params, band, 8 * F_REF)[0] if band is not None and tuning(params, band)[1][-1] >= 8 * F_REF \
        else TUNE_VOLTS[-2]
    band = 7 if band is None else band
    params["ring_lag_ns"] = measure_ring_lag(folder, header, netlist, vdd, band, volts) * 1e9
    print(f"ring_lag_ns = {params['ring_lag_ns']:.3f}")
    params["c_vctrl_pf"] = measure_vctrl_capacitance(folder, header, netlist, vdd, band, volts)
    zero, up, dn = measure_pump_gain(folder, header, netlist, vdd, volts, params["sel_clear_ps"],
                                     params["offset_trim16_ps"])
    params["pump_zero_ps"] = zero
    params["pump_up_gain"] = up / (params["icp3_ua"] * 1e-6)
    params["pump_dn_gain"] = dn / (params["icp3_ua"] * 1e-6)
    params["early_offset_ps"] = measure_early_offset(folder, header, netlist, vdd, band, volts)
    write_params(folder / "params.txt", params, f"measured at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    return params


def write_params(path, params, source):
    lines = [f"# model parameters, {source}"]
    lines += [f"{name} {value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} is not 'name value': {line}")
        if fields[0] in params:
            raise ValueError(f"{path}: {fields[0]} appears twice")
        params[fields[0]] = float(fields[1])
    return params


def tuning(params, band):
    volts = numpy.array([params[f"tune_v{k}"] for k in range(len(TUNE_VOLTS))])
    hertz = numpy.array([params[f"tune_b{band}_v{k}_mhz"] for k in range(len(TUNE_VOLTS))]) * 1e6
    return volts, hertz


def frequency_at(params, band, volts):
    grid, hertz = tuning(params, band)
    return float(numpy.interp(volts, grid, hertz))


def searched_band(params, n):
    """The band the controller's search keeps: the lowest counting 66 or more in 64 cycles at V_preset."""
    for band in range(8):
        count = frequency_at(params, band, params["vpreset_v"]) * SEARCH_CYCLES * T_REF / n
        if count >= SEARCH_COUNT:
            return band
    return None


def slope_point(params, band, target):
    """Lock VCTRL for target in band, and S = (1/f) df/dV there."""
    volts, hertz = tuning(params, band)
    if not hertz[0] <= target <= hertz[-1]:
        raise ValueError(f"band {band} spans {hertz[0] / 1e6:.0f} to {hertz[-1] / 1e6:.0f} MHz, not {target / 1e6:.0f}")
    v_lock = float(numpy.interp(target, hertz, volts))
    segment = min(max(int(numpy.searchsorted(volts, v_lock)) - 1, 0), len(volts) - 2)
    slope = (hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment])
    return v_lock, slope / target


def lock_point(params, n):
    """Band that the search would choose at N = n, the lock VCTRL and S there."""
    band = searched_band(params, n)
    if band is None:
        raise ValueError(f"no band counts {SEARCH_COUNT} at N = {n}")
    v_lock, sensitivity = slope_point(params, band, n * F_REF)
    return {"band": band, "vctrl_v": v_lock, "sensitivity_per_v": sensitivity, "frequency_hz": n * F_REF}


def loop_gain(params, sensitivity, icp):
    return T_REF * sensitivity * params[f"icp{icp}_ua"] * 1e-6 / (params["c_loop_pf"] * 1e-12)


def icp_for_gain(params, band, n, target):
    """Pump code whose loop gain at the lock point of band at N = n is closest to target, and that gain."""
    _, sensitivity = slope_point(params, band, n * F_REF)
    code = min(range(8), key=lambda code: abs(loop_gain(params, sensitivity, code) - target))
    return code, loop_gain(params, sensitivity, code)


def icp_for_band(params, band):
    """Pump code closest to the centre loop gain at the lock point the band would have.
    A band no N selects is taken at the middle of the targets for which the search keeps it."""
    preset = params["vpreset_v"]
    upper = frequency_at(params, band, preset) * SEARCH_CYCLES / SEARCH_COUNT
    if band > 0:
        lower = frequency_at(params, band - 1, preset) * SEARCH_CYCLES / SEARCH_COUNT
    else:
        lower = upper / (frequency_at(params, 1, preset) / frequency_at(params, 0, preset))
    target = math.sqrt(lower * upper)
    for n in range(4, 9):
        if searched_band(params, n) == band:
            target = n * F_REF
            break
    _, sensitivity = slope_point(params, band, target)
    return min(range(8), key=lambda code: abs(loop_gain(params, sensitivity, code) - LOOP_GAIN))


# model runs

def compile_model(folder, top):
    """The model with the controller, built once in folder."""
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    binary = Path(folder) / f"{top}.vvp"
    done = timed_run("icarus", ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-I", str(ROOT / "rtl"),
                                "-s", top, "-o", str(binary), *sources])
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}: {done.stdout[-2000:]}")
    return binary


def run_model(binary, params_file, arguments, log):
    done = timed_run("icarus", ["vvp", "-n", str(binary), f"+params={params_file}", *arguments])
    Path(log).write_text(done.stdout)
    lines = done.stdout.splitlines()
    if done.returncode != 0 or any(line.startswith(("FATAL", "SORRY")) for line in lines) or "end" not in lines:
        raise SimulationError(f"model run failed (exit {done.returncode}); see {log}")
    return parse_model_output(lines)


def parse_model_output(lines):
    """Edges, assertions and figures printed by the model testbenches."""
    result = {"fb": [], "fbref": [], "errors": [], "values": {}}
    for line in lines:
        fields = line.split()
        if not fields or fields == ["end"] or line.startswith(" ") or "$finish" in line:
            continue
        if fields[0] == "ERROR:":
            result["errors"].append(line)
        elif fields[0] in ("fb", "fbref") and len(fields) == 2:
            result[fields[0]].append(float(fields[1]) * 1e-12)
        elif len(fields) == 2:
            try:
                result["values"][fields[0]] = float(fields[1])
            except ValueError:
                raise SimulationError(f"unreadable model line: {line}") from None
        else:
            raise SimulationError(f"unreadable model line: {line}")
    return result


def cycle_errors(fb, fbref, first, count):
    """FB minus FBREF at FBREF edges first to first + count - 1, from the FB edge within half a
    period; a cycle whose injection was skipped gives NaN."""
    fb = numpy.asarray(fb)
    errors = []
    for edge in fbref[first:first + count]:
        near = fb[numpy.abs(fb - edge) < T_REF / 2]
        if near.size > 1:
            raise SimulationError(f"{near.size} FB edges near the FBREF edge at {edge * 1e9:.2f} ns")
        errors.append(float(near[0] - edge) if near.size else math.nan)
    if len(errors) != count:
        raise SimulationError(f"{len(errors)} of {count} reference cycles in the run")
    return errors


def model_phase_step(folder, params_file, n, band, icp, trim, step_ps, cycles_before, cycles_after):
    """Per-reference-cycle FB minus FBREF (s) of the model in lock, with a reference phase step of
    step_ps after cycles_before cycles; the stepped edge is entry cycles_before. The model starts
    30 mV on the fast side of its lock VCTRL, as the transistor loop does, and settles for
    SETTLE_CYCLES before entry 0. A skipped injection gives NaN, and a failed assertion stops it.
    Returns the errors and the model's mean VCTRL over the cycles before the step."""
    errors, assertions, values = phase_step_run(folder, params_file, n, band, icp, trim, step_ps, cycles_before,
                                                cycles_after)
    if assertions:
        raise SimulationError(f"model assertions in the step run: {assertions[:2]}")
    if "vctrl_lock" not in values:
        raise SimulationError("the model's step run printed no lock VCTRL")
    return errors, values["vctrl_lock"]


def phase_step_run(folder, params_file, n, band, icp, trim, step_ps, cycles_before, cycles_after):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = read_params(params_file)
    v_lock, _ = slope_point(params, band, n * F_REF)
    binary = compile_model(folder, "ac_model_step")
    arguments = [f"+n={n}", f"+band={band}", f"+icp={icp}", f"+trim={trim}",
                 f"+start_v={v_lock + START_OFFSET_V:.5f}", f"+step_ps={step_ps}", f"+settle={SETTLE_CYCLES}",
                 f"+cycles_before={cycles_before}", f"+cycles_after={cycles_after}"]
    run = run_model(binary, Path(params_file).resolve(), arguments, folder / "step.log")
    first = int(run["values"]["step_edge"]) - cycles_before
    errors = cycle_errors(run["fb"], run["fbref"], first, cycles_before + cycles_after)
    return errors, run["errors"], run["values"]


def from_peak(errors, before):
    """The step response from one cycle before its largest correction on, for the decay fit.

    errors holds `before` locked cycles, the stepped edge, then the cycles after it. The ring follows
    VCTRL through a lag, so the correction first grows for a cycle or two; the loop's decay, which
    sets its bandwidth, is read from the peak on. The returned first entry is left out of the fit as
    the stepped edge is.
    """
    errors = numpy.asarray(errors, dtype=float)
    if errors.size < before + 4 or not numpy.all(numpy.isfinite(errors)):
        raise SimulationError("the model's step response is too short or has a skipped injection")
    # The peak is looked for over the lag's first cycles only. A loop with almost no gain has no peak,
    # and a drift at the end of its run would otherwise leave nothing to fit.
    response = errors[before + 1:] - numpy.mean(errors[:before])
    peak = int(numpy.argmax(numpy.abs(response[:PEAK_CYCLES])))
    return errors[before + peak:]


def bandwidth_mhz(gain):
    """Closed-loop bandwidth of a loop that keeps (1 - a) of its error each reference cycle."""
    if gain >= 1:
        raise ValueError(f"loop gain {gain} is 1 or more")
    # an error that does not shrink after the step: the loop has no bandwidth, and the row fails
    return 0.0 if gain <= 0 else -math.log(1 - gain) * F_REF / (2 * math.pi) / 1e6


def worst_lock_us(times):
    """Slowest lock over the phases; a run that never locked counts as the whole run."""
    return max(MODEL_STOP_US if time is None else time for time in times)


def lock_runs(folder, binary, params_file, n):
    """The model from reset at every reference phase; the slowest lock and the phase-0 run."""
    runs = []
    for index, phase in enumerate(PHASES_PS):
        run = run_model(binary, params_file, [f"+n={n}", f"+phase_ps={phase}", f"+stop_us={MODEL_STOP_US}"],
                        folder / f"lock_n{n}_p{index}.log")
        runs.append(run)
    return runs


def start_voltage(params, band, target):
    """VCTRL that puts the band at target, kept 10 mV inside the VCTRL window so that the start
    itself never trips the window assertion."""
    volts, hertz = tuning(params, band)
    return float(min(max(numpy.interp(target, hertz, volts), volts[0] + 0.01), volts[-1] - 0.01))


def slow_only_codes(typical, slow, n=8):
    """Code of the band that the search keeps at N = n at the slow corner, when no N keeps it at
    typical, taken at the slow corner's own lock point for SLOW_BAND_GAIN. The lower bands that the
    slow corner keeps at smaller N are shared with the fast corner, where S is three times higher."""
    typical_bands = {searched_band(typical, other) for other in range(4, 9)}
    band = searched_band(slow, n)
    if band is None or band in typical_bands:
        return {}
    return {band: icp_for_gain(slow, band, n, SLOW_BAND_GAIN)[0]}


def write_icp_table(params_file, run_name, path, slow_file=None, slow_run=None):
    params = read_params(params_file)
    slow = slow_only_codes(params, read_params(slow_file)) if slow_file else {}
    lines = [f"// Generated by scripts/model_bench.py --icp-table from {run_name}: the pump code of each band for "
             f"a = {LOOP_GAIN} at its lock point."]
    if slow:
        band = next(iter(slow))
        lines.append(f"// Band {band} is kept only at the slow corner, at N = 8, and takes the code for a = {SLOW_BAND_GAIN} "
                     f"there, from {slow_run}.")
    for band in range(8):
        code = slow.get(band, icp_for_band(params, band))
        lines.append(f"localparam logic [2:0] ICP_RESET_BAND{band} = 3'd{code};")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    params = measure_parameters(folder, header, netlist, vdd)
    for name in ("vpreset_v", "c_loop_pf", "c_vctrl_pf", "pfd_reset_ps", "sel_timeout_ns", "offset_trim16_ps",
                 "pump_zero_ps", "pump_up_gain", "pump_dn_gain", "early_offset_ps"):
        print(f"{name} = {params[name]:.4g}")
    run_cases(folder, (folder / "params.txt").resolve(), params)

    (folder / "cpu.txt").write_text("".join(f"{name} {seconds:.1f}\n" for name, seconds in CPU_SECONDS.items()))
    print(f"cpu_minutes = {children_seconds() / 60:.2f}")


def run_cases(folder, params_file, params):
    """The model from reset at every N, its bandwidth, and the disturbances; prints the figures."""
    binary = compile_model(folder, "ac_model_bench")
    assertions = []
    locked = {}
    for n in range(4, 9):
        runs = lock_runs(folder, binary, params_file, n)
        times = []
        for run in runs:
            assertions += run["errors"]
            value = run["values"].get("locked_ps")
            times.append(value * 1e-6 if value is not None else None)
        # a run that never locked prints its own length, which fails the row
        print(f"lock_time_us = {worst_lock_us(times):.3f}")
        first = runs[0]["values"]
        if "band" in first:
            locked[n] = (int(first["band"]), int(first["icp"]))
            print(f"band_n{n} = {locked[n][0]}")
            print(f"icp_n{n} = {locked[n][1]}")

    # bandwidth from a small step in lock, at the band and pump code that the controller chose
    for n in range(4, 9):
        if n not in locked:
            print(f"model bench: N = {n} never locked, so its bandwidth is not measured", file=sys.stderr)
            print("bandwidth_mhz = 0")
            continue
        band, icp = locked[n]
        errors, failed, _ = phase_step_run(folder / f"step_n{n}", params_file, n, band, icp, 16, BANDWIDTH_STEP_PS,
                                           4, FIT_CYCLES)
        assertions += failed
        gain = fit_loop_gain(from_peak(errors, 4))
        print(f"loop_gain_n{n} = {gain:.4f}")
        print(f"bandwidth_mhz = {bandwidth_mhz(gain):.3f}")

    # disturbances at N = 8, or at the highest N that locked when 8 did not
    if not locked:
        raise SimulationError("the model locked at no N, so the disturbance cases cannot start")
    n = max(locked)
    print(f"disturbance_n = {n}")
    band = locked[n][0]
    fast = start_voltage(params, band, n * F_REF * 1.19)
    slow = start_voltage(params, band, n * F_REF / 1.19)
    cases = [("fast", ["+case=lock", f"+start_v={fast:.4f}"]), ("slow", ["+case=lock", f"+start_v={slow:.4f}"])]

    # slow starts with the band's pump code set for a low and a high loop gain
    for percent in SLOW_START_PCT:
        start = start_voltage(params, band, n * F_REF * (1 - percent / 100))
        for gain in SLOW_START_GAINS:
            code, reached = icp_for_gain(params, band, n, gain)
            name = f"slow{percent}_a{round(gain * 100):02d}"
            print(f"{name}_loop_gain = {reached:.3f}")
            cases.append((name, ["+case=lock", f"+start_v={start:.4f}", f"+icp_band={band}", f"+icp_code={code}"]))

    cases += [("drop", ["+case=drop"]), ("stop", ["+case=stop"]),
              ("nchange", ["+case=nchange", f"+other_n={5 if n != 5 else 6}"])]
    failures = 0
    for name, extra in cases:
        run = run_model(binary, params_file, [f"+n={n}", f"+stop_us={DISTURBANCE_STOP_US}", *extra],
                        folder / f"case_{name}.log")
        assertions += run["errors"]
        values = run["values"]
        ok = values.get("locked_at_end") == 1 and values.get("locks", 0) >= 1
        failures += not ok
        if "start_v" in values:
            start = frequency_at(params, band, values["start_v"]) / (n * F_REF) - 1
            print(f"start_{name}_pct = {start * 100:.1f}")
        if name in ("drop", "stop", "nchange"):
            print(f"{name}_vctrl_min_v = {values.get('vctrl_min', math.nan):.4f}")
            print(f"{name}_vctrl_max_v = {values.get('vctrl_max', math.nan):.4f}")
        else:
            print(f"{name}_vctrl_min_v = {values.get('vctrl_run_min', math.nan):.4f}")
            print(f"{name}_vctrl_max_v = {values.get('vctrl_run_max', math.nan):.4f}")
        print(f"{name}_locked_at_end = {int(ok)}")
        if name == "drop":
            if "lost_seen" not in values:
                raise SimulationError("the drop case printed no lost_seen")
            print(f"drop_lock_lost = {int(values['lost_seen'])}")
    print(f"relock_failures = {failures}")
    print(f"assertion_failures = {len(assertions)}")
    for line in assertions[:10]:
        print(f"model bench: {line}", file=sys.stderr)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp-table", nargs=2, metavar=("PARAMS", "RUN"),
                        help="write rtl/ac_icp_reset.svh from a typical run's params.txt, naming that run")
    parser.add_argument("--slow", nargs=2, metavar=("PARAMS", "RUN"),
                        help="with --icp-table, the slow corner's params.txt for the bands only it keeps")
    arguments = parser.parse_args()
    try:
        if arguments.icp_table:
            slow_file, slow_run = arguments.slow if arguments.slow else (None, None)
            write_icp_table(arguments.icp_table[0], arguments.icp_table[1], ROOT / "rtl" / "ac_icp_reset.svh",
                            slow_file, slow_run)
        else:
            main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
