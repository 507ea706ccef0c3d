Numira pump preset settling and idle leakage

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
cwring nbias_ring 0 20f
cwpring pbias_ring 0 20f

* run the pump with its switches at rest, as the PFD's reset holds them in preset and standby
venable enable 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* drive preset through an inverter pair, rising at 20 ns
vpresetsrc presetsrc 0 pwl(0 0 20n 0 20.1n {vdd})
xpreset_p1 preset_mid presetsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset_n1 preset_mid presetsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreset_p2 preset preset_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset_n2 preset preset_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump into the filter, which starts empty
xcp vdd 0 enable up upb dn dnb nbias_cp preset vmid vctrl numira_cp
xfilter vctrl 0 numira_filter
.ic v(vctrl)=0 v(xfilter.nzero)=0

* hold two idle pumps at the ends of the control range for their leakage
vpreset_off preset_off 0 0
vhold_low hold_low 0 0.8
vhold_high hold_high 0 1.25
xcp_low vdd 0 enable up upb dn dnb nbias_cp preset_off vmid hold_low numira_cp
xcp_high vdd 0 enable up upb dn dnb nbias_cp preset_off vmid hold_high numira_cp

.option method=gear
.csparam vsupply={vdd}

.control
set num_threads=1

* settle from an empty filter
tran 1n 2u 0 2n
let error = abs(v(vctrl) - v(vmid))
let late = time*(error gt 5m)
let settled = vecmax(late) - 20n
let error = abs(v(xfilter.nzero) - v(vmid))
let late = time*(error gt 5m)
let charged = vecmax(late) - 20n
let final = v(vctrl)[length(time) - 1] - v(vmid)[length(time) - 1]
if settled ge 1.9u
  echo "error: vctrl did not settle within 5 mV of vmid"
  quit 1
end
let settle_ns = settled*1e9
let charge_ns = charged*1e9
let final_mv = final*1e3
echo "settle_ns = $&settle_ns"
echo "zero_settle_ns = $&charge_ns"
echo "preset_error_mv = $&final_mv"

* report the idle leakage into out, positive into the pump
let leak_low = -i(vhold_low)[0]*1e9
let leak_high = -i(vhold_high)[0]*1e9
echo "leak_low_na = $&leak_low"
echo "leak_high_na = $&leak_high"
.endc

.end
