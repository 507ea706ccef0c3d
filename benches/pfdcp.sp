Numira PFD and pump static phase offset

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
cwring nbias_ring 0 20f
cwpring pbias_ring 0 20f

* reference and feedback sources
* Each run has one edge of each clock, and alter moves the edges between runs.
vrefsrc refsrc 0 pulse(0 {vdd} 1.2n 100p 100p 9.9n 20n)
vfbsrc fbsrc 0 pulse(0 {vdd} 1.2n 100p 100p 9.9n 20n)

* enable source, high from the start unless a run raises it
venablesrc enablesrc 0 pwl(0 {vdd} 1 {vdd})
xenable_p1 enable_mid enablesrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_n1 enable_mid enablesrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p2 enable enable_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_n2 enable enable_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PFD enable source, the loop's cp_enable
vpfdenablesrc pfdenablesrc 0 pwl(0 {vdd} 1 {vdd})
xpfdenable_p1 pfdenable_mid pfdenablesrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdenable_n1 pfdenable_mid pfdenablesrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfdenable_p2 pfd_enable pfdenable_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdenable_n2 pfd_enable pfdenable_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive both clocks through inverter pairs
xref_p1 ref_mid refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n1 ref_mid refsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p2 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p1 fb_mid fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n1 fb_mid fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p2 fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n2 fb fb_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PFD, pump and filter
vpreset preset 0 0
xpfd vdd 0 pfd_enable ref fb up upb dn dnb up_sense dn_sense numira_pfd
xcp vdd 0 enable up upb dn dnb nbias_cp preset vmid out numira_cp
vsense out vctrl 0
xfilter vctrl 0 numira_filter

* load the sense lines with three logic inputs and 100 um of route
cwup_pins up_sense 0 6f
cwup_route up_sense 0 10f
cwdn_pins dn_sense 0 6f
cwdn_route dn_sense 0 10f

* preset the filter to one end of the control range
.param vstart=0.8
.ic v(vctrl)={vstart} v(xfilter.nzero)={vstart}

* Start the PFD's trigger nodes high, as the last reset left them. They float between off
* devices at rest, and their leakage balance (1.1 V at ff and -40 C) is never reached
* between edges, yet it moved the offset by about 10 ps there.
.ic v(xpfd.up_trig)={vdd} v(xpfd.dn_trig)={vdd} v(xpfd.up_pass)={vdd} v(xpfd.dn_pass)={vdd}

* Start the replica and dump nodes at out. Without this hint gmin stepping costs about a
* second at every operating point.
.nodeset v(xcp.replica)={vstart} v(xcp.dump)={vstart}

* Let every step see the LTE in full and tighten the charge tolerance. With the defaults a
* step can straddle part of a pump pulse and move the charge by a tenth of a femtocoulomb.
.option method=trap trtol=1 chgtol=1e-17
.csparam vsupply={vdd}

.control
set num_threads=1
let half = vsupply/2
let period = 20n
let first = 1.2n
let settle = 500n
let stop = 4n

* Create every vector that must outlive a run here, in the const plot, because each
* tran opens a new plot and hides what was made in the last one.
let delay = 0
let dt = 0
let estimate = 0
let leak = 0
let edge = 0
let settled = 0
let finish = 0
let charge = 0
let upcurrent = 0
let downcurrent = 0
let chargelate = 0
let chargeearly = 0
let skew = 0
let offsets = vector(2)
let resets = vector(2)
let zones = vector(2)
let failed = 0
let stuck = 0

let side = 0
while side lt 2
  if side eq 0
    alterparam vstart=0.8
  else
    alterparam vstart=1.25
  end
  reset

  * measure the up current with the feedback 1 ns late
  * The flat part of a long pulse needs no fine steps, so these two runs take the default tolerances.
  option trtol=7 chgtol=1e-14
  let delay = first + 1n
  alter @vfbsrc[pulse] = [ 0 $&vsupply $&delay 100p 100p 9.9n $&period ]
  tran 10p $&stop 0 50p
  let from = first + 0.4n
  let to = first + 0.9n
  meas tran current avg i(vsense) from=$&from to=$&to
  let upcurrent = current
  let leak = i(vsense)[0]

  * measure the down current with the feedback 1 ns early
  let delay = first - 1n
  alter @vfbsrc[pulse] = [ 0 $&vsupply $&delay 100p 100p 9.9n $&period ]
  tran 10p $&stop 0 50p
  let from = first - 0.6n
  let to = first - 0.1n
  meas tran current avg i(vsense) from=$&from to=$&to
  let downcurrent = -current
  * A pump that gives no current on one side has no zero-charge delay within the period.
  let stuck = 0
  if upcurrent le 0
    echo "side $&side: no up current, offset set to half a period"
    let stuck = -1
  end
  if downcurrent le 0
    echo "side $&side: no down current, offset set to half a period"
    let stuck = 1
  end
  if stuck ne 0
    let upcurrent = 1
    let downcurrent = 1
  end
  echo "side $&side: up $&upcurrent A, down $&downcurrent A"

  * measure the charge with both edges together
  option trtol=1 chgtol=1e-17
  let delay = first
  alter @vfbsrc[pulse] = [ 0 $&vsupply $&delay 100p 100p 9.9n $&period ]
  tran 10p $&stop 0 50p
  meas tran cycle integ i(vsense) from=0 to=$&stop
  let charge = cycle + leak*(period - stop)
  echo "side $&side: charge $&charge C at zero delay, $&leak A between pulses"

  * read edge skew and reset width from that run
  let tref = -1
  let tfb = -1
  let uprise = -1
  let upfall = -1
  let dnrise = -1
  let dnfall = -1
  meas tran tref when v(ref)=$&half rise=1
  meas tran tfb when v(fb)=$&half rise=1
  meas tran uprise when v(up)=$&half rise=1
  meas tran upfall when v(up)=$&half fall=1
  meas tran dnrise when v(dn)=$&half rise=1
  meas tran dnfall when v(dn)=$&half fall=1
  if tref lt 0 or tfb lt 0 or uprise lt 0 or upfall lt 0 or dnrise lt 0 or dnfall lt 0
    echo "error: PFD edges not found at side $&side"
    let failed = 1
  end
  let lastrise = uprise
  if dnrise gt uprise
    let lastrise = dnrise
  end
  let firstfall = upfall
  if dnfall lt upfall
    let firstfall = dnfall
  end
  let resets[side] = (firstfall - lastrise)*1e12
  let skew = tfb - tref

  * estimate the zero-charge delay by one linear step
  if charge gt 0
    let estimate = -charge/upcurrent
  else
    let estimate = -charge/downcurrent
  end

  * run 10 ps either side of the estimate
  let delay = first + estimate + 10p
  alter @vfbsrc[pulse] = [ 0 $&vsupply $&delay 100p 100p 9.9n $&period ]
  tran 10p $&stop 0 50p
  meas tran cycle integ i(vsense) from=0 to=$&stop
  let chargelate = cycle + leak*(period - stop)
  let delay = first + estimate - 10p
  alter @vfbsrc[pulse] = [ 0 $&vsupply $&delay 100p 100p 9.9n $&period ]
  tran 10p $&stop 0 50p
  meas tran cycle integ i(vsense) from=0 to=$&stop
  let chargeearly = cycle + leak*(period - stop)

  * interpolate the zero and move both charges onto it with the pump's own currents
  * The estimate is within a few picoseconds, so the move is a small first-order correction.
  * Where the two runs do not bracket a zero, the estimate stands and both errors stay large.
  let dt = estimate
  if chargelate gt 0 and chargeearly lt 0
    let dt = estimate - 10p + 20p*(-chargeearly)/(chargelate - chargeearly)
  else
    echo "side $&side: no zero within 10 ps of the estimate"
  end
  let chargelate = chargelate + upcurrent*(dt - estimate)
  let chargeearly = chargeearly + downcurrent*(dt - estimate)

  * check that the pump reaches the operating point from enable
  * The operating point also accepts an unstable balance of the replica loop, so one run
  * starts with the pump off, settles for 500 ns and repeats the zero-delay edges. The PFD
  * is enabled halfway, because cp_enable closes the loop only after the pump has run with
  * the PFD in reset. The current of the last nanosecond before the edges is taken off,
  * because the pump is still settling slowly then. Where this charge disagrees with the
  * operating point's by more than 100 ps of pump current, the zero is taken from this run.
  let edge = first + settle
  let rise = 1n
  let risen = 1.1n
  let close = settle/2
  let closed = close + 0.1n
  alter @venablesrc[pwl] = [ 0 0 $&rise 0 $&risen $&vsupply ]
  alter @vpfdenablesrc[pwl] = [ 0 0 $&close 0 $&closed $&vsupply ]
  alter @vrefsrc[pulse] = [ 0 $&vsupply $&edge 100p 100p 9.9n $&period ]
  alter @vfbsrc[pulse] = [ 0 $&vsupply $&edge 100p 100p 9.9n $&period ]
  let finish = settle + stop
  tran 10p $&finish 0 1n
  let from = settle
  let to = edge - 0.1n
  meas tran idle integ i(vsense) from=$&from to=$&to
  meas tran cycle integ i(vsense) from=$&from to=$&finish
  let settled = cycle - idle*stop/(to - from) + leak*period
  echo "side $&side: charge $&settled C at zero delay after enable"
  if abs(settled - charge) gt 100p*(upcurrent + downcurrent)/2
    echo "side $&side: the operating point is not the state reached from enable"
    if settled gt 0
      let dt = -settled/upcurrent
    else
      let dt = -settled/downcurrent
    end
  end
  alter @venablesrc[pwl] = [ 0 $&vsupply 1 $&vsupply ]
  alter @vpfdenablesrc[pwl] = [ 0 $&vsupply 1 $&vsupply ]
  alter @vrefsrc[pulse] = [ 0 $&vsupply $&first 100p 100p 9.9n $&period ]
  let offsets[side] = -(dt + skew)*1e12
  let errorlate = abs(chargelate/(upcurrent*10p) - 1)
  let errorearly = abs(-chargeearly/(downcurrent*10p) - 1)
  let zones[side] = 100*errorlate
  if errorearly gt errorlate
    let zones[side] = 100*errorearly
  end
  if stuck ne 0
    let offsets[side] = stuck*period/2*1e12
    let zones[side] = 100
  end
  echo "side $&side: zero at $&dt s, charge $&chargelate C at +10 ps, $&chargeearly C at -10 ps"

  let side = side + 1
end

if failed gt 0
  echo "error: a PFD edge could not be measured"
  quit 1
end

* report the worse end
let low = offsets[0]
let high = offsets[1]
echo "offset_low_ps = $&low"
echo "offset_high_ps = $&high"
let worst = low
if abs(high) gt abs(low)
  let worst = high
end
let reset = resets[0]
if resets[1] gt reset
  let reset = resets[1]
end
let zone = zones[0]
if zones[1] gt zone
  let zone = zones[1]
end
echo "offset_ps = $&worst"
echo "reset_ps = $&reset"
echo "dead_zone_pct = $&zone"
.endc

.end
