#!/usr/bin/env python3
"""Writes a netlist of transistor cells from a signoff cells file, with behavioural stand-ins for the rest.

Usage: mix.py CELLS_SPICE OUTPUT
"""

import re
import sys
from pathlib import Path

here = Path(__file__).resolve().parent
transistor = Path(sys.argv[1]).read_text()
given = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", transistor)}
behavioural = (here / "blocks.spice").read_text().replace(".include luts.spice", f".include {here / 'luts.spice'}")
kept = re.sub(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\s*$",
              lambda match: "" if match[1].lower() in given else match[0], behavioural)
Path(sys.argv[2]).write_text(transistor + "\n" + kept)
