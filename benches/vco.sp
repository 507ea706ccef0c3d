Numira ring VCO tuning bands

* feed the supply and the ring bias
* The ring takes its current from the bias block, so the bands move with res_high_po as in the loop.
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias

* drive run, vctrl and the band bits
vrun run 0 pwl(0 0 0.2n {vdd})
vctrl vctrl 0 0.8
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

* load the ring with the divider clock input
* The bias filters are bypassed, because each run starts the ring and the chip starts it only
* with the bypass closed. The filtered lines then sit at the DC values that lock also sees.
xvco vdd 0 run 0 vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out numira_vco
cload out 0 10f

.csparam vsupply={vdd}
.option method=trap noinit

.control
set num_threads=1
let half = vsupply/2
let flow = vector(16)
let fhigh = vector(16)
let failed = 0

* sweep every code at both ends of the control range
let code = 0
while code lt 16
  alter vband0 dc = vsupply*(floor(code/1) % 2)
  alter vband1 dc = vsupply*(floor(code/2) % 2)
  alter vband2 dc = vsupply*(floor(code/4) % 2)
  alter vband3 dc = vsupply*(floor(code/8) % 2)
  let stop = 14n + code*1n
  * Step at about 60 points a cycle of the fastest corner, so the slow bands run no finer than needed.
  let step = 10p*(1 + 0.15*code)
  foreach vc 0.80 1.25
    alter vctrl dc = $vc
    * Preset both crossings, because a failed meas leaves its vector as it was.
    setplot const
    let tfirst = -1
    let tlast = -1
    tran 4p $&stop 0 $&step
    meas tran tfirst when v(out)=$&half rise=1 td=4n > /dev/null
    meas tran tlast when v(out)=$&half rise=6 td=4n > /dev/null
    if tfirst lt 0 or tlast le tfirst
      echo "error: no oscillation at code $&code, vctrl $vc"
      let failed = 1
      let freq = 0
    else
      let freq = 5/(tlast - tfirst)/1e6
    end
    if $vc lt 1
      let flow[code] = freq
    else
      let fhigh[code] = freq
    end
    setplot const
    destroy all
  end
  let fromfreq = flow[code]
  let tofreq = fhigh[code]
  echo "band $&code: $&fromfreq to $&tofreq MHz"
  let code = code + 1
end

if failed gt 0
  echo "error: a frequency could not be measured"
  quit 1
end

* find the least overlap of adjacent codes, as a share of the narrower span
let worst = 1e9
let code = 0
while code lt 15
  let spanfast = fhigh[code] - flow[code]
  let spanslow = fhigh[code + 1] - flow[code + 1]
  let narrow = spanfast
  if spanslow lt spanfast
    let narrow = spanslow
  end
  let share = 100*(fhigh[code + 1] - flow[code])/narrow
  if share lt worst
    let worst = share
  end
  let code = code + 1
end

* report the figures
let fmin = flow[15]
let fmax = fhigh[0]
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&worst"
.endc

.end
