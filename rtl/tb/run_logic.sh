#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_sar.vvp" -s tb_sar \
  "$root/rtl/tb/tb_sar.sv" "$root/rtl/sar.sv"
iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_sar_reset.vvp" -s tb_sar_reset \
  "$root/rtl/tb/tb_sar_reset.sv" "$root/rtl/sar.sv"

vvp -n "$out/tb_sar.vvp" > "$out/tb_sar.log"
vvp -n "$out/tb_sar_reset.vvp" > "$out/tb_sar_reset.log"

# a bench that stops early prints no figure, and that must fail the run
failures=$(grep -E '^failures = [0-9]+$' "$out/tb_sar.log" || true)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$out/tb_sar_reset.log" || true)
if [[ -z $failures || -z $unknown ]]; then
  echo "logic bench printed no figure, see $out/tb_sar.log and $out/tb_sar_reset.log" >&2
  exit 1
fi

echo "$failures"
echo "$unknown"
