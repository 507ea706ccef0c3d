#!/bin/bash
# Ring frequency settling at a fixed band and vctrl
# usage: dev/plate_settling.sh CORNER_HEADER [BAND] [VCTRL] [TAG]
# CORNER_HEADER is the corner part of a deck that signoff sim wrote (run.sp up to its cells
# include), for example of the vco bench at ss_125C_1v71.
set -euo pipefail
header=$(realpath "$1")
band=${2:-0}
vctrl=${3:-1.1034}
tag=${4:-plate}
work=build/dev/$tag
mkdir -p "$work"
cat circuits/numira_bias.spice circuits/numira_vco.spice circuits/numira_div2.spice > "$work/cells.spice"
vdd=$(awk '/^\.param vdd=/{sub(/.*=/, ""); print}' "$header")

# Write the deck
bits=""
for bit in 0 1 2 3; do
  level=0
  if (( band >> bit & 1 )); then level=$vdd; fi
  bits+="vband$bit band$bit 0 $level"$'\n'
done
cat > "$work/plate.sp" <<DECK
* Numira ring settling at band $band, vctrl $vctrl V
.include $header
.include cells.spice
vsup vdd 0 $vdd
vdriver vdriver 0 $vdd
vrunsrc runsrc 0 pwl(0 $vdd 0.2n $vdd 0.25n 0)
xrunp run runsrc vdriver vdriver sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunn run runsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vctrl vctrl 0 $vctrl
$bits
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
* bias filters bypassed, as in the search whose counts this settling feeds
xvco vdd 0 run 0 vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out numira_vco
xdiv2 vdd 0 out div divb numira_div2
cdivn div 0 10f
.option method=trap
.save v(out) v(nbias_ring) v(xvco.n1) v(xvco.bank1_0) v(xvco.bank1_3)
.control
set num_threads=1
tran 5p 2.1u 0 16p
let half = $vdd/2
let failed = 0

* Measure frequency and plate offset over windows of 50 cycles
foreach first 10 100 300 1000 1700 2300
  let last = \$first + 50
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=\$&half rise=\$first
  meas tran tb when v(out)=\$&half rise=\$&last
  if ta lt 0 or tb le ta
    echo "error: no edges for cycles \$first to \$&last"
    let failed = 1
  else
    let freq = 50/(tb - ta)/1e6
    meas tran node avg v(xvco.n1) from=\$&ta to=\$&tb
    meas tran plate avg v(xvco.bank1_3) from=\$&ta to=\$&tb
    let offset = 1000*(plate - node)
    echo "cycles \$first to \$&last: start \$&ta s, \$&freq MHz, plate of bit 3 minus node \$&offset mV"
  end
end

* Measure the ripple on nbias_ring once settled
meas tran biasmax max v(nbias_ring) from=1.5u to=2u
meas tran biasmin min v(nbias_ring) from=1.5u to=2u
let ripple = 1000*(biasmax - biasmin)
echo "nbias_ring ripple = \$&ripple mV peak to peak"
if failed gt 0
  quit 1
end
.endc
.end
DECK

echo "running $work/plate.sp"
cd "$work" && ngspice -b plate.sp 2>&1 | tee plate.log | grep -E "^cycles|ripple|error" 
