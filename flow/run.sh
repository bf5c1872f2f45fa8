#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs

for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "no flow Makefile under $FLOW_HOME" >&2; exit 1; }

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
started=$(date +%s)

# synthesis through detailed routing
rm -rf "$work"
if ! "${flow[@]}" route > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "flow failed, log in $run/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/sar_logic/base
logs=$work/logs/sky130hd/sar_logic/base
reports=$work/reports/sky130hd/sar_logic/base
platform=$FLOW_HOME/platforms/sky130hd

# one session for each corner, at 14 MHz and at 28 MHz (the fast mode)
slack_logs=()
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "no Liberty for the $corner corner: '$liberty'" >&2; exit 1; }
  for mhz in 14 28; do
    name=$corner
    [ "$mhz" = 14 ] || name=${corner}_${mhz}mhz
    if ! CORNER_LIB=$liberty ROUTED_ODB=$results/5_route.odb SAR_LOGIC_SDC=$root/flow/constraint.sdc \
        SAR_LOGIC_CLOCK_MHZ=$mhz RCX_RULES=$platform/rcx_patterns.rules \
        openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "$run/slack_$name.log" 2>&1; then
      tail -n 20 "$run/slack_$name.log" >&2
      echo "timing session failed at the $corner corner, $mhz MHz" >&2
      exit 1
    fi
    slack_logs+=("$name=$run/slack_$name.log")
  done
done

python3 "$root/scripts/flow_figures.py" --slack "${slack_logs[@]}" \
  --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt"
echo "flow_seconds = $(( $(date +%s) - started ))"
