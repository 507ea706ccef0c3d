#!/bin/bash
# Development loop run with a mix of behavioural and transistor blocks
# usage: dev/run_loop.sh CORNER_HEADER "BLOCKS_BEHAVIOURAL" [TAG]
# Example: dev/run_loop.sh /tmp/numira_headers/tt_025C_1v80.spice "pfd cp vco div2 divn outbuf bias" all_behavioural
set -euo pipefail
header=$1
behavioural=" $2 "
tag=${3:-dev}
work=build/dev/$tag
mkdir -p "$work"
netlist=$work/cells.spice
: > "$netlist"

# Collect each block from its behavioural or transistor source
for block in bias pfd cp filter vco div2 divn outbuf; do
  if [[ $behavioural == *" $block "* ]]; then
    cat dev/behavioural/numira_$block.spice >> "$netlist"
  else
    cat circuits/numira_$block.spice >> "$netlist"
  fi
done

vdd=$(awk '/^\.param vdd=/{sub(/.*=/, ""); print}' "$header")
export SIGNOFF_HEADER=$(realpath "$header") SIGNOFF_NETLIST=$(realpath "$netlist")
export SIGNOFF_DIR=$(realpath "$work") SIGNOFF_VDD=$vdd SIGNOFF_CORNER=dev-$tag
python3 benches/loop.py loop
