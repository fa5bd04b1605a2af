#!/usr/bin/env python3
"""Writes the logic bench's parameter sets from a model bench run at tt_27c_1v80."""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TUNE = re.compile(r"^tune_b\d_v\d_mhz$")

# every band scaled by one factor, for the search's failing and shifted cases
DERIVED = {
    "all_bands_slow": (0.60, "with every band at 0.60 of its frequency, so that band 7 counts below 66 at N = 8 "
                             "and the band search must fail"),
    "band0_fast": (1.40, "with every band at 1.40 of its frequency, so that band 0 counts above 80 at N = 4"),
    "band_step": (1.16, "with every band one band step (1.16) fast, so that the search ends one band lower"),
}


def scaled(lines, factor):
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and TUNE.match(words[0]):
            line = f"{words[0]} {float(words[1]) * factor:.6g}"
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="params.txt of the model bench at tt_27c_1v80")
    args = parser.parse_args()
    body = [line for line in args.params.read_text().splitlines() if not line.startswith("#")]
    if not any(TUNE.match(line.split()[0]) for line in body if line.split()):
        raise SystemExit(f"{args.params} holds no tuning curve")

    generated = "written by scripts/logic_cases.py from the model bench's params.txt at tt_27c_1v80"
    (CASES / "logic_typical_tt_27c_1v80.txt").write_text(
        "\n".join([f"# The typical set, {generated}, unchanged"] + body) + "\n")
    for name, (factor, purpose) in DERIVED.items():
        (CASES / f"logic_{name}.txt").write_text(
            "\n".join([f"# The typical set {purpose}; {generated}"] + scaled(body, factor)) + "\n")


if __name__ == "__main__":
    main()
