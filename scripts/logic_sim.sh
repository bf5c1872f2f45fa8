#!/usr/bin/env bash
set -euo pipefail

bench=${1:-}
case $bench in
  bench)
    testbench=tb/sar_logic_bench.sv
    figure=failures ;;
  reset)
    testbench=tb/sar_logic_reset.sv
    figure=unknown_outputs ;;
  *)
    echo "usage: $0 bench|reset" >&2
    exit 2 ;;
esac

folder=${SIGNOFF_DIR:-build/logic_$bench}
mkdir -p "$folder"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic_sim: $tool not found" >&2; exit 1; }
done

if [ "$bench" = bench ]; then
  python3 -m model.logic_weights "$folder/logic_weights.svh"
fi

# compile
if ! iverilog -g2012 -Wall -Wno-timescale -I "$folder" -o "$folder/sar_logic_$bench.vvp" \
    "$testbench" rtl/sar_logic.sv > "$folder/iverilog.log" 2>&1; then
  cat "$folder/iverilog.log" >&2
  echo "logic_sim: compile failed" >&2
  exit 1
fi
cat "$folder/iverilog.log" >&2

# simulate
status=0
vvp -n "$folder/sar_logic_$bench.vvp" > "$folder/sar_logic_$bench.log" 2>&1 || status=$?
cat "$folder/sar_logic_$bench.log"
if [ "$status" -ne 0 ]; then
  echo "logic_sim: vvp exited with $status" >&2
  exit 1
fi

# the figure must have been printed exactly once
if [ "$(grep -cE "^$figure = [0-9]+$" "$folder/sar_logic_$bench.log")" -ne 1 ]; then
  echo "logic_sim: no '$figure = N' line from the simulation" >&2
  exit 1
fi
