#!/usr/bin/env bash
# Icarus benches of tamps_seq on the RTL and on the gate-level netlist from make logic
set -euo pipefail
cd "$(dirname "$0")/../.."

models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
gates=build/logic/tamps_seq.v
work=${SIGNOFF_DIR:-build/logic/sim}
mkdir -p "$work"

if [[ ! -s $gates ]]; then
  echo "no $gates: run make logic first"
  exit 1
fi
if [[ rtl/tamps_seq.sv -nt $gates ]]; then
  echo "$gates is older than rtl/tamps_seq.sv: run make logic"
  exit 1
fi

# figure NAME from a log, or a failed run
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  if [[ $(printf '%s\n' "$value" | grep -c .) -ne 1 ]]; then
    echo "no single line '$1 = N' in $2" >&2
    return 1
  fi
  echo "$value"
}

failures=0
unknowns=0
for view in rtl gates; do
  if [[ $view == rtl ]]; then
    design=(rtl/tamps_seq.sv "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")
  else
    design=("$gates" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")
  fi
  for bench in seq reset; do
    run=$work/${view}_$bench
    # the kit's models draw many "sorry" notes on their specify blocks, so the compile log is kept aside
    if ! iverilog -g2012 -o "$run.vvp" "tests/logic/tb_$bench.sv" "${design[@]}" > "$run.compile.log" 2>&1; then
      cat "$run.compile.log"
      echo "compile of tb_$bench on $view failed"
      exit 1
    fi
    if ! vvp -n "$run.vvp" > "$run.log" 2>&1; then
      cat "$run.log"
      echo "simulation of tb_$bench on $view failed"
      exit 1
    fi
    grep -E '^(FAIL|UNKNOWN|     expected)' "$run.log" | sed "s/^/$view: /" || true
    if [[ $bench == seq ]]; then
      checks=$(figure checks "$run.log")
      count=$(figure failures "$run.log")
      if (( checks == 0 )); then
        echo "tb_seq on $view made no check"
        exit 1
      fi
      echo "$view: $checks checks, $count failed"
      failures=$((failures + count))
    else
      count=$(figure reset_unknowns "$run.log")
      echo "$view: $count unknown outputs after reset"
      unknowns=$((unknowns + count))
    fi
  done
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
