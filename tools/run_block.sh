#!/usr/bin/env bash
# Run a block testbench at one corner, outside signoff.
# usage: tools/run_block.sh DECK [tt|ss|ff]
# The deck names the cells that it needs on a line '* cells: ladder agg3'.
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
  tail -n +2 "$root/$deck"
} > "$run/run.sp"

# simulate
echo "run_block: $name at $corner in $run"
cd "$run"
ngspice -b run.sp 2>&1 | tee run.log
