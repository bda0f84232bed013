#!/usr/bin/env bash
# usage: benches/crossings.sh [CORES]
set -uo pipefail

config=benches/extra.toml
record=runs/crossings.txt
cores=${1:-2}
corners=slow,hot_low,slow_bcs,fast_wcs

# shortest bench of each block
benches="startup phases_clock phases_logic_buffer phases_quantizer phases_zoom_dac sar_adc_codes sar_comparator_speed ota1_ac ota2_loop"

mkdir -p runs build/crossings
{
  echo "written by benches/crossings.sh (make crossings), ota1 extracted from its layout, every other block on the schematic"
  echo "corners: slow (ss, -40 C, 1.08 V, passives wcs), hot_low (ff, 85 C, 1.08 V, bcs),"
  echo "slow_bcs (ss, -40 C, 1.08 V, bcs), fast_wcs (ff, 85 C, 1.32 V, wcs)"
  echo "blocks: bias startup; clock_phases phases_clock; logic_buffer phases_logic_buffer;"
  echo "quantizer phases_quantizer; zoom_dac phases_zoom_dac; sar_cdac, sar_adc and bootstrap_switch sar_adc_codes;"
  echo "sar_comparator sar_comparator_speed; ota1 ota1_ac; ota2 ota2_loop"
} > "$record"

status=0
for bench in $benches; do
  command="signoff sim $config $bench --corner $corners -j $cores --out build/crossings/$bench"
  echo >> "$record"
  echo "\$ $command" >> "$record"
  $command 2>&1 | grep -v "^Not a sign-off" >> "$record" || status=1
done
exit $status
