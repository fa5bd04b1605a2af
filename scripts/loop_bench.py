#!/usr/bin/env python3
"""Closed loop of annularclock on transistors at one corner, run by signoff as bench loop."""

import os
import resource
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import crossings, injected_error_ps, lock_error_ps, worst_abs  # noqa: E402
from power import mean_power_mw  # noqa: E402
from spectrum import spur_dbc  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 10e-9
N = 8
F_TARGET = N / T_REF
C_LOOP = 1.6e-12
LOOP_GAIN = 0.17
TRIM_CENTRE = 16
START_OFFSET_V = 0.030
REF_DELAY = 2e-9
CYCLES = 80
TRIM_CYCLE = 48
CHAR_STOP = "25n"
INJ_EN_LAG = 0.3e-9

TOP_PORTS = ("ref_in clk_out en inj_en preset wclr band2 band1 band0 nsel2 nsel1 nsel0 "
             "icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 refb div reflost wide vctrl vdd vss")


class SimulationError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_sources(vdd, band, nsel, icp, trim):
    names = [f"band{b}" for b in (2, 1, 0)] + [f"nsel{b}" for b in (2, 1, 0)]
    names += [f"icp{b}" for b in (2, 1, 0)] + [f"trim{b}" for b in (4, 3, 2, 1, 0)]
    levels = bits(band, 3) + bits(nsel, 3) + bits(icp, 3) + bits(trim, 5)
    return [f"v{name} {name} 0 dc {level * vdd}" for name, level in zip(names, levels)]


def trim_write(trim_before, trim_after, when):
    """TRIM bits as register outputs, rewritten once, each through a kit buffer."""
    lines = []
    for bit, before, after in zip((4, 3, 2, 1, 0), bits(trim_before, 5), bits(trim_after, 5)):
        lines.append(f"vtrimsrc{bit} trimsrc{bit} 0 pwl(0 {{vdd*{before}}} {when:.6g} {{vdd*{before}}} "
                     f"{when + 100e-12:.6g} {{vdd*{after}}})")
        lines.append(f"xtrimdrv{bit} trimsrc{bit} vss vss vddref vddref trim{bit} sky130_fd_sc_hd__buf_2")
    return lines


def pump_trim(folder, header, netlist):
    """The pump bench's own trim search, rerun here on this corner's netlist."""
    body = (ROOT / "bench" / "pump.sp").read_text().splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = ["* annularclock pump trim search", f'.include "{header}"', f'.include "{netlist}"', *body, ".end"]
    deck = folder / "pump.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "pump.log")
    found = re.findall(r"(?m)^trim_code\s*=\s*(\d+)", (folder / "pump.log").read_text())
    if len(found) != 1:
        raise SimulationError("the pump trim search printed no single trim_code")
    return int(found[0])


def deck_head(title, header, netlist):
    return [f"* {title}",
            f'.include "{header}"',
            f'.include "{netlist}"',
            f'.include "{ROOT / "spice" / "annularclock.spice"}"',
            "vdd vdd 0 dc {vdd}",
            "vss vss 0 dc 0",
            f"xtop {TOP_PORTS} annularclock",
            "cphy clk_out 0 200f"]


def run_ngspice(deck_path, log_path):
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck_path.name} (exit {done.returncode}): {bad[:2]}; see {log_path}")


def frequency(path, vdd):
    waves = read_wrdata(path)
    mux = crossings(waves["time"], waves["v(xtop.mux)"], vdd / 2, "rise")
    if len(mux) < 8:
        raise SimulationError(f"{path.name}: the ring gave {len(mux)} edges, too few to read its frequency")
    last = mux[len(mux) // 2:]
    return (len(last) - 1) / (last[-1] - last[0])


def characterise(folder, header, netlist, vdd):
    """Free-running ring in the whole top level, VCTRL forced, injection off."""
    vpreset_guess = 1.05
    controls = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    runs = []
    for band in range(8):
        runs.append(("preset", band, vpreset_guess))
    sweep = [round(0.55 + 0.1 * k, 3) for k in range(8)]
    lines = deck_head("annularclock ring characterisation", header, netlist)
    lines += code_sources(vdd, 0, N - 4, 3, TRIM_CENTRE)
    lines += ["ven en 0 dc {vdd}", "vinj inj_en 0 dc 0", "vpreset preset 0 dc 0", "vwclr wclr 0 dc 0",
              "vrefin ref_in 0 dc 0", f"vforce vctrl 0 dc {vpreset_guess}", ".ic v(xtop.mux)=0"]
    lines.append(".control")
    lines += controls
    for index, (_, band, volts) in enumerate(runs):
        for bit, level in zip((2, 1, 0), bits(band, 3)):
            lines.append(f"alter vband{bit} dc={level * vdd}")
        lines.append(f"alter vforce dc={volts}")
        lines += [f"tran 20p {CHAR_STOP}", f"wrdata char{index}.txt v(xtop.mux)"]
    lines += [".endc", ".end"]
    deck = folder / "characterise.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "characterise.log")
    preset = [frequency(folder / f"char{index}.txt", vdd) for index in range(8)]

    fast = [band for band in range(8) if preset[band] >= F_TARGET]
    if not fast:
        raise SimulationError(f"no band reaches {F_TARGET / 1e6:.0f} MHz at VCTRL = {vpreset_guess} V: {preset}")
    band = fast[0]

    lines = deck_head("annularclock ring tuning", header, netlist)
    lines += code_sources(vdd, band, N - 4, 3, TRIM_CENTRE)
    lines += ["ven en 0 dc {vdd}", "vinj inj_en 0 dc 0", "vpreset preset 0 dc 0", "vwclr wclr 0 dc 0",
              "vrefin ref_in 0 dc 0", f"vforce vctrl 0 dc {sweep[0]}", ".ic v(xtop.mux)=0", ".control"]
    lines += controls
    for index, volts in enumerate(sweep):
        lines += [f"alter vforce dc={volts}", f"tran 20p {CHAR_STOP}", f"wrdata tune{index}.txt v(xtop.mux)"]
    lines += [".endc", ".end"]
    deck = folder / "tune.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / "tune.log")
    tuning = numpy.array([frequency(folder / f"tune{index}.txt", vdd) for index in range(len(sweep))])
    volts = numpy.array(sweep)
    if numpy.any(numpy.diff(tuning) <= 0):
        raise SimulationError(f"band {band} does not tune monotonically: {tuning}")
    if not tuning[0] < F_TARGET < tuning[-1]:
        raise SimulationError(f"band {band} spans {tuning[0] / 1e6:.0f} to {tuning[-1] / 1e6:.0f} MHz, not {F_TARGET / 1e6:.0f}")
    v_lock = float(numpy.interp(F_TARGET, tuning, volts))
    slope = float(numpy.interp(v_lock, volts[1:] / 2 + volts[:-1] / 2, numpy.diff(tuning) / numpy.diff(volts)))
    return band, v_lock, slope / F_TARGET, preset, volts, tuning


def pump_code(sensitivity):
    """ICP for the centre loop gain, a = T_ref S I_cp / C."""
    current = LOOP_GAIN * C_LOOP / (T_REF * sensitivity)
    return int(min(7, max(0, round(current / 10e-6) - 1)))


def closed_loop(folder, name, header, netlist, vdd, band, v_start, icp, trims, ref_delay, cycles):
    stop = ref_delay + cycles * T_REF + 3e-9
    lines = deck_head("annularclock closed loop", header, netlist)
    lines += [line for line in code_sources(vdd, band, N - 4, icp, 0) if not line.startswith("vtrim")]
    lines += trim_write(*trims, ref_delay + TRIM_CYCLE * T_REF + INJ_EN_LAG)
    # INJ_EN as the controller gives it, just after a REFB edge
    enable = ref_delay + T_REF + INJ_EN_LAG
    lines += ["ven en 0 dc {vdd}", "vpreset preset 0 dc 0", "vwclr wclr 0 dc 0",
              "vddref vddref 0 dc {vdd}",
              f"vinjsrc injsrc 0 pwl(0 0 {enable:.6g} 0 {enable + 100e-12:.6g} {{vdd}})",
              "xinjdrv injsrc vss vss vddref vddref inj_en sky130_fd_sc_hd__buf_2",
              f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p {T_REF / 2 - 100e-12:.4g} {T_REF:.4g})",
              "xrefdrv refsrc vss vss vddref vddref ref_in sky130_fd_sc_hd__buf_2",
              f".ic v(vctrl)={v_start:.4f} v(xtop.mux)=0",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran 5p {stop:.4g} 0 20p",
              f"wrdata {name}.txt v(xtop.fb) v(xtop.fbref) v(xtop.mux) v(vctrl) v(clk_out) v(xtop.sel) v(refb) v(xtop.line) v(xtop.pfdrst) v(xtop.up) v(xtop.dn) i(vdd)",
              ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / f"{name}.log")
    return read_wrdata(folder / f"{name}.txt")


def armed_errors(waves, vdd):
    """FBREF edges that had an armed injection, and FB minus FBREF at each."""
    time = waves["time"]
    fb = crossings(time, waves["v(xtop.fb)"], vdd / 2, "rise")
    fbref = crossings(time, waves["v(xtop.fbref)"], vdd / 2, "rise")
    armed = numpy.array([ref for ref in fbref if len(fb) and numpy.min(numpy.abs(fb - ref)) < T_REF / 2])
    errors = numpy.array([fb[numpy.argmin(numpy.abs(fb - ref))] - ref for ref in armed])
    return fb, fbref, armed, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, v_lock, sensitivity, preset, volts, tuning = characterise(folder, header, netlist, vdd)
    icp = pump_code(sensitivity)
    print(f"band = {band}")
    print(f"v_lock_v = {v_lock:.4f}")
    print(f"sensitivity_per_v = {sensitivity:.4f}")
    print(f"icp = {icp}")
    numpy.savetxt(folder / "tuning.csv", numpy.column_stack([volts, tuning]), delimiter=",",
                  header="vctrl_v,frequency_hz", comments="")

    trim = pump_trim(folder, header, netlist)
    print(f"trim_code = {trim}")

    v_start = v_lock + START_OFFSET_V
    waves = closed_loop(folder, "loop", header, netlist, vdd, band, v_start, icp, (TRIM_CENTRE, trim), REF_DELAY, CYCLES)
    time = waves["time"]
    fb, fbref, armed, errors = armed_errors(waves, vdd)
    mux = crossings(time, waves["v(xtop.mux)"], vdd / 2, "rise")
    t_end = time[-1]
    numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([armed, errors]), delimiter=",",
                  header="fbref_s,error_s", comments="")
    numpy.savetxt(folder / "vctrl.csv", numpy.column_stack([time[::20], waves["v(vctrl)"][::20]]), delimiter=",",
                  header="time_s,vctrl_v", comments="")

    print(f"armed_injections = {len(armed)}")
    if len(errors):
        print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_error_ps = {lock_error_ps(fb, fbref, t_end, T_REF, 16):.2f}")

    switch = REF_DELAY + TRIM_CYCLE * T_REF
    before = armed[(armed > switch - 16 * T_REF) & (armed < switch)]
    if len(before) < 16:
        raise SimulationError(f"{len(before)} armed injections in the 16 cycles before the trim write")
    untrimmed = injected_error_ps(mux, before, N)
    print(f"inj_error_untrimmed_ps = {worst_abs(untrimmed):.2f}")
    print(f"inj_error_untrimmed_mean_ps = {float(numpy.mean(untrimmed)):.2f}")

    window = armed[armed > t_end - 16 * T_REF]
    trimmed = injected_error_ps(mux, window, N)
    print(f"inj_error_ps = {worst_abs(trimmed):.2f}")
    print(f"inj_error_mean_ps = {float(numpy.mean(trimmed)):.2f}")

    start = t_end - 16 * T_REF
    print(f"power_mw = {mean_power_mw(time, waves['i(vdd)'], vdd, start, t_end):.3f}")
    print(f"spur_dbc = {spur_dbc(time, waves['v(clk_out)'], F_TARGET, 1 / T_REF, start, t_end):.2f}")
    print(f"vctrl_final_v = {float(numpy.mean(waves['v(vctrl)'][time > start])):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
