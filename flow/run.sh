#!/usr/bin/env bash
# tamps_seq through the kit's stock OpenROAD flow, then timing one corner at a time and the violation count
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(cd "$(dirname "$work")" && pwd)/$(basename "$work")
mkdir -p "$work"
: "${FLOW_HOME:?FLOW_HOME must point to the stock flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# stock flow to the routed, filled layout, then the kit's DRC deck on its GDS
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work"
      DESIGN_CONFIG="$root/flow/config.mk" TAMPS_ROOT="$root" NUM_CORES="${NUM_CORES:-2}")
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "the stock flow failed (log in $work/flow.log)"
  exit 1
fi
results=$work/results/ihp-sg13g2/tamps_seq/base
logs=$work/logs/ihp-sg13g2/tamps_seq/base
reports=$work/reports/ihp-sg13g2/tamps_seq/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef"; do
  [[ -s $file ]] || { echo "the flow wrote no $file"; exit 1; }
done

# one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner LIB=$liberty ODB=$results/6_final.odb SDC=$results/6_final.sdc SPEF=$results/6_final.spef \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log"
    echo "timing at the $corner corner failed"
    exit 1
  fi
  grep -q "^slack_${corner}_ns = " "$work/sta_$corner.log" || { echo "no slack in $work/sta_$corner.log"; exit 1; }
done

python3 "$root/flow/report.py" "$logs" "$reports" "$work/sta_slow.log" "$work/sta_fast.log"
