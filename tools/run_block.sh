#!/usr/bin/env bash
# Run a block testbench at one corner, outside signoff.
# usage: tools/run_block.sh DECK [CORNER]
# CORNER is tt, ss, ff or a crossing of tools/models_header.py.
# The deck names the cells that it needs on a line '* cells: ladder agg3'.
# Includes relative to the project (cells/, benches/) are made absolute, so a
# sign-off deck with a cells line runs here too.
set -euo pipefail

deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .spice)
run="$root/build/blocks/$name.$corner"

# prepare the run folder
make -s -C "$root" "build/models/$corner.spice"
mkdir -p "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"
{
  head -n 1 "$root/$deck"
  echo ".include $root/build/models/$corner.spice"
  for cell in $(sed -n 's/^\*[[:space:]]*cells:[[:space:]]*//p' "$root/$deck"); do
    echo ".include $root/cells/$cell.spice"
  done
  tail -n +2 "$root/$deck" | sed -E "s#^([[:space:]]*\.include[[:space:]]+)(cells|benches)/#\1$root/\2/#"
} > "$run/run.sp"

# simulate
echo "run_block: $name at $corner in $run"
cd "$run"
ngspice -b run.sp 2>&1 | tee run.log
