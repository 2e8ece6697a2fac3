#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

# With --figures the exit status says only whether the bench ran to its end,
# so that signoff judges the printed figures.
figures_only=0
if [[ "${1:-}" == "--figures" ]]; then
  figures_only=1
fi

# COMPILE
mkdir -p build/logic
iverilog -g2012 -Wall -o build/logic/pulse_decoder_tb.vvp \
  rtl/pulse_decoder.sv model/ishcidac_model.sv tests/logic/pulse_decoder_tb.sv

# RUN
vvp -n build/logic/pulse_decoder_tb.vvp | tee build/logic/run.log

# VERDICT
grep -Eq '^[0-9]+ passed, [0-9]+ failed$' build/logic/run.log || { echo "the bench did not finish" >&2; exit 1; }
(( figures_only )) && exit 0
grep -qx 'failures = 0' build/logic/run.log && grep -qx 'unknown_outputs = 0' build/logic/run.log
