#!/usr/bin/env python3
"""Logic bench of the controller, run by signoff as bench logic."""

import os
import random
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "ac_controller.sv", ROOT / "rtl" / "ac_div_count.sv"]
MODEL_TOP = ROOT / "model" / "ac_model_top.sv"
CASES = ROOT / "tests" / "cases"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

SEARCH_CYCLES = 64
COUNT_MIN = 66
COUNT_MAX = 80
F_REF_MHZ = 100.0
TRIM_PRESET = 16
DETECTOR_OFFSET_PS = 6.0
BEYOND_OFFSET_PS = 80.0
PHASE_SEED = 11
TYPICAL = "typical_tt_27c_1v80"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """`name = value` lines of a simulator log; a repeated name or a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value}") from None
    return figures


def read_params(path):
    """A model parameter file: `name value` lines, blank lines and # comments."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise BenchError(f"{path} line {number} is not 'name value': {line}")
        name, value = words
        if name in params:
            raise BenchError(f"{path} line {number} repeats {name}")
        try:
            params[name] = float(value)
        except ValueError:
            raise BenchError(f"{path} line {number} has no number: {line}") from None
    return params


def write_params(params, path):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))


def frequency_mhz(params, band, volts):
    """The model's tuning curve: linear in its table, extrapolated from the end segments."""
    points = 0
    while f"tune_v{points}" in params:
        points += 1
    if points < 2:
        raise BenchError("the parameter set has fewer than two tuning points")
    volts_table = [params[f"tune_v{k}"] for k in range(points)]
    mhz_table = [params[f"tune_b{band}_v{k}_mhz"] for k in range(points)]
    k = 0
    while k < points - 2 and volts > volts_table[k + 1]:
        k += 1
    return mhz_table[k] + (mhz_table[k + 1] - mhz_table[k]) * (volts - volts_table[k]) / (
        volts_table[k + 1] - volts_table[k])


def search_counts(params, n):
    """DIV edges in 64 reference cycles for each band at V_preset."""
    volts = params["vpreset_v"]
    return [SEARCH_CYCLES * frequency_mhz(params, band, volts) / (n * F_REF_MHZ) for band in range(8)]


def band_agrees(band, counts):
    """The chosen band must count 66 or more and the one below it less, give or take one edge."""
    if counts[band] < COUNT_MIN - 1:
        return False
    return band == 0 or counts[band - 1] < COUNT_MIN + 1


def search_outcome(counts):
    """Band and pass of the search as the controller makes it, from exact counts."""
    low, high = 0, 7
    for _ in range(3):
        middle = (low + high) // 2
        if counts[middle] >= COUNT_MIN:
            high = middle
        else:
            low = middle + 1
    return low, COUNT_MIN <= counts[low] <= COUNT_MAX


def trim_step_ps(params):
    """Largest offset step of one trim code in the pump's table."""
    codes = sorted(int(m.group(1)) for name in params
                   if (m := re.fullmatch(r"offset_trim(\d+)_ps", name)))
    if len(codes) < 2:
        raise BenchError("the parameter set has fewer than two trim codes")
    steps = [abs(params[f"offset_trim{b}_ps"] - params[f"offset_trim{a}_ps"]) / (b - a)
             for a, b in zip(codes, codes[1:])]
    return max(steps)


def count_latches(stat):
    """Latch cells in a Yosys cell table; the delay cells (dlygate, dlymetal) are not latches."""
    pattern = r"^\s*(\d+)\s+\S+\s+sky130_fd_sc_hd__(?:dl[xr]\w*|\w*latch\w*)_\d+\s*$"
    return sum(int(count) for count in re.findall(pattern, stat, re.M))


def run(command, log, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    return result


def lint(work):
    result = run(["verilator", "--lint-only", "-Wall", f"-I{ROOT / 'rtl'}", "--top-module", "ac_controller",
                  *map(str, RTL)], work / "lint.log", work)
    if result.returncode != 0:
        raise BenchError("Verilator lint failed:\n" + result.stdout + result.stderr)


def synthesise(work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"no liberty at {liberty}")
    script = work / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -I {ROOT / 'rtl'} --top ac_controller " + " ".join(map(str, RTL)),
        "synth -top ac_controller -flatten",
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *lpflow*",
        "opt_clean",
        "check -assert",
        f"tee -o {work / 'stat.txt'} stat -liberty {liberty}",
        f"write_verilog -noattr {work / 'ac_controller_synth.v'}",
    ]) + "\n")
    env = dict(os.environ, TMPDIR="/tmp")
    result = run(["yosys", "-q", "-l", str(work / "synth.log"), str(script)], work / "synth.out", work, env)
    if result.returncode != 0:
        raise BenchError("Yosys synthesis failed, see " + str(work / "synth.log"))
    stat = (work / "stat.txt").read_text()
    area = re.search(r"Chip area for (?:top )?module '\\?ac_controller':\s*(\S+)", stat)
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", stat, re.M)
    if not area or not cells:
        raise BenchError("no cell count or area in the Yosys statistics")
    latches = count_latches(stat)
    return int(cells.group(1)), float(area.group(1)), latches


def build(work, top, sources, name=None, defines=()):
    name = name or top
    vvp = work / f"{name}.vvp"
    result = run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", f"-I{ROOT / 'model'}", *defines, "-s", top,
                  "-o", str(vvp), *map(str, sources)], work / f"{name}_build.log", work)
    if result.returncode != 0:
        raise BenchError(f"{name} does not compile:\n" + result.stdout + result.stderr)
    return vvp


def gate_sources(work):
    """The synthesised netlist with the kit's functional cell models, 50 ps a cell."""
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return ([work / "ac_controller_synth.v", cells / "primitives.v", cells / "sky130_fd_sc_hd.v"],
            ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.05"])


def simulate(vvp, work, name, plusargs):
    log = work / f"{name}.log"
    result = run(["vvp", "-n", str(vvp), *plusargs], log, work)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"^(ERROR|FATAL|Error|Fatal)\b", line)]
    if result.returncode != 0 and not errors:
        errors.append(f"vvp exited with {result.returncode}")
    return text, errors


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    failures = []
    figures = {}

    for tool in ("verilator", "yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    lint(work)
    cells, area, latches = synthesise(work)
    figures["synth_cells"] = cells
    figures["synth_area_um2"] = area
    if latches:
        failures.append(f"FAIL synthesis inferred {latches} latches")

    # Reset test and unit testbench, on the RTL and on the synthesised netlist
    gates, gate_defines = gate_sources(work)
    unknown = []
    for view, sources, defines in (("rtl", RTL, ()), ("gates", gates, gate_defines)):
        vvp = build(work, "ac_reset_tb", [ROOT / "tb" / "ac_reset_tb.sv", *sources], f"reset_{view}", defines)
        text, errors = simulate(vvp, work, f"reset_{view}", [])
        reset_figures = parse_figures(text)
        if "reset_unknown_outputs" not in reset_figures or errors:
            raise BenchError(f"the reset test on the {view} did not finish: " + "; ".join(errors))
        unknown.append(reset_figures["reset_unknown_outputs"])

        vvp = build(work, "ac_controller_tb", [ROOT / "tb" / "ac_controller_tb.sv", *sources], f"unit_{view}", defines)
        text, errors = simulate(vvp, work, f"unit_{view}", [])
        unit_figures = parse_figures(text)
        failures += [f"{line} [{view}]" for line in text.splitlines() if line.startswith("FAIL")]
        failures += [f"FAIL unit testbench on the {view}: {line}" for line in errors]
        if "unit_failures" not in unit_figures:
            failures.append(f"FAIL unit testbench on the {view} printed no unit_failures")
    figures["reset_unknown_outputs"] = max(unknown)

    # Closed loop around the model
    if not MODEL_TOP.is_file():
        failures.append(f"FAIL closed loop: {MODEL_TOP.relative_to(ROOT)} is missing")
    else:
        failures += closed_loop(work, figures)

    for line in failures:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_time_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"failures = {len(failures)}")


def closed_loop(work, figures):
    failures = []
    models = sorted((ROOT / "model").glob("ac_*_model.sv"))
    models += [ROOT / "model" / "ac_model_core.sv", MODEL_TOP]
    gates, gate_defines = gate_sources(work)
    loop_vvp = {
        "rtl": build(work, "ac_loop_tb", [ROOT / "tb" / "ac_loop_tb.sv", *RTL, *models], "loop_rtl"),
        "gates": build(work, "ac_loop_tb", [ROOT / "tb" / "ac_loop_tb.sv", *gates, *models], "loop_gates",
                       gate_defines),
    }

    sets = {name: read_params(CASES / f"logic_{name}.txt")
            for name in (TYPICAL, "all_bands_slow", "band0_fast", "band_step")}
    step = trim_step_ps(sets[TYPICAL])

    runs = [
        ("typical_lock8", TYPICAL, {}, ["+case=lock8"]),
        ("typical_lock4", TYPICAL, {}, ["+case=lock4"]),
        ("band_step_lock8", "band_step", {}, ["+case=lock8"]),
        ("band_step_lock4", "band_step", {}, ["+case=lock4"]),
        ("slow_n8", "all_bands_slow", {}, ["+case=cal_fail", "+n=8"]),
        ("band0_fast_n4", "band0_fast", {}, ["+case=cal_fail", "+n=4"]),
    ]
    phases = random.Random(PHASE_SEED)
    for k, n in enumerate((8, 5, 7, 6)):
        shift = phases.uniform(0.0, 10000.0)
        runs.append((f"phase{k}_n{n}", TYPICAL, {}, ["+case=phase", f"+n={n}", f"+shift={shift:.1f}"]))
    for offset in (DETECTOR_OFFSET_PS, -DETECTOR_OFFSET_PS):
        for start in (TRIM_PRESET + 10, TRIM_PRESET - 10):
            runs.append((f"trim_from{start}_offset_{'plus' if offset > 0 else 'minus'}{abs(offset):.0f}", TYPICAL, {"early_offset_ps": offset},
                         ["+case=trim", f"+start={start}", f"+offset={offset}", f"+tolerance={step + 0.5:.3f}"]))
    runs.append(("trim_beyond_high", TYPICAL, {"early_offset_ps": BEYOND_OFFSET_PS},
                 ["+case=trim_beyond", "+end=0"]))
    runs.append(("trim_beyond_low", TYPICAL, {"early_offset_ps": -BEYOND_OFFSET_PS},
                 ["+case=trim_beyond", "+end=31"]))

    runs.append(("typical_lock8_gates", TYPICAL, {}, ["+case=lock8"]))

    for name, set_name, overrides, plusargs in runs:
        params = dict(sets[set_name])
        params.update(overrides)
        params_file = work / f"{name}.params"
        write_params(params, params_file)
        view = "gates" if name.endswith("_gates") else "rtl"
        text, errors = simulate(loop_vvp[view], work, name, [f"+params={params_file}", *plusargs])
        failures += [f"{line} [{name}]" for line in text.splitlines() if line.startswith("FAIL")]
        failures += [f"FAIL {name}: {line}" for line in errors]
        try:
            run_figures = parse_figures(text)
        except BenchError as error:
            failures.append(f"FAIL {name}: {error}")
            continue
        if "failures" not in run_figures:
            failures.append(f"FAIL {name}: no failures line, the run did not finish")

        for label in [key[:-2] for key in run_figures if key.endswith("_n")]:
            n = int(run_figures[f"{label}_n"])
            band = int(run_figures[f"{label}_band"])
            counts = search_counts(params, n)
            if not band_agrees(band, counts):
                failures.append(f"FAIL {name}: band {band} at N = {n} against counts "
                                + " ".join(f"{c:.1f}" for c in counts))
            if label == "phase":
                figures[f"{name}_lock_time_us"] = run_figures["phase_lock_time_us"]
            if set_name == TYPICAL and label in ("n8", "n4") and view == "rtl":
                figures[f"lock_time_{label}_us"] = run_figures[f"{label}_lock_time_us"]
                figures[f"band_{label}"] = band
                for key in ("trim_code", "trim_edge_ps"):
                    if f"{label}_{key}" in run_figures:
                        figures[f"{key}_{label}"] = run_figures[f"{label}_{key}"]
        if plusargs[0] == "+case=cal_fail":
            n = int(plusargs[1].split("=")[1])
            if search_outcome(search_counts(params, n))[1]:
                failures.append(f"FAIL {name}: the parameter set passes the search at N = {n}, so it tests nothing")
        if "trim_code" in run_figures:
            figures[f"{name}_code"] = run_figures["trim_code"]
        if "trim_edge_ps" in run_figures:
            figures[f"{name}_edge_ps"] = run_figures["trim_edge_ps"]
        if "trim_beyond_lost_lock" in run_figures:
            figures[f"{name}_lost_lock"] = run_figures["trim_beyond_lost_lock"]
        if "ref_stop_vctrl_drop_mv" in run_figures and set_name == TYPICAL and view == "rtl":
            figures["ref_stop_vctrl_drop_mv"] = run_figures["ref_stop_vctrl_drop_mv"]

    # Calibration from both sides ends on neighbouring codes, and a later detector gives a lower code
    codes = {}
    for offset in ("plus", "minus"):
        found = [figures.get(f"trim_from{start}_offset_{offset}{DETECTOR_OFFSET_PS:.0f}_code")
                 for start in (TRIM_PRESET + 10, TRIM_PRESET - 10)]
        if None in found:
            failures.append(f"FAIL calibration with the {offset} offset printed no code")
            continue
        if abs(found[0] - found[1]) > 1:
            failures.append(f"FAIL calibration with the {offset} offset ended on codes {found[0]:g} and {found[1]:g}")
        codes[offset] = sum(found) / 2
    if len(codes) == 2 and codes["plus"] >= codes["minus"]:
        failures.append(f"FAIL calibration codes {codes['plus']:g} (offset +{DETECTOR_OFFSET_PS:g} ps) and "
                        f"{codes['minus']:g} (offset -{DETECTOR_OFFSET_PS:g} ps) in the wrong order")
    return failures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
