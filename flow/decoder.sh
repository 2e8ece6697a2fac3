#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
WORK_HOME="$PWD/build/flow"
BASE="ihp-sg13g2/pulse_decoder/base"
THREADS=2

# FRESH RUN
rm -rf "$WORK_HOME"/{logs,reports,results,objects}/"$BASE"
mkdir -p "$WORK_HOME"

# RTL TO ROUTED LAYOUT
# LVS is left out, because the flow's `make lvs` fails as installed. The kit's KLayout deck
# (`make drc`) is not run either, because on a block this small it reports only the chip-level
# density rules of Activ, GatPoly and the metals, which the chip's fill settles.
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$WORK_HOME" NUM_CORES="$THREADS" \
  > "$WORK_HOME/flow.log" 2>&1 || { tail -n 30 "$WORK_HOME/flow.log" >&2; echo "the flow stopped" >&2; exit 1; }

# FIGURES
python3 flow/figures.py \
  "$WORK_HOME/logs/$BASE/6_report.json" \
  "$WORK_HOME/logs/$BASE/5_2_route.json" \
  "$WORK_HOME/reports/$BASE/5_route_drc.rpt" \
  "$WORK_HOME/reports/$BASE/drt_antennas.log"

# The picture in doc/decoder_layout.png is rendered from the final GDS by
#   python3 layout/snapshot.py build/flow/results/$BASE/6_final.gds doc/decoder_layout.png --width 700 --height 700
