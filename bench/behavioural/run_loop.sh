#!/usr/bin/env bash
# Closed loop on the behavioural stand-ins, typical models for the kit reference driver.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-$here/../../build/behavioural}
netlist=${2:-$here/blocks.spice}
mkdir -p "$run"
run=$(cd "$run" && pwd)
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$run/.spiceinit"
cat > "$run/header.spice" <<HEADER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param vdd=1.8
HEADER
SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=1.8 \
  SPICE_USERINIT_DIR=$run python3 "$here/../../scripts/loop_bench.py"
