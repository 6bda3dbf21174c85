#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: $1" >&2
  [ -f "${2:-}" ] && tail -30 "$2" >&2
  exit 1
}

# NETLIST
make -s synth > /dev/null || fail "make synth failed"

# ROUTED DESIGN
# Every run starts afresh, so that no step of an older netlist is reused.
rm -rf "$work"
mkdir -p "$work/sta"
start=$SECONDS
(cd "$work" && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=3 finish) \
  > "$work/orfs.log" 2>&1 || fail "ORFS stopped" "$work/orfs.log"
flow_seconds=$((SECONDS - start))

# SIGN-OFF TIMING
# One corner a session, slow then fast, on the routed netlist and its parasitics.
results=$work/results/ihp-sg13g2/thusar_ctrl/base
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  table=()
  [ $corner = slow ] && table=(NET_TABLE="$work/sta/nets.txt")
  env RESULTS_DIR="$results" CORNER=$corner LIBERTY="$lib" THUSAR_SDC="$root/flow/thusar_ctrl.sdc" "${table[@]}" \
    sta -no_splash -exit "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1 \
    || fail "OpenSTA stopped at the $corner corner" "$work/sta/$corner.log"
done

# LIBERTY POWER
# One conversion frame of the synthesised netlist in Icarus gives the activity,
# and OpenSTA the routed controller's power at typical.
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$work/power"
iverilog -g2012 -o "$work/power/frame.vvp" tb/tb_frame.sv build/synth/thusar_ctrl.v \
  "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" 2> "$work/power/compile.log" \
  || fail "the frame bench does not compile" "$work/power/compile.log"
(cd "$work/power" && vvp -n frame.vvp > frame.log 2>&1) || fail "the frame bench failed" "$work/power/frame.log"
env RESULTS_DIR="$results" LIBERTY="$liberty/sg13g2_stdcell_typ_1p20V_25C.lib" THUSAR_SDC="$root/flow/thusar_ctrl.sdc" \
  FRAME_VCD="$work/power/frame.vcd" sta -no_splash -exit "$root/flow/power.tcl" > "$work/sta/power.log" 2>&1 \
  || fail "OpenSTA stopped in the power report" "$work/sta/power.log"

# FIGURES
python3 -m thusar.flow "$work" || exit 1
echo "flow_seconds = $flow_seconds"
