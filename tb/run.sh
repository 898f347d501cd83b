#!/usr/bin/env bash
# Compile and run one phase-meter testbench in Icarus: tb/run.sh logic|reset
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:-}

case "$bench" in
  logic)
    sources=(tb/logic_tb.sv model/epiqr_model.sv rtl/phase_meter.sv)
    plusargs=("+epiqr_params=$root/model/params_tt.txt")
    figures=(failures code_err_deg) ;;
  reset)
    sources=(tb/reset_tb.sv rtl/phase_meter.sv)
    plusargs=()
    figures=(x_outputs) ;;
  *)
    echo "run.sh: unknown bench '$bench' (logic or reset)" >&2
    exit 2 ;;
esac

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 1; }
done
cells=${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"; do
  [ -f "$file" ] || { echo "run.sh: no $file" >&2; exit 1; }
done

folder=${SIGNOFF_DIR:-$root/build/$bench}
mkdir -p "$folder"
cd "$root"

# compile
# Icarus answers every ifnone path of the cell library with a "sorry" line,
# which leaves the function alone, so only those lines are kept off the console.
status=0
iverilog -g2012 -s "${bench}_tb" -o "$folder/$bench.vvp" "${sources[@]}" \
  "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > "$folder/compile.log" 2>&1 || status=$?
grep -v "sorry: ifnone" "$folder/compile.log" >&2 || true
if [ "$status" -ne 0 ]; then
  echo "run.sh: iverilog failed with status $status" >&2
  exit 1
fi

# simulate
status=0
vvp -n "$folder/$bench.vvp" "${plusargs[@]}" > "$folder/$bench.log" 2>&1 || status=$?
cat "$folder/$bench.log"
if [ "$status" -ne 0 ]; then
  echo "run.sh: vvp failed with status $status" >&2
  exit 1
fi
if grep -qE "^(FATAL|ERROR)" "$folder/$bench.log"; then
  echo "run.sh: the simulation reported an error" >&2
  exit 1
fi

# every figure exactly once, as a plain number
for figure in "${figures[@]}"; do
  count=$(grep -cE "^$figure = [-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$" "$folder/$bench.log" || true)
  named=$(grep -cE "^$figure =" "$folder/$bench.log" || true)
  if [ "$count" -ne 1 ] || [ "$named" -ne 1 ]; then
    echo "run.sh: expected one numeric line '$figure = N', found $named line(s), $count numeric" >&2
    exit 1
  fi
done
