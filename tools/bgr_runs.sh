#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

run=${1:-}
samples=${2:-40}
cores=${CORES:-2}
out=build/bgr_runs/$run

case $run in
  skew|seeds|ratio|groups) ;;
  *) echo "usage: tools/bgr_runs.sh skew|seeds|ratio|groups [samples]" >&2; exit 2 ;;
esac

for file in build/xschem/{bgr_core,bgr_amp,bgr_startup,vref_filter,vref_buf,vref_decap}.spice build/bgr/bgr.spice build/bgr/bgr.gds; do
  if [ ! -s "$file" ]; then
    echo "$file is missing: run make all first" >&2
    exit 1
  fi
done

# SCRATCH COPIES
# Every variant is simulated in its own copy of the sources, leaf netlists and drawn core, so the product is never edited.
fresh_copy() {
  local copy=$1
  rm -rf "$copy"
  mkdir -p "$copy/build"
  tar cf - --exclude=./build --exclude=./.git . | tar xf - -C "$copy"
  cp -r build/xschem build/bgr "$copy/build/"
}

# The core's schematic is joined from the leaf netlists, so it is made again once they are edited.
rejoin_core() {
  local copy=$1
  touch "$copy"/build/xschem/bgr_{core,amp,startup}.spice
  make -C "$copy" --no-print-directory build/bgr/bgr.spice
}

# Multiply the w of one instance in a leaf netlist by a factor.
scale_width() {
  local netlist=$1 instance=$2 factor=$3
  awk -v instance="$instance" -v factor="$factor" '
    $1 == instance {
      for (i = 2; i <= NF; i++) if ($i ~ /^w=/) {
        value = substr($i, 3); sub(/u$/, "", value)
        $i = sprintf("w=%.4gu", value * factor)
      }
    }
    { print }' "$netlist" > "$netlist.new"
  grep -q "^$instance " "$netlist.new"
  mv "$netlist.new" "$netlist"
}

# Multiply the l of the instances matching a pattern by a factor.
scale_length() {
  local netlist=$1 pattern=$2 factor=$3
  awk -v pattern="$pattern" -v factor="$factor" '
    $1 ~ pattern {
      for (i = 2; i <= NF; i++) if ($i ~ /^l=/) {
        value = substr($i, 3); sub(/u$/, "", value)
        $i = sprintf("l=%.5gu", value * factor)
      }
    }
    { print }' "$netlist" > "$netlist.new"
  mv "$netlist.new" "$netlist"
}

# Length of one rppd instance in um.
length_of() {
  awk -v instance="$2" '$1 == instance { for (i = 2; i <= NF; i++) if ($i ~ /^l=/) { value = substr($i, 3); sub(/u$/, "", value); print value } }' "$1"
}

# Switch off the mismatch draw of every device of one kind in the leaf netlists of a copy.
freeze() {
  local copy=$1 pattern=$2
  for netlist in "$copy"/build/xschem/*.spice; do
    awk -v pattern="$pattern" '/^[xX]/ && $0 ~ pattern { $0 = $0 " mm_ok=0" } { print }' "$netlist" > "$netlist.new"
    mv "$netlist.new" "$netlist"
  done
}

mkdir -p "$out"
log=$out/result.log
: > "$log"

# RUNS
# Every call is logged and the script goes on. It fails at the end if a call ended otherwise than
# expected (a variant marked miss must miss its row, signoff's status 1), ran fewer simulations than
# it should, or left one whose log holds no number for the figure (BENCH.NAME).
calls=0
failures=0

record() {
  local folder=$1 expect=$2 figure=$3 least=$4
  shift 4
  local bench=${figure%%.*} name=${figure#*.} output=$folder/signoff.txt status verdict=ok
  local simulations=0 valued=0 run
  calls=$((calls + 1))
  echo "call $calls: $*" | tee -a "$log"
  set +e
  (cd "$folder" && "$@") 2>&1 | tee "$output"
  status=${PIPESTATUS[0]}
  set -e
  cat "$output" >> "$log"

  for run in "$folder"/build/signoff/*.sim."$bench"/spec/"$bench"/*/; do
    [ -d "$run" ] || continue
    simulations=$((simulations + 1))
    if grep -qE "^$name[[:space:]]*=[[:space:]]*-?[0-9]" "$run/run.log" 2>/dev/null; then
      valued=$((valued + 1))
    fi
  done

  if [ "$expect" = pass ] && [ "$status" -ne 0 ]; then
    verdict="FAILED: signoff's exit status $status"
  elif [ "$expect" = miss ] && { [ "$status" -ne 1 ] || ! grep -q ", missed" "$output"; }; then
    verdict="FAILED: exit status $status where a missed row was expected"
  elif [ "$simulations" -lt "$least" ] || [ "$valued" -ne "$simulations" ]; then
    verdict="FAILED: $valued of $simulations simulations gave $name, at least $least expected"
  fi
  [ "$verdict" = ok ] || failures=$((failures + 1))
  echo "call $calls: exit status $status, $valued of $simulations simulations gave $name, $verdict" | tee -a "$log"
}

# A patched schematic netlist cannot change the drawn layout, so the variants run on the schematic core.
schematic_note() {
  echo "core: schematic (--schematic), since the variant edits the leaf netlists and the drawn core stays as it is" | tee -a "$log"
}

case $run in

  # R1: M1 to M2 MIRROR SKEWED 2% EACH WAY
  skew)
    for factor in 1.02 0.98; do
      copy=$out/m1_$factor
      fresh_copy "$copy"
      scale_width "$copy/build/xschem/bgr_core.spice" XM1 "$factor"
      rejoin_core "$copy"
      echo "M1 width times $factor: $(grep '^XM1 ' "$copy/build/bgr/bgr.spice")" | tee -a "$log"
      schematic_note
      record "$copy" pass startup.vbg_v 6 signoff sim signoff/tafra.toml startup -j "$cores" --corner tt,slow,fast --schematic --samples 0
    done
    ;;

  # R1: START-UP OVER MISMATCH SEEDS
  # The startup row has no samples, so the copy gets an extra row that holds every sample to the same bounds.
  seeds)
    copy=$out/copy
    fresh_copy "$copy"
    cat > "$copy/signoff/bgr_seeds.toml" <<EOF
include = "signoff/tafra.toml"

[[spec]]
name = "startup_seeds"
figure = "startup.vbg_v"
min = 0.57
max = 0.63
unit = "V"
samples = $samples
at = {ramp = [1.0e-7, 1.0e-3]}
about = "core output 20 us after a supply ramp, every mismatch sample"
EOF
    echo "core: extracted from the drawn layout" | tee -a "$log"
    record "$copy" pass startup.vbg_v $((2 + 2 * samples)) signoff sim signoff/bgr_seeds.toml startup -j "$cores" --corner tt --samples "$samples"
    ;;

  # R2: DRIFT WITH THE FIRST-CUT AND THE CHOSEN R2/R1
  ratio)
    netlist=build/xschem/bgr_core.spice
    r1=$(length_of $netlist XR1)
    r2=$(awk -v a="$(length_of $netlist XR2A)" -v b="$(length_of $netlist XR2B)" 'BEGIN { print a + b }')
    chosen=$(awk -v r1="$r1" -v r2="$r2" 'BEGIN { printf "%.3f", r2 / r1 }')
    for ratio in 9.5 "$chosen"; do
      copy=$out/ratio_$ratio
      fresh_copy "$copy"
      factor=$(awk -v ratio="$ratio" -v chosen="$chosen" 'BEGIN { print ratio / chosen }')
      scale_length "$copy/build/xschem/bgr_core.spice" '^XR2[ABCD]$' "$factor"
      rejoin_core "$copy"
      echo "R2/R1 $ratio (drawn lengths, end resistance left out)" | tee -a "$log"
      schematic_note
      expect=pass
      [ "$ratio" = "$chosen" ] || expect=miss
      record "$copy" "$expect" drift.ppm_per_c 3 signoff sim signoff/tafra.toml drift -j "$cores" --corner tt,slow,fast --schematic
    done
    ;;

  # R3 AND R4: MISMATCH ONE DEVICE GROUP AT A TIME
  groups)
    echo "npn13G2 instances in bgr_core: $(grep -c ' npn13G2 ' build/xschem/bgr_core.spice)" | tee -a "$log"
    echo "npn13G2 instances in bgr_startup: $(grep -c ' npn13G2 ' build/xschem/bgr_startup.spice)" | tee -a "$log"
    for group in hbt all mos res; do
      copy=$out/$group
      fresh_copy "$copy"
      case $group in
        hbt) freeze "$copy" ' sg13_lv_[np]mos '; freeze "$copy" ' rppd '; freeze "$copy" ' cap_cmim ' ;;
        mos) freeze "$copy" ' npn13G2 '; freeze "$copy" ' rppd '; freeze "$copy" ' cap_cmim ' ;;
        res) freeze "$copy" ' npn13G2 '; freeze "$copy" ' sg13_lv_[np]mos '; freeze "$copy" ' cap_cmim ' ;;
      esac
      rejoin_core "$copy"
      echo "mismatch on for: $group, $samples samples" | tee -a "$log"
      schematic_note
      record "$copy" pass mismatch.vref_v "$samples" signoff sim signoff/tafra.toml mismatch -j "$cores" --corner tt --samples "$samples" --schematic
    done
    ;;
esac

echo "log: $log"
if [ "$failures" -ne 0 ]; then
  echo "$failures of $calls signoff calls failed" | tee -a "$log" >&2
  exit 1
fi
echo "$calls of $calls signoff calls ended as expected" | tee -a "$log"
