#!/bin/bash
set -euo pipefail

bench=${1:-}
out=${SIGNOFF_DIR:-build/logic/$bench}

case $bench in
  logic)
    sources=(benches/logic/seq_reference.sv benches/logic/logic_tb.sv)
    figures=(failures checks)
    ;;
  reset)
    sources=(benches/logic/reset_tb.sv)
    figures=(unknown_outputs samples)
    ;;
  *)
    echo "usage: tools/logic_bench.sh logic|reset" >&2
    exit 2
    ;;
esac

mkdir -p "$out"

# COMPILE
# The sequencer's RTL has no timescale of its own and takes the bench's.
iverilog -g2012 -Wall -Wno-timescale -s "${bench}_tb" -o "$out/$bench.vvp" "${sources[@]}" rtl/tafra_seq.sv

# SIMULATE
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"

# A run that stopped before its summary has printed no figures.
for figure in "${figures[@]}"; do
  if ! grep -Eq "^$figure = [0-9]+$" "$out/$bench.log"; then
    echo "$bench.$figure was not printed: the simulation did not finish" >&2
    exit 1
  fi
done
