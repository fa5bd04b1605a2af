#!/bin/sh
# Line bench on a copy of the ring whose mux, stages and regenerator are the drawn ones.
# Usage: layout/line_trial.sh CORNER MODE, MODE one of estimated, bare, extracted.
# RING_SCRIPT names another drawing script (a resized copy), TAG names its trial.
set -e
corner=$1
mode=$2
root=$(pwd)
source=build/signoff/annularclock.sim.line/spec/line/$corner
script=${RING_SCRIPT:-layout/ac_ring.tcl}
trial=build/layout_trial/$mode-$corner${TAG:+-$TAG}
# the line bench's own deck and netlist at this corner, from signoff
if [ ! -f $source/run.sp ]; then
    signoff sim signoff/annularclock.toml line --corner $corner > /dev/null 2>&1 || true
fi
test -f $source/run.sp || { echo "no line bench run at $corner in $source"; exit 1; }

if [ "$mode" = extracted ]; then
    rm -rf build/layout_line
    LAYOUT_DIR=build/layout_line RING_PART=line magic -dnull -noconsole \
        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $script < /dev/null > /dev/null 2>&1
    test -s build/layout_line/ac_ring_line.mag
    (cd build/layout_line && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        $root/layout/extract_line.tcl < /dev/null > extract.log 2>&1)
    test -s build/layout_line/ac_ring_line.spice
fi

rm -rf $trial
mkdir -p $trial
cp $source/run.sp $source/cells.spice $trial/
cp build/signoff/annularclock.sim.line/spice/.spiceinit $trial/
python3 - $trial/cells.spice $mode $root/build/layout_line/ac_ring_line.spice <<'PY'
import re, sys, pathlib
path, mode, extracted = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
cells = path.read_text()
start = cells.index(".subckt ac_ring MUX")
end = cells.index(".ends ac_ring", start)
line_loads = {"cw_muxb", "cw_s1", "cw_s2", "cw_s3", "cw_s4", "cw_s5", "cw_line"}
kept = []
for line in cells[start:end].splitlines():
    name = line.split()[0].lower() if line.strip() else ""
    if mode == "bare" and name.startswith("cw_"):
        continue
    if mode == "extracted" and (name in line_loads or name == "xmux" or name.startswith("xstage") or name == "xregen"):
        continue
    kept.append(line)
if mode == "extracted":
    header = re.search(r"(?m)^\.subckt ac_ring_line (.*)$", pathlib.Path(extracted).read_text())
    kept.append("xline " + header[1] + " ac_ring_line")
cells = cells[:start] + "\n".join(kept) + "\n" + cells[end:]
if mode == "bare":
    cells = re.sub(r"(?m)^CWVA .*$", "", cells)
if mode == "extracted":
    cells += "\n.include " + extracted + "\n"
path.write_text(cells)
PY
cd $trial
/usr/bin/time -f "cpu_seconds = %U %S" ngspice -b run.sp > run.log 2>&1
grep -E "^(vpreset_v|f_low_mhz|f_high_mhz|f_b0_preset_mhz|f_b7_preset_mhz|b7_half_period_ps|b7_stages_ps|b7_regen_ps|b7_mux_ps|cpu_seconds) =" run.log
