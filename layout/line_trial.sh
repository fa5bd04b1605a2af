#!/bin/sh
# Line bench on a copy of the ring whose mux, stages and regenerator are the drawn ones.
# Usage: layout/line_trial.sh CORNER MODE, MODE one of estimated, bare, extracted.
# RING_SCRIPT names another drawing script (a resized copy), TAG names its trial.
# SCALE_STAGE and SCALE_MUX scale the widths of the stage devices, and of the mux tristates
# and regenerator, in the schematic leaves, for the reference of a resized drawing.
set -e
corner=$1
mode=$2
root=$(pwd)
script=${RING_SCRIPT:-layout/ac_ring.tcl}
trial=build/layout_trial/$mode-$corner${TAG:+-$TAG}
line_dir=build/layout_line${TAG:+-$TAG}-$corner

# the line bench's own deck and netlist at this corner, from signoff, kept per corner because
# signoff clears its run folder for each corner
source=build/layout_trial/source/$corner
if [ ! -f $source/run.sp ]; then
    signoff sim signoff/annularclock.toml line --corner $corner > /dev/null 2>&1 || true
    mkdir -p $source
    cp build/signoff/annularclock.sim.line/spec/line/$corner/run.sp \
        build/signoff/annularclock.sim.line/spec/line/$corner/cells.spice \
        build/signoff/annularclock.sim.line/spice/.spiceinit $source/ 2>/dev/null || true
fi
test -f $source/run.sp || { echo "no line bench run at $corner"; exit 1; }

if [ "$mode" = extracted ]; then
    rm -rf $line_dir
    LAYOUT_DIR=$line_dir RING_PART=line magic -dnull -noconsole \
        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $script < /dev/null > /dev/null 2>&1
    test -s $line_dir/ac_ring_line.mag
    (cd $line_dir && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        $root/layout/extract_line.tcl < /dev/null > extract.log 2>&1)
    test -s $line_dir/ac_ring_line.spice
    sed -i 's/ac_ring_line_flat/ac_ring_line/' $line_dir/ac_ring_line.spice
fi

rm -rf $trial
mkdir -p $trial
cp $source/run.sp $source/cells.spice $source/.spiceinit $trial/
python3 - $trial/cells.spice $mode $root/$line_dir/ac_ring_line.spice ${SCALE_STAGE:-1} ${SCALE_MUX:-1} <<'PY'
import re, sys, pathlib
path, mode, extracted = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
scale_stage, scale_mux = float(sys.argv[4]), float(sys.argv[5])
cells = path.read_text()

# scaled leaves: every stage device, the mux tristates and the regenerator
scaled = {"ac_ring_stage": (None, scale_stage),
          "ac_ring_mux": ({"xmpdl", "xmpel", "xmnel", "xmndl", "xmpdr", "xmper", "xmner", "xmndr"}, scale_mux),
          "ac_ring_regen": (None, scale_mux)}
def scale_leaf(match):
    leaf, body = match[1], match[2]
    devices, factor = scaled[leaf]
    lines = []
    for line in body.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if factor != 1 and name.startswith("xm") and (devices is None or name in devices):
            line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)",
                          lambda m: f"{m[1]}={float(m[2]) * factor:.6g}", line)
        lines.append(line)
    return f".subckt {leaf}" + "\n".join(lines) + f"\n.ends {leaf}"
cells = re.sub(r"(?s)\.subckt (ac_ring_stage|ac_ring_mux|ac_ring_regen)(.*?)\.ends \1", scale_leaf, cells)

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
grep -E "^(vpreset_v|f_low_mhz|f_high_mhz|f_b0_preset_mhz|f_b7_preset_mhz|b7_half_period_ps|b7_stages_ps|b7_regen_ps|b7_mux_ps|p_b7_preset_mw|cpu_seconds) =" run.log
