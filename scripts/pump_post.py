"""Trim range, step and best code of the pump bench's sweep."""

import os
import pathlib
import re

import numpy as np

CODES = 32
CENTRE = 16

# Each side of code 16 gets a cubic in its number of trim units, fitted to these codes (adjacent
# pairs at the ends and at the largest carries). Measured codes keep their own offsets and the cubic
# fills in the rest. The check codes stay out of the fit and must land on it.
FIT = {
    "diode": (0, 1, 7, 8, 14, 15),
    "source": (16, 17, 23, 24, 30, 31),
}
CHECK = (11, 20)

# The carries alone put codes up to 0.17 ps off the cubic in full sweeps of 32 codes, and check code
# 20 reads 0.21 ps off at ff_m40c_1v89 with the present units. A step is 2 to 3 ps.
TOLERANCE_PS = 0.3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PumpPostError(RuntimeError):
    pass


def read_offsets(text):
    """The sweep flag and the offsets (ps) by code that one run of bench/pump.sp printed."""
    sweeps = re.findall(r"(?m)^trim_sweep\s*=\s*(\S+)\s*$", text)
    if len(sweeps) != 1 or sweeps[0] not in ("0", "1"):
        raise PumpPostError(f"the bench printed {len(sweeps)} trim_sweep lines, or not 0 or 1: {sweeps}")
    offsets = {}
    for line in re.findall(r"(?m)^offset_c.*$", text):
        found = re.fullmatch(rf"offset_c(\d+)_ps\s*=\s*({NUMBER})\s*", line)
        if not found:
            raise PumpPostError(f"unreadable line {line!r}")
        code, value = int(found.group(1)), float(found.group(2))
        if code in offsets:
            raise PumpPostError(f"code {code} printed twice")
        if not 0 <= code < CODES or not np.isfinite(value):
            raise PumpPostError(f"code {code} or its offset {value} out of range")
        offsets[code] = value
    return sweeps[0] == "1", offsets


def side_units(side, codes):
    """Trim units switched on for each code: source units above code 16, diode units below it."""
    codes = np.asarray(codes)
    return codes - CENTRE if side == "source" else CENTRE - 1 - codes


def predict(offsets):
    """Offset of every code: the measured ones as measured, the others from each side's cubic."""
    wanted = set(FIT["diode"]) | set(FIT["source"]) | set(CHECK)
    if set(offsets) != wanted:
        missing = sorted(wanted - set(offsets))
        extra = sorted(set(offsets) - wanted)
        raise PumpPostError(f"codes missing {missing}, unexpected {extra}")
    curve = np.zeros(CODES)
    for side, fitted in FIT.items():
        every = np.arange(0, CENTRE) if side == "diode" else np.arange(CENTRE, CODES)
        fit = np.polyfit(side_units(side, fitted), [offsets[code] for code in fitted], 3)
        curve[every] = np.polyval(fit, side_units(side, every))
    cubic = curve.copy()
    for code, value in offsets.items():
        curve[code] = value
    return curve, cubic


def figures(offsets):
    curve, cubic = predict(offsets)
    misses = {code: offsets[code] - cubic[code] for code in CHECK}
    worst = max(misses, key=lambda code: abs(misses[code]))
    steps = np.abs(np.diff(curve))
    best = int(np.argmin(np.abs(curve)))
    return {
        "trim_check_error_ps": misses[worst],
        "trim_check_code": worst,
        "trim_range_lo_ps": curve[0] - curve[CENTRE],
        "trim_range_hi_ps": curve[CODES - 1] - curve[CENTRE],
        "trim_step_ps": float(np.max(steps)),
        "trim_step_code": int(np.argmax(steps)),
        "trim_code": best,
        "offset_trimmed_ps": abs(curve[best]),
    }


def main():
    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = directory / "run.log"
    if not log.is_file():
        raise SystemExit(f"no {log}")
    try:
        sweep, offsets = read_offsets(log.read_text())
        if not sweep:
            return
        result = figures(offsets)
    except PumpPostError as error:
        raise SystemExit(f"pump post: {error}")
    if abs(result["trim_check_error_ps"]) > TOLERANCE_PS:
        raise SystemExit(f"pump post: code {result['trim_check_code']} is {result['trim_check_error_ps']:.3f} ps "
                         f"off the cubic, more than {TOLERANCE_PS} ps")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
