#!/bin/bash
# Ring frequency after a vctrl step
# usage: dev/ring_step.sh CORNER_HEADER [BAND] [VCTRL] [STEP] [REVISION] [TAG]
# CORNER_HEADER is the corner part of a deck that signoff sim wrote, as for plate_settling.sh.
# REVISION takes the bias and ring from that commit (bd145da for the first release's ring).
set -euo pipefail
header=$(realpath "$1")
band=${2:-1}
vctrl=${3:-0.9395}
step=${4:-0.067}
revision=${5:-}
tag=${6:-ring_step${revision:+_$revision}}
work=build/dev/$tag
mkdir -p "$work"

# Collect the cells
if [[ -n $revision ]]; then
  git show "$revision:circuits/numira_bias.spice" > "$work/cells.spice"
  git show "$revision:circuits/numira_vco.spice" >> "$work/cells.spice"
else
  cat circuits/numira_bias.spice circuits/numira_vco.spice > "$work/cells.spice"
fi
cat circuits/numira_div2.spice >> "$work/cells.spice"
vdd=$(awk '/^\.param vdd=/{sub(/.*=/, ""); print}' "$header")

# Wire the ring as its revision has it
# The filters go in at 40 ns, after the ring has started with them bypassed, as in the loop.
if grep -q "^\.subckt numira_vco .*filter_enable" "$work/cells.spice"; then
  bias="xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias"
  ring="xvco vdd 0 run filter_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out numira_vco"
  filters="vfilter filter_enable 0 pwl(0 0 40n 0 40.1n $vdd)"
else
  bias="xbias vdd 0 vdd nbias_cp nbias_ring vmid numira_bias"
  ring="xvco vdd 0 run vctrl nbias_ring vmid band0 band1 band2 band3 out numira_vco"
  filters=""
fi
bits=""
for bit in 0 1 2 3; do
  level=0
  if (( band >> bit & 1 )); then level=$vdd; fi
  bits+="vband$bit band$bit 0 $level"$'\n'
done
high=$(python3 -c "print($vctrl + $step)")

# Write the deck
cat > "$work/step.sp" <<DECK
* Numira ring frequency after a vctrl step, band $band, $vctrl V and $step V
.include $header
.include cells.spice
vsup vdd 0 $vdd
vrun run 0 pwl(0 0 2n 0 2.1n $vdd)
vctrl vctrl 0 pwl(0 $vctrl 80n $vctrl 80.3n $high 170n $high 170.3n $vctrl)
$filters
$bits
$bias
$ring
xdiv2 vdd 0 out div divb numira_div2
cdivn div 0 12f
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 260n 0 15p
wrdata step.dat v(out)
.endc
.end
DECK

echo "running $work/step.sp"
(cd "$work" && ngspice -b step.sp > step.log 2>&1) || { echo "ngspice failed, see $work/step.log"; exit 1; }

# Measure each cycle's frequency against the levels before and after each step
python3 - "$work/step.dat" "$vdd" "$step" <<'PY'
import sys
import numpy as np
sys.path.insert(0, ".")
from numira import measure

time, data = measure.read_wrdata(sys.argv[1], ["v(out)"])
edges = measure.crossings(time, data["v(out)"], float(sys.argv[2]) / 2, rising=True)
middle = (edges[1:] + edges[:-1]) / 2
freq = 1 / np.diff(edges)
levels = [freq[(middle > start) & (middle < start + 20e-9)].mean() for start in (60e-9, 150e-9, 240e-9)]
print(f"ring at {levels[0] / 1e6:.2f} MHz, {levels[1] / 1e6:.2f} MHz after the step, "
      f"{(levels[1] - levels[0]) / float(sys.argv[3]) / 1e6:.0f} MHz/V")
for name, start, before, after in (("up", 80e-9, levels[0], levels[1]), ("down", 170e-9, levels[1], levels[2])):
    inside = (middle > start) & (middle < start + 70e-9)
    share = (freq[inside] - before) / (after - before)
    reached = [f"{(middle[inside][np.argmax(share >= goal)] - start) * 1e9:.2f}" for goal in (0.5, 0.9, 0.98)]
    lost = np.sum((1 - share) * np.diff(edges)[inside]) * (after - before) / ((after + before) / 2)
    print(f"step {name}: 50, 90 and 98 % of the change at {', '.join(reached)} ns, "
          f"{abs(lost) * 1e12:.0f} ps of phase lost against an instant change")
PY
