Design notes
============

Each note records a design failure met on the way, its cause and the fix. The runs named are
block test benches at the corner given, on schematics unless a note names the extracted layout.

Bias
----

Bad model bin at the slow corner
   A pfet_01v8 of 0.42/20 stopped ngspice at ss_125C_1v71 with "Pclm is not positive". The
   start-up pull-up is now two 0.42/8 devices in series.

No headroom in the mirror at 1.71 V
   pfet_01v8 needs about 1.3 to 1.4 V of source-gate voltage at 10 uA, so the mirror ran out
   of headroom at 1.71 V. The mirror uses pfet_01v8_lvt 8/2 units and the follower was widened
   to lower its gate-source voltage.

Start-up device left on at the fast corner
   With one long pull-up and a 1/2 sense device, the start-up node sat at 0.64 V at
   ff_n40C_1v89, so the kick device kept leaking current into the core. Two pull-ups in series
   and a sense device of twice the width release it fully.

Overshoot at enable
   A 0.42/1 kick device overshot nbias_cp by 49 % at typical and drove vmid to 1.58 V. A 0.42/8
   kick keeps the overshoot under 19 % at every corner, at the cost of about 60 ns of start-up.

Bandgap output copy in another model bin
   The first bandgap copied its branch current into vmid through one 80/4 pfet against 8/4
   branch devices. The two widths fall in different model bins, so the copy ratio read 10.12 at
   ss and 9.92 at ff and vmid spread over 1.009 to 1.045 V. Ten repeated 8/4 units gave 9.91 to
   9.92 at every corner. The built copy is four 8/4 units, and every mirror unit of the
   bandgap and its amplifier's load is the same 8/4 device.

Bandgap amplifier waited for the core
   With its tail mirrored from nbias_cp, the amplifier did nothing until the core was up (0.3 to
   0.5 us), the start-up kick pulled the mirror gate to 0.5 V meanwhile, and vmid rose to 1.6 V
   and took 1.2 to 1.7 us to come back within 1 mV. A mirror unit of the bandgap's own now feeds
   the tail, so the amplifier runs as soon as the bandgap carries current.

Start-up kick against the sense threshold
   With a 0.42/2 kick and 1 : 24 pnps, the kick and the vmid sense device cycled at ss, −40 °C,
   1.71 V, where the sense needs about 0.8 V of gate. vmid rang for 1 us and settled within 1 mV
   only after 1.92 us. A 0.42/4 kick moves the mirror gate slowly enough that the amplifier takes
   over on the first pass, and vmid settles within 1 mV in 0.8 to 1.2 us at ss and ff.

Start-up kick overshoot with the ring's load
   In the cold start with the ring and pump on the bias, the 0.42/4 kick still drove vmid 80 mV
   past its final value 0.11 us after enable at ff, −40 °C (16.7 mV at ss), where the bandgap
   alone showed 14 mV. A 0.42/8 kick removes the overshoot in the bandgap's own transient and
   keeps its settling within 1.25 us at ss and ff.

Core current fell at the slow, cold, low-R crossing
   At ss, −40 °C, 1.71 V with low R the 8/2 mirror diode needed 0.98 V of source-gate voltage,
   which left the core's followers no drain voltage, and the core's current fell 11 % below its
   value at 1.89 V. The old vmid was a copy of that current and fell with it, which hid the
   drop from the ring. With vmid from the bandgap, band_drift read −2.62 % at
   ss_125C_1v71_rclow (drift bench on 602260d). Mirror units of 16/2 (64/2 for the ring line)
   and followers of 32/0.5 keep the core regulated. The drop there is now 3.2 % and band_drift
   reads +1.25 % (drift bench on 7ceda88). Nominal currents rise by about 1.5 %.

Branch mirror mismatch sets vmid's spread
   In the bandgap 1 % of current mismatch between the two branch mirrors moves vmid by 14 mV,
   because the error current lands on the PTAT node. With 8/4 units the kit's mismatch gives
   vmid a sigma of 13.6 to 19.6 mV over the corners and extremes (30 samples a corner, scratch
   deck), so three sigma leaves 0.99 to 1.04 V. Source degeneration of 25 kohm on every mirror
   unit and a 40/4 input pair cut the sigma at tt to 11.6 mV in a trial, which is still too
   wide. This is open (see the review of the bandgap for vmid).

Divide-by-2 and output buffer
-----------------------------

Slow rising edge of the TSPC toggle
   With a 0.42/0.42 latch and a strong output pull-down, the true output fell 34 ps after the
   clock but rose 84 ps after it, and the divided clock came out at 52.3 % duty. A stronger
   cross-coupled pair, a lighter pull-down stack and a larger pull-up make both edges of the
   merged node equal within 1 ps at typical.

Skew in the output buffer
   With P/N = 2 in every stage, rising edges were delayed about 26 ps more than falling ones.
   Raising every ratio together did little, because the second stage drives the third stage's
   large PMOS gate. The ratios of stages 2 and 3 were set separately by sweep, and the last
   stage's for equal spine edges.

Wire loads moved the duty cycle
   Adding the wire estimates and splitting devices into fingers moved the spine's duty cycle
   by −0.4 %. The third stage's PMOS was trimmed from 9.3 to 8.5 um a finger to centre it.

Phase-frequency detector
------------------------

Slow, partial output pulses
   In the first cut one inverter drove the pass gate, the complement inverter and the reset
   gate. up took 197 ps to rise and, with a 189 ps reset, the shortest pulse reached only 88 %
   of the supply, while upb lagged by 18 to 31 ps. The trigger node now has separate drivers:
   a tap inverter for upb and the reset, and a large driver with a pass gate for up.

Armed node leaking with a stopped clock
   With fb held high for 2 us at ss_125C_1v71, the floating armed node rose to 0.71 V and the
   trigger node began to droop, which would give a false dn pulse after a few microseconds. A
   weak keeper on the armed node holds it below 0.2 mV, for about 3 uA and 5 ps of reset width.

Ring oscillator
---------------

Transconductor in triode
   A pfet_01v8 diode of l = 0.5 needed 1.12 V of source-gate voltage at 10 uA, which left the
   vctrl transconductor with 0.1 V across it. The current sum is now a wide pfet_01v8_lvt
   diode, which leaves 0.50 V at ss_125C_1v71 with vctrl at 1.25 V.

Weak, band-dependent control with per-stage starving
   With a current source and sink in every stage, the starve devices sat in triode and each
   stage's inner node fed the output from stored charge. A band moved 3.7 % over the control
   range at code 0 and 7.6 % at code 15. The three stages now share one source and one sink,
   and Kvco/f is the same within 4 % over all 16 bands.

Frequency measurement window too short for the lowest bands
   The first vco bench ran out of simulated time below about 450 MHz. Its window is now 14 ns
   plus 1 ns a code, which measures down to about 200 MHz, and a failed measurement ends the
   run with an error instead of leaving an old value.

Crossings of the corners
   At ss, -40 C and 1.71 V the highest band reaches 1198.8 MHz, and at ff, 125 C and 1.71 V
   the lowest reaches 614.3 MHz, so both crossings miss (plain ngspice runs of the vco bench
   with edited corner headers). The lvt transconductor's threshold moves the ring current by
   about 15 % between them. Covering both needs about 13 % more tuning ratio, which with a
   4-bit binary bank would cut the top overlap at ss_125C_1v71 to about 8 %. The case stands
   in the pending list.

Charge pump
-----------

No model bin for a short lvt PMOS
   pfet_01v8_lvt at l = 0.15 gave "could not find a valid modelname", because its shortest
   length is 0.35 um. Every lvt PMOS of the pump is at least 0.35 um long.

Transient aborted in the pump bench
   A 20 ps maximum step gave "Timestep too small" at a pulse breakpoint, and a 0 V sense
   source in series with the filter capacitor rang under the trapezoidal method. The bench
   now takes charge from the capacitor voltages and uses a 10 ps maximum step.

Leakage into vctrl when disabled
   The first cut leaked 2 to 3.6 nA into out at ss_125C_1v71, through an lvt enable switch on
   the drain side and then a 0.15 um one on the supply side. The up enable switch is now a
   standard 16/0.35 device on the supply side and the down one a standard 4/0.35 device, which
   leaves 1.3 to 1.4 nA, about 1.1 mV of droop in 20 us on the filter.

Band reach after temperature and supply drift
   A second review asked whether a band chosen at one temperature and supply keeps lock when
   they move. Ring runs at a fixed band and vctrl (numira_vco with numira_bias, loaded by
   numira_div2, plain ngspice outside CI, target 1100 MHz):

   .. list-table::
      :header-rows: 1

      * - Search at
        - Band, lock voltage
        - Moved to
        - Drift
        - 1100 MHz still reached
      * - ss, 25 C, 1.89 V
        - 0, 0.917 V
        - 125 C, 1.89 V
        - +5.5 %
        - yes, 7 mV above 0.80 V
      * - ss, 25 C, 1.89 V
        - 0, 0.917 V
        - 25 C, 1.71 V
        - −6.4 %
        - yes, at 1.041 V
      * - ff, 125 C, 1.71 V
        - 6, 1.006 V
        - −40 C, 1.71 V
        - −12.0 %
        - no, needs about 1.265 V
      * - ff, 125 C, 1.71 V
        - 6, 1.006 V
        - −40 C, 1.89 V
        - −5.9 %
        - yes, at 1.125 V

   A band reaches about ±11.5 % from its centre at ss and ±9.3 % at ff, while the worst
   budget, half the largest step plus the drift, is 13 to 14 % at ss and up to 17 % at ff.
   The fix needs more reach a band, finer steps, a ring with less temperature drift at fixed
   vctrl, or a new search when temperature or supply moves. The case stands in the pending
   list until the model can run it.

Static phase offset from the PFD's output edges
   The first closed transistor loop at typical settled with the feedback edge about 50 ps
   ahead of the reference (loop bench at tt_025C_1v80), while the same loop with a
   behavioural pump settled at +2 ps. A bench of the bias, PFD, pump and filter, with the
   feedback delay swept for zero net charge, showed +2.9 fC a cycle of extra up charge at zero
   error. up and dn were driven through a pass gate, so their edges were slow, and their reset
   edge came 35 to 40 ps before that of upb and dnb. The pump's NMOS switch to out turned off
   before its dump switch turned on, the switch node sagged, and the dump node refilled it,
   which cut the down charge by about 3 fC a cycle. The pass gate now sits ahead of a final
   inverter that copies the complement inverter, so each output pair leaves equal inverters
   with equal loads. The offset on that bench is now +0.7 to +3.4 ps at typical over 0.80 to
   1.25 V, +5.5 ps at ss_125C_1v71 and −2.1 ps at ff_n40C_1v89. It moves by about twice any
   skew between up and upb, so the layout must match those wires.

Fast-corner floor too close to 600 MHz with the real bias
   The ring was first sized with an ideal 10 uA reference in its bench. The bias block
   tracks 1/R of res_high_po and gives 19 % more current at ff_n40C_1v89, which lifted the
   lowest band there from 520 to 571.7 MHz, 4.7 % under 600 MHz against the 5 % aimed at
   (vco bench with the bias block). The vco bench now takes the ring's current from the bias
   block, as the loop does, and the bank unit grew from 1.94 to 1.98 um a side. The lowest
   band at the fast corner is now 555.9 MHz and the highest at the slow corner 1275.4 MHz,
   with the least overlap 28.7 % at the slow corner.

Ring oscillator, second release
-------------------------------

Bank plates pumping up while off
   An off bottom plate floated and pumped up over microseconds, which moved the ring by 1 % at
   fixed vctrl (ss_125C_1v71). While a bit is off, a minimum nfet gated by the bit's
   complement now ties the plate to its own ring node, so the plate carries no DC voltage and
   the device adds only its junction. The 2.1 us run of ``dev/plate_settling.sh`` at ss,
   125 C, 1.71 V, band 0, vctrl held at 1.1034 V, reads 1202.41 MHz over cycles 10 to 60 and
   1201.85 to 1201.87 MHz from cycle 100 to 2350, within 0.002 % after 100 ns.

Transconductor referenced to ground
   The first ring drove a degenerated lvt device from vctrl against ground, so the lvt
   threshold moved the ring current by about 15 % between the crossings. A split-tail
   degenerated pair now compares vctrl with vmid, and the current at vctrl = vmid comes from
   the bias alone. Each side has its own tail, so the degeneration carries no current at
   balance and costs no headroom at 0.80 V.

Ring source out of saturation at 1.71 V
   The running ring needs 1.27 to 1.33 V at -40 C, which left the l = 0.5 lvt source 0.38 to
   0.44 V. Fed from an ideal reference, the ring then moved +6 % from 1.71 to 1.89 V and +17 %
   from -40 to 125 C, against +5 % and 0 % with an ideal current. A wide-swing cascode mirror
   (20/1 devices with 20/0.5 cascodes) brought the figures to about +1.2 % and +9 %.

Slow cascode bias after a ring start
   A start pulls ringtop down by about 0.35 V, and with it pcas through the cascodes'
   gate-drain capacitance. With a 10 uA diode, pcas recovered with a time constant near 10 ns
   and the frequency crept by 1 % over 30 cycles. The cascode bias now draws six bias units.

Short ring runs read the start-up
   The first drift bench measured two cycles right after each start from rest and read band 2
   at 125 C and 1.89 V as 1295 MHz, against 1083 MHz in a long run (tt). The bench now starts
   each transient from the stalled ring's operating point with a 0.1 ns stop pulse and steps
   through the bands, and it agrees with long runs within 0.1 to 0.3 %. Its windows hold one
   cycle more than they measure, because the first edge after a band change can come a cycle
   late.

Thin band reach at the slow corner
   With Kvco/f at 0.52 /V the slow corner kept only +0.30 % of reach (N = 22, band 1,
   searched at -40 C and 1.89 V, run at 1.71 V). The supply step costs about 2.5 % there.
   Lowering the degeneration from 9.5 to 8 kohm raised Kvco/f to about 0.58 /V at tt and the
   slow corner's reach to +1.39 %.

Bank margin with the real bias
   With the 1.98 um bank unit, ff at 125 C and 1.71 V reached 593.6 MHz on the lowest band,
   1.1 % under 600 MHz. The unit is now 2.04 um a side, which gives 567.8 MHz there.

Bias temperature coefficient left as it was
   The bias current falls about 9 % from -40 to 125 C with the resistor's coefficient, which
   already offsets the ring's own rise at constant current: band 0 drifts -0.1 % and band 15
   +3.4 % (tt, 1.71 V). The ring's coefficient depends on the band, so no single bias
   coefficient cancels both ends. Cascoding the bias's ring branch cut the supply term from
   3.1 to 2.2 % but lowered the ring current by 10 %, and it was taken out again.

Band switches stop ngspice
   With the cascoded ring, a band switch inside one transient stopped ngspice with "timestep
   too small" at ss, ff and tt, with 100 ps and 1 ns edges, in Gray order and with gear. The
   model fit now runs each band in a transient of its own and holds vctrl fixed, because the
   ring's current also settles over tens of nanoseconds after a vctrl step.

Loop run too long for CI
   The transistor loop of 0.3 us of settling and 1.8 us after the step did not finish within
   the bench's 50 minutes at any corner while the three corners ran beside other work. A 60 ns
   piece of the loop deck took 42 to 50 s of CPU for 3648 time points with this release's
   blocks, and 37 s with the first release's, so the new blocks add about 15 % and the rest is
   the load of the machine. The model, fitted at each corner, puts the largest error over the
   16 cycles before 1.2 us after the step at 12 ps (tt), 24 ps (ss) and 2 ps (ff) for first
   errors of 1.5 to 2.6 ns, so the run now stops 1.2 us after the step.

Ring bias for noise
-------------------

Devices past the model's range
   A 50/50 pfet_01v8_lvt as the pbias filter capacitor stopped ngspice at its first line
   (plowvt_model), because the kit's continuous models end at 20 um of length and 1000 um of
   width. The MOS capacitors are 20 um long, and the fixed unit stays at or under 1000 um.

Ring faster at the same current ratio
   With the current, the stage devices and the bank all 2.5 times release 1.0's, band 0 ran
   16 % fast and band 8 9 % fast (tt, vctrl at vmid), because the buffers, keepers and wires
   do not scale. Stage devices 3.1 times as wide restored the bands, but the stage term of the
   estimate rose from 3.5 to 4.5 ps at tt: their noise current grew about threefold while the
   stage sensitivity fell only 1.4 times. The stages are now twice release 1.0's, and a
   3.9 um MIM capacitor on each node sets band 0, which brought the stage term to 2.9 ps.

Bias core noise through the cascode bias
   With the lines filtered, the bias core's devices still made about 20 % of the ring
   source's noise over 1 to 10 MHz (ss, .noise split by device), through the cascode bias
   sink on the unfiltered nbias_ring. The sink now sits on the filtered line.

Sink weaker than the source at ff and 125 C
   With ringbot at 0.11 V the sink, mirrored 1.6 times the source, drew 619 uA against the
   source's 755 uA at ff, 125 C, 1.89 V, so it took a share in setting the current. The sink
   now copies a fifth of each part into a long diode and runs 2.5 times the source, and a
   1 pF capacitor holds ringbot against the stages' current pulses.

Sum mirror out of saturation at the top of the range
   The sum now carries only the pair's current, 85 to 320 uA over the control range, so at
   ss, 125 C and vctrl 1.15 V the source mirror had 0.248 V against 0.276 V of Vdsat. The
   estimate simulated there read 16.9 ps. The sum and source mirrors are 1.5 times wider and
   the cascode bias sits lower, which leaves 12 mV or more of margin at ss, -40 C, 1.25 V.

Ring start steps the filtered pbias line
   A stopped ring lets ringtop rise to vdd, so the fixed unit leaves saturation. When the ring
   started with the filters in, the unit's channel charge moved the pbias line by 14 mV at ss,
   125 C, and the ring ran 6 % fast for the filter's time constant. The chip starts the ring
   only with the bypass closed, but the tuning fit, the vco bench and the divider bench start
   it in every run. A park switch now carries the source current while the ring is stopped
   with its bypass closed, the fixed unit is 467/0.7 (4.3 mV and 2 % with the filters in),
   and those benches run with the bypass closed.

Park switch in the source noise bench
   A park switch gated by run alone conducted in the noise bench's stopped-ring source deck,
   and its channel noise read as ring source noise: 11.8 ps at tt. The park switch is now
   gated by run and filter_enable together.

Charge step when the bypass opens
   With 1 um bypass switches, opening the bypass moved the ring by -213 ppm at ss, 125 C,
   band 4, vctrl 1.0 V (against a run whose bypass stayed closed). Each switch now has a
   half-size dummy on the filtered side. With the vmid gate's pfet at 0.75 um against its
   0.84 um nfet, the step is -9 ppm at tt, -18 ppm at ss, -37 ppm at ff, and -13 and -37 ppm
   at ss, -40 C, 1.71 V and ff, 125 C, 1.71 V. A vmid gate of 1 um devices gave -109 ppm at
   ff, -40 C.

Bypass that does not conduct at ss and -40 C
   At ss, -40 C, 1.71 V the pbias line sits at 0.93 V, where the 0.84 um pfet bypass read
   689 kohm and the vmid gate's nfet was off. The nbias line then came within 0.1 mV of its
   DC value only after 3 us, and vmid only after 3.5 us. The pbias and vmid bypasses are now
   lvt transmission gates (5.4 kohm on pbias there) and the nbias switch is 3 um. From enable
   low with the bypass closed and the ring parked, every filtered node is now within 0.22 mV
   of its DC value 2 us after enable and within 0.001 mV at 3 us, at tt, ss and ff and at
   ss, -40 C and ff, 125 C (1.71 V).

vmid slowed by its bypassed filter
   With 2.9 pF at the pair's gate, the bypass hung the capacitor on the 105 kohm vmid node,
   which then came within 1 mV of its DC value 3.55 us after enable at ss, against 0.19 us
   before. The capacitor is now 1 pF behind 4.1 Mohm, and with the transmission gate of the
   previous note vmid settles within 1 mV in 1.68 us there.

Loop bench twice as long
   The fit's bias settle now includes the ring's bypassed filter nodes, 1.03 us at tt against
   0.15 us before, and the loop bench closes the pump after twice that, so its transistor run
   grew from about 1.5 to 3.27 us. With the ring running from 2 ns it took 1247 s of CPU at tt
   and 1147 s at ss (loop bench, PFD and pump extracted, the rest on schematics). The stopped ring is parked while its filters are bypassed and recovers
   within about 50 ns of a start, so the bench now starts it 300 ns before the pump closes.
   The run then took 834 s at tt and 937 s at ss for about the same number of time points,
   because the maximum step still sets them and a stopped ring costs less a point. The lock
   error, spur and power came out no worse (26.88 ps, -71.80 dBc and 6.283 mW at tt, against
   31.06 ps, -69.20 dBc and 6.282 mW).

Model step compared one pulse late
   model_agreement read 19.42 % at tt and 14.72 % at ss on the filtered ring bias, against
   6.6 % on the first release's ring. The ring was not late. A 67 mV vctrl step on the ring
   with its bias and the divide-by-2 (``dev/ring_step.sh`` at tt, band 1 from 0.9395 V)
   reached 90 % of its frequency change in 2.3 ns, against 5.8 ns on the first release's ring,
   and in the loop run the ring followed its fitted curve at the running vctrl cycle by cycle.
   The fault was in the comparison. The bench moves the model's reference edges until its
   first phase error matches the transistors', but it judged only edges at least half a
   period after the pump closed, and the transistors' first edge lies 0.1 ns past that point.
   Every move to an earlier edge dropped the model's first pulse from the record, and the
   match settled on its second pulse, which followed a first one of 3.88 ns. Both runs are
   now judged from the first reference edge after the pump closes, which gives 5.20 % at tt
   and 5.88 % at ss on the same transistor runs.

Operating point lost at ff
   Under signoff's start-up file (ngbehavior set to hsa), the loop run's operating point at ff
   failed gmin and source stepping, and the transient op
   that ngspice falls back on dropped the .ic on vctrl. The run started at 0.625 V instead of
   the preset 1.000 V, with the ring at 880 MHz, and slipped a cycle after the step. The loop
   deck now gives the bias lines' settled values from the fit's start-up run as .nodeset, and
   source stepping then converges at ff, where the run locks to 16.65 ps and model_agreement
   reads 4.09 %. At tt and ss the operating point is unchanged (within 1e-14 V). A run whose
   first vctrl lies more than 1 mV from the preset now fails.

Drift windows closing early
   With the wider ring the drift bench lost some bands' frequencies at ff, 125 C, 1.89 V
   (band 8 at vctrl 1.25 V among them), because a window of 2.2 cycles of the slowest
   expected frequency closed before its last edge, and the bench stopped. Each window now
   keeps 0.6 cycles of slack. The bench's CPU time at ff rose from 60 to 64 s.

Supply pushing read from a held ring
   Holding ringtop and ringbot at their cycle means and taking the AC current from vdd gave
   1.7 times the pushing of a 20 mV supply step at tt and 4.3 times at ss, while the two agree
   at ff. With run low the first stage's pull-up also fed ringtop from vdd, so the held ring
   now runs with run high. The step is the figure kept in the ring checks, and the cause of the
   remaining gap is not found.

Degeneration fault lost in the fit at ss
   With the degeneration resistor left out, band 15 at 0.80 V ran slower than the fit's ring
   window allowed at ss (1 edge in 8.1 ns), so the model bench stopped and the fault's row read
   as unmeasured instead of failing (clean-clone .ci/run of 6027347). The window now holds two
   periods of a ring a third slower than the slowest band, and the fault reads 6.37 MHz against
   4 MHz at ss, while the unpatched loop_bw_high at ss moved from 2.773 to 2.774 MHz.

Static phase moved by a new mismatch draw
   After the bias gained its ring lines, static_phase at ss read 62.6 ps against 60 ps, where
   the release candidate read 51.5 ps (pfdcp bench, 30 samples, extracted PFD and pump). The
   offset before mismatch stayed at 8.1 ps, and the two runs' offsets are uncorrelated sample
   by sample, so the change of the bias block changed every sample's draw rather than the
   offset. The two draws together give about 57 ps, which leaves the PFD and pump too little
   margin. Not mended here, and the row stands in the pending list.

Ring output stage at ff, high RC and 125 C
   The ring's nodes swing from ringbot to ringtop, and at ff with high RC, 125 C, 1.89 V ringtop
   is only about 1.0 V. The first output inverter (1/0.15 against 0.5/0.15) switched at 0.81 to
   0.97 V, so out peaked at 0.46 to 1.21 V on band 0, numira_div2 counted only from band 5 on,
   and the drift and cal_fail benches stopped there. A 0.42/0.15 pfet against a 1/0.15 lvt nfet
   switches at 0.67 to 0.76 V at every corner, with less gate width than before, and out swings
   rail to rail on bands 0, 7 and 15 at both ends of the control range at 120 points of
   process, RC, temperature and supply (own decks, schematic, e8ab5c7). A 0.6 and 1.5 um pair
   also worked but slowed the ring by up to 0.8 %, which cost drift reach.

First lock's swing in vmid's filter
   After standby exit vctrl settled 1.4 mV away from its value at entry. The restart was not
   the cause: the lines sit within 0.003 mV of their DC values when the bypass opens. The
   first lock was. Its 87.6 mV swing of vctrl couples about 3.7 % into vmid's filter node
   through the pair, and that offset, with smaller ones on nbias and pbias, decays with 4.1 to
   4.7 us. Standby entered 1.44 us after the first close froze vctrl 1.37 mV off its settled
   value, and the relock then landed on the true one (standby bench at tt with the filtered
   lines probed, and a deck of the ring and bias alone; injection of the bypass with vctrl
   held gave 0.066 mV). The loop tracks the decay, so no phase step results. A 2.9 pF
   capacitor with about 1.7 Mohm would cut the coupled offset by about 60 % (deck only, not
   built).

Resized filters lengthened the loop bench
   After the ring's bias filters were resized for their own noise (b5c6f4c), the fit's bias
   settle at ss doubled, and the loop bench, which starts the ring after twice that settle at
   the fine step ceiling, started it at 4690 ns instead of 2530 ns. Its transistor run at ss
   took 1747 s of CPU and 375,116 time points against 983 s (clean-clone CI of 9cb01aa), and
   the whole CI run grew from about 32 to 41 minutes.

Loop run at the fine step ceiling while the ring was stopped
   The loop deck held its 16.67 ps step ceiling from t = 0, although the ring stays stopped and
   the logic static until the ring starts. At ss that wait took 283,000 of the run's 375,116
   time points. The run now goes through ngspice's shared library with a 5 ns ceiling in the
   deck, and a step hook holds the fine ceiling only up to the first reference edge and again
   from 20 ns before the ring starts. At ss the transistor run took 669 and 937 s of CPU in two
   runs for 101,865 time points, against 1905 and 2006 s for 375,116, and every figure that the
   bench prints at tt, ss and ff came out unchanged to its last digit (loop bench, PFD and pump
   extracted, the rest on schematics, 285d7a3 against 09cf125).

   The divide-by-2 starts from its balanced operating point (both states at 0.87 V at tt) and
   falls either way within 2 ns on rounding noise. The other state starts the ring one VCO
   cycle away and moves the phase step by 830 ps. A first version, coarse from t = 0, took the
   other state at tt and ss and moved the lock error at ss from 65.25 to 51.74 ps, and so did
   the old deck at tt with a 0 V source added on a spare node (16.89 against 10.39 ps on
   schematics). The lock error, spur and step mismatch therefore hold this ambiguity at every
   corner. The fine ceiling is rounded to 1.667e-11 s as the .tran line gave it, and the
   library then takes the batch run's first steps to the last digit, so the divide-by-2 falls
   as before. The library does not read signoff's start-up file (SPICE_USERINIT_DIR), so the
   bench gives its lines, ngbehavior=hsa among them, as commands before the deck. The standby
   bench runs in the same library without them.

   On schematics the figures also agree at tt. At ff, where the loop locks to about 2 ps, the
   spur reads -82.86 against -73.53 dBc. With a 0 V source on a spare node it read -74.82 to
   -80.35 dBc on the new bench and -74.22 to -75.10 dBc on the old deck, so it follows rounding
   noise there. At ss the old run stopped with "timestep too small" on xpll.xcp.enable_b 0.1 ns
   after the ring's start, and the new one runs through (50.25 ps, -64.33 dBc).

cal_fail window that no fixed window can give
   A window of 58 to 70 was proposed from the band reach at 17 points, but a review ran the
   three extremes of ff with high RC that the bench had left out, where every band reaches only
   68.8 to 69.4 counts at 0.80 V. With vmid moving from 0.92 to 1.11 V between the crossings, no
   window closes both ends, so the window stays 58 to 71 and the mend is a steadier vmid (The
   cal_fail window against the band reach, in the design review).

Supply pushing doubled with the bandgap's vmid
   The old vmid, a copy of the core's current into a resistor, rose with the supply by 0.089,
   0.130 and 0.067 V/V at tt, ss and ff. Through the pair's gain that took 40 to 50 µA/V off
   the ring's source current from vdd, an unplanned cancellation. The bandgap's vmid moves by
   only 0.003 to 0.013 V/V, so the held source current from vdd rose from 80 to 126 µA/V to 123
   to 176 µA/V, and the 20 mV step pushed the ring by 63.6, 46.9 and 94.7 MHz/V instead of
   35.4, 21.4 and 63.2 MHz/V (ring checks, supply_pushing, on 602260d against b5f1872; the
   slopes come from AC decks of that bench with the old and new bias). Above vmid's filter
   corner the filtered node no longer follows vmid, so the pushing at 1 MHz did not change. No
   row limits pushing, and the locked 90 mV step is set by the fast part of it. That step
   moved the phase error by −158.1, −175.5 and +215.2 ps at tt, ss and ff, against −138.6 ps
   (b476f42), −179.6 and +226.1 ps (b5f1872), and lock held (ring checks, locked_step, on
   602260d).

Charge pump and PFD, second release
-----------------------------------

Preset follower slow to start
   The first preset follower (10 uA tail, 2 pF Miller capacitor, 20 uA output) took 875 ns at
   tt, with the gate slewing for 200 ns. A 20 uA tail, 1 pF, a 40 uA output and a 16 um
   switch bring vctrl from 0 V to within 5 mV of vmid in 152, 179 and 116 ns at tt, ss and ff
   (preset bench). An 80 uA source against a 40 uA sink had left 1.4 mV of offset, so the two
   are now balanced.

Pump charge moved with the time step
   The first offset bench integrated the current into the filter with default tolerances. At
   tt and 0.80 V the net charge a cycle read -0.27, -0.21 and -0.30 fC with 10 ps, 5 ps and
   tolerance-controlled steps, which is up to about 5 ps of offset. Trapezoidal steps with
   trtol = 1, chgtol = 1e-17 and a 50 ps maximum agree with fixed 1 ps steps within 0.003 fC.

PFD trigger nodes at their leakage balance
   At rest the trigger nodes float between off devices, and the operating point put them at
   1.08 V at ff, -40 C, which gave an offset of +10.9 ps. In operation every reset leaves them
   high, so the bench sets them to vdd. The ff offset is then 0.0 to +1.4 ps, within 0.04 fC of
   a run started from enable.

Replica fault hidden by the operating point
   With the replica amplifier's inputs swapped, the operating point still finds the balanced,
   unstable state, and short runs from it read -2.5 ps. From enable the replica loop latches
   within 20 ns (pgate at 0 V, 71 fC a cycle). The offset bench therefore repeats its zero
   from a run started with the pump disabled and takes that result when the two disagree.

Coarse tolerances in the enable check
   To save CPU, the offset bench's run from enable was once given default tolerances and a
   2 ns maximum step. Without mismatch every figure stayed the same, but with 30 samples the
   settling error tripped the check in 4 samples at ss and 13 at ff, which read as offsets of
   100 to 820 ps, and the 1.1 ns idle window held no time point in 56 of 90 runs. The check
   runs at the fine tolerances again, at about 30 s of CPU a sample under load.

Dead zone over its limit at the slow corner
   Near zero, the net charge 10 ps either side exceeded the pump current times 10 ps by 5 to
   10 %, worst on the up side at 1.25 V at ss (3 of 30 samples over 10 %). Three causes: dn
   and dnb crossed at mid-supply, which leaves both nfet down switches off for a moment, so
   down_common fell 0.15 V at each pulse and the out switch drew that charge back from out for
   the rest of the pulse; a flop that fired later had its trigger node less settled at reset
   and ended its pulse sooner, so 10 ps of input delay moved the pulse widths by 10.5 ps in
   all; and a longer reset, the first remedy tried, would have widened an offset spread that
   was already 57.8 of 60 ps, set by the sinks' mismatch against the replica. The fix: slow
   falling edges on dn and dnb, so one down switch is on before the other turns off; trigger
   pull-down stacks of 4 um, which settle the node before reset; and sinks of 6 x 5.5/2, the
   same current with 2.75 times the area. The worst sample is now 6.14 % in the clean-clone
   sign-off and at most 7.01 % (ff) in single-corner reruns, and static_phase at ss is 43.4 ps
   (pfdcp bench, 30 samples, doc/attempts/dead_zone.rst).

Armed node stuck at the slow, cold crossing
   At ss, -40 C and 1.71 V the offset bench's start-up check read offsets near 2.5 ns or lost
   edges in 18 of 30 mismatch samples, first taken for a latched replica loop. The PFD's
   armed node stopped near 0.7 V after reset, because the keeper that holds it low outran
   the two precharge devices in series, so that flop never fired. The keepers are now twice
   as long, and every sample arms (static_phase_cold 54.4 ps).

Pump started on closing the loop
   The pump took cp_enable, so its replica loop started from off when the loop closed. At ss
   the first pulses then delivered 93 to 127 uA into vctrl where the pump's current is
   49 uA, the transistor loop corrected the phase step about 2.4 times faster than the model
   over the first 20 ns, and model_agreement read 65.9 %. The pump now runs from the PLL's
   enable, and cp_enable holds only the PFD in reset, which tristates the pump's output.

Sense outputs and edge skew
   The sense buffers on up and dn, with equal dummies on upb and dnb, moved the up/upb and
   dn/dnb skews by +1.1 to +2.0 ps at tt. Shrinking the sense inputs to minimum size cut that
   by 0.2 ps only, so the shift comes from equal load on complementary edges.

Control logic
-------------

Pulse window that a short pulse never clocks
   The first wide-pulse detector clocked a flop with the delayed pulse. A pulse shorter than
   the chain can vanish inside it and never clock the flop, so an earlier wide verdict could
   stay for ever and lock would never rise. Each pulse is now ANDed with its delayed copy, and
   the overlap sets a flag that is sampled and cleared on every falling reference edge.

Half-cycle path from the Gray sample
   The Gray sample taken on the falling edge went through the Gray-to-binary chain and the
   window subtraction before the next rising edge, which leaves 10 ns at the slow library
   corner. The binary count is now registered first.

Search on an unsettled preset
   With the first pump's pass-gate preset, the fit gave a 16 us preset settle at tt, and the
   search counted while vctrl was still rising (0.34 V at the first trial, 0.93 V at the
   last). The follower preset settles in 0.13 to 0.20 us, so the 1 us preset step has about
   five times margin.

Flow stopped by the kept cells' attribute
   OpenROAD's Verilog reader stopped at link_design with the bare message "stoi" on the
   synthesised netlist, because it reads dont_touch as an integer and the delay cells carried
   dont_touch = "true". The attribute is now given without a value, which Yosys writes as 1.

Top Gray bit left out of the crossing
   The crossing's bound first named the fb_gray registers. Synthesis merges the top Gray bit
   with the top bit of the binary count, so gray_sample[9] was timed as a synchronous path
   between the 9 ns and 20 ns clocks and missed by 0.43 ns at the floorplan. The bound now
   names the gray_sample inputs and takes every path from fb_clk to them.

Delay cells without supplies
   global_connect skips instances marked do-not-touch, so the four delay cells were left with
   their supply pins unconnected in the routed database (their rails touch the followpins, but
   the DEF listed them apart). A hook after the power grid releases them for the connection and
   marks them again.

Window's short end cut by the hold exception
   With no hold check from the asynchronous inputs at all, OpenSTA kept no early arrival from
   up_sense and dn_sense, and the window's short end could not be timed. The hold exception
   now ends at the registers, which keeps the early arrivals at the comparing gate.

Standby bench without the lock window
   Once the flow's window and the standby bench were joined, the standby bench stopped in its
   model relock with no window, because it had been written before every model run took the
   measured window. The first clean-clone CI with both failed standby_exit for that reason. The
   bench now reads the window as the loop bench does. The logic under d_cosim gets it at build
   time through SKY130_WINDOW_NS, because plusargs given to d_cosim could not be shown to reach
   the simulator.

Logic path folded to lower case under d_cosim
   The first standby run could not load the compiled logic, because ngspice folds the model
   card's strings to lower case, and the run folder's name holds capitals. The bench runs
   ngspice from its own run folder and names the image without a folder.

Zero-delay bench hides the Gray race
   Feedback edges 100 ps either side of the reference never race in the zero-delay logic
   bench, so feedback_late and feedback_early pass with the count sampled on the rising edge.
   Only cases whose edges fall within the simulator's resolution of the reference (cold_n12,
   cold_n24, feedback_alternate, window_slow, window_fast) catch that fault.

Search rerun without the pending bit
   The band search starts its trials afresh whenever the hold ends, so a search cut short by
   standby reruns even without the search-pending bit, only without its preset step. The bit
   matters for a write of N that lands while the hold is up, in park or in the restart, which
   the cases n_change_standby and n_change_restart cover.

Band pins changed on the park edge
   With standby raised on the reference edge that ends a trial after a write of N, the trial's
   band change lands on the same edge as run falls, and the model's band-kept assertion fires,
   with or without the search-pending bit. Freezing the band while parked is left for the
   logic's next release.

Standby bench's preset kick
   With the filter started at vmid and a 5-cycle preset step, the pump closed with its replica
   21.6 mV off vctrl, because the preset follower's start pulls vctrl from 1.021 V down to
   0.652 V and back over about 230 ns (tt). The bench's preset step is twice the fitted preset
   settle, and the replica is checked before the loop first closes.

Time step tolerance lowered by code models
   ngspice sets trtol to 1 for the whole circuit once the deck holds a code model, which cost
   the standby bench 2400 time points a microsecond in standby against 1735. The bench sets
   xtrtol to 7, the value of the loop bench, which moves the free-running ring period by
   0.012 %. Device bypass (bypass=1) was tried too and dropped, because it moved the ring
   period by 0.19 %.

Coarser steps that saved nothing
   A step ceiling six times the loop bench's during the preset needed proportionally more Newton
   iterations and saved nothing (142 s against 137 s of CPU for 2 to 3 us). A threefold ceiling
   held until 1.0 us after the first close left vctrl 0.33 mV off at standby entry, so it now
   ends 0.6 us after the close, where entry lies within 0.06 mV of a fine-step run.

Raised ceiling held until the first lock
   Keeping the threefold ceiling from the ring's start until the first rise of lock cut the
   standby run from 213,057 to 186,229 time points, but the pump was tristated with vctrl at
   0.92317 V against 0.92100 V, and the droop read 0.009 mV against 0.008 mV (schematic loop
   with the extracted PFD and pump, tt). The loop is still settling when lock first rises, so
   the ceiling still drops 0.6 us after the first close, and the lock setting is left as the
   bench's ``--acquire-until lock``.

Bench targets without their layouts
   The bench targets did not depend on the drawn blocks' GDS, so make on a clean clone stopped
   on a missing numira_pfd.gds, while CI's make check built the layouts first. Every bench
   target now depends on them.

Model and noise estimate
------------------------

Ring curves from a staircase
   A 0.1 V step of vctrl at band 8 (tt) reaches 90 % of its frequency change in 6 ns, but
   2.4 % is still left 15 ns later. A staircase fit read band 1 at 1.025 V as 1269 MHz rising
   and 1231 MHz falling. The fit now holds vctrl fixed in each transient, and its windows
   grow with the band code, because band 15 runs near 290 MHz at ss.

Model slower than the transistors at the slow corner
   The model once followed the transistor loop within 14.7 % of the step at tt and 8.0 % at
   ff but 70.3 % at ss, because the transistor pump was started from off on closing the loop
   (see the charge pump's note above). The model had it right, and the circuit changed.

Matching the first phase error
   Shifting the model ring's start time did not converge on the transistor run's first phase
   error, because the count of ring edges before release jumps. Shifting the model's
   reference edges converges within 1 ps in three runs. A shift larger than the first edge's
   time once left the model without a reference clock, so the shift now wraps within one
   reference period.

Ringtop sensitivity from too few kicks
   Six kicks into ringtop averaged 1.79 MHz/uA, against 1.65 MHz/uA from a DC injection. The
   sensitivity varies by about 25 % three times a cycle, so six kicks sample it poorly. Current
   steps into ringtop and ringbot now give the slow sensitivities (1.67 MHz/uA).

Source noise counted twice
   With only the stage nets held, the ring source's noise reached the stage holds as well as
   ringtop. The stage runs now also hold ringtop and ringbot, and the source and sink are
   measured once, with the ring stopped.

Pump noise read at 1 GHz
   The pump's output noise rolls off above about 100 MHz (8.0 pA/rtHz at 100 MHz and 5.6 at
   1 GHz, against 10 to 11 over 1 to 10 MHz), so reading its wideband level at 1 GHz put the
   pump's line about three times low in power. The level is now the mean over 1 to 10 MHz.

Undefined noise of an off band switch
   At ff, -40 C the kit's nfet gives an undefined drain-noise generator for an off band switch,
   which ngspice leaves out of the device's sum and of the total. The split reads each
   device's own vector only.

Injected noise as a long PWL
   ngspice's PWL cost grows with points times steps (60,000 points took 59 s on a plain RC).
   The injection check's samples are 50 ps apart, about 15 s a run, and end 1 ns before the
   stop time, because a breakpoint one sample short of the stop gave "timestep too small".

Kicks on a ring still settling from its start
   The kick transient started the ring from rest with the filters in, so the park switch was
   off, the pbias line stepped about 2 %, and the ring was still settling when the kicks began.
   The transient now starts on the bypassed lines, as a restart does, while the .noise decks
   keep the filters in. The estimate moved from 4.40 to 4.71 ps at tt.

Divider and duty benches
------------------------

Divider bench cost
   The divider bench simulates the ring, the divide-by-2, the divider and the buffer for every
   M, at about 90 time points a nanosecond. With eight periods a ratio it took 12 to 22
   minutes of CPU a corner on a loaded machine. Driving the divide-by-2 from an inverter at
   the measured frequency instead of the ring saved only 8 %, because the divider's own 250
   devices set the cost. The bench now judges four periods a ratio.

Duty at the slow, cold crossing
   At ss, -40 C and 1.71 V the buffer lowers the duty from 49.80 % at the divide-by-2 to
   48.94 % on the spine. With 30 samples the mean less three sigma is 47.45 %, inside the
   limit by 0.45 points.

PFD and pump layout
-------------------

Via and capacitor rules in the pump
   The first pump layout had 0.30 um via1 squares with 0.075 um of metal1 around the cut, where
   both decks want 0.085 um on two adjacent sides (via.5a), so the vias are now 0.32 um. The
   top-plate via3 of each MIM unit sat 1 um below the bottom plate, inside the 1.2 um of the
   KLayout deck and the 1.34 um of Magic's rules (capm.2b_a, capm.11); it now sits 2 um below.
   A via1 pad and a via2 pad on the 0.3 um pgate track left a 0.13 um notch (m2.2), so the
   tracks are 0.4 um wide.

Pump dead zone doubled by its switch lines
   The first pump drawing gave a dead zone of 9.5 % and an offset of -9.5 ps at tt without
   mismatch (pfdcp bench, extracted pump, schematic PFD). The up/upb and dn/dnb tracks ran as
   neighbours with about 1 fF between each pair, and the gate drops were 7 um long. Empty
   slots between those lines and up_common brought the dead zone to 7.1 %, and moving the
   steering switches to the pump's left edge, facing the PFD, cut each line to 0.8 to 1.4 fF
   and gave 6.4 % and -4.5 ps. With every extracted capacitor removed the netlist reads the
   schematic's -3.3 ps and 4.3 %, so the shift is all wiring.

PFD reset stretched by its wiring
   The first clean PFD layout gave static_phase -61.7 ps and a worst dead-zone sample of
   11.41 % at ss (pfdcp bench, 30 samples, extracted PFD, schematic pump). The drawn wiring put
   about 10 fF on reset and on up_int and dn_int, and 6 to 7 fF on both_bar, up_trig and up_arm,
   where the estimates had 0 to 2 fF, so the reset pulse grew from 264 to 435 ps at ss. Both
   pump currents flow while reset is on, so the charge of their mismatch, and with it the offset
   spread, grows with the pulse. The pass nodes' 3 fF also pulled the mean to -21 ps. Tighter
   channels and thinner metal3 took the pulse only to 419 ps and made the spread worse
   (-75.7 ps). The true inverters now sit beside their pass gates (2.1 fF on the pass node,
   mean near zero), and the both-set detector and reset driver form one row pair on the centre
   line with no metal3 crossings, which gave 406 ps and -57.4 ps. The reset pull-up and the
   disarm nfets are now twice as wide (see the next note for the trigger pfets). Widening the
   both-set nfets or the tap inverters shortened the pulse further but moved the mean by +7 and
   -29 ps.

Dead zone at ff with both blocks drawn
   Each block drawn alone kept the dead zone, but with both extracted the nominal dead zone at
   ff read 9.0 % and 6 of 30 samples passed 10 % (worst 10.7 %), with trigger pfets of 6 um
   and a 180 ps pulse at ff. Removing the extracted capacitance of up, upb, dn and dnb in the
   pump brought the nominal figure to 8.1 %, and a longer pulse did more. With the trigger pfets
   at 4.5, 4, 3.5 and 3 um the pulse at ff grew to 193, 201, 210 and 227 ps and the nominal
   dead zone fell from 9.0 to 8.1, 7.4 and 6.4 % (3.5 um not run without mismatch), while the
   offset spread at ss grows with the pulse. At 3.5 um the worst samples are 7.7, 7.2 and 9.2 %
   at tt, ss and ff, and static_phase is 48.8, 51.5 and 43.2 ps (signoff run
   signoff/numira_pfdcp.toml, 30 samples). The slow, cold crossing pays for it: -66.2 ps there
   against -60.6 ps with 6 um, which stands in the pending list. The reset sizes are set
   against the drawn wiring, so the PFD's schematic alone, with no wire estimates, runs a
   shorter pulse; with 6 um trigger pfets its worst dead-zone sample at ff read 9.99 %. Only the
   drawn PFD is signed off.

Lone metal3 pad in the PFD
   A via stack on the dn sense output left a 0.16 um2 metal3 pad under the minimum area
   (met3.6). That stack is now a via1 alone.

Half the offset spread was not current mismatch
   Shifting each gate of the extracted PFD and pump by 5 mV and scaling by the kit's
   threshold sigma put only about half of the 13 ps sigma at ss on the up sources and sinks.
   The rest came from charge sharing on the switches' common nodes, through the switch
   thresholds and the dump follower's offset. Larger sources (16/2), sinks (9.25/4) and
   follower loads (16/2) cut the spread by 26 to 41 % but cost dead zone at ff and raised the
   warm means, and a 30-sample row then read 58.3 ps at ss with one dead-zone sample of 11.2 %
   (doc/attempts/static_phase.rst, attempts 1 to 6).

Replica loop slowed by a larger pgate
   With the larger up sources the replica amplifier's 5 uA slewed 2 pF too slowly, and one ss
   sample still had its replica node 0.18 V above out 500 ns after enable, so the bench read
   -170 ps there. A tail of two bias units (20 uA) with a 4/1 fold mirror settles within 2 mV
   in 0.19 us at ss. Halving the capacitor instead let the pulses move pgate (74.3 ps).

Up switches broke before they made
   At out = 0.80 V the up switches' sources sit near 1.0 V while up and upb crossed near
   mid-supply, so both were off for a moment and up_common jumped by 40 mV. Its charge drained
   into out for several hundred ps, and the bench read it as 5 to 10 % extra up current, which
   set the 11.2 % dead-zone sample. Slower rising edges on up and upb (PFD pfets 1.5 and
   2.1 um) make the switches overlap, and down switches of 3/0.15 cut their share of the spread.
   The worst dead-zone sample is now 6.3, 6.4 and 8.7 % and static_phase 44.4, 51.6 and
   36.0 ps at tt, ss and ff (pfdcp bench, 30 samples, extracted blocks of 9c2ffd9).

A redraw changes every sample's draw
   The mismatch draws follow the device order of the extracted netlist, so a layout change that
   only cut wiring moved static_phase at ss from 58.3 to 62.7 ps on a new draw. Compare layouts
   by their statistics, or rerun with only widths changed so that the draws stay paired.

Planted fault's patch broke on a comment
   A comment on vmid in numira_vco was reworded for the bandgap, and the filter bypass fault's
   patch carried the old comment as context. The clean-clone CI of b505d3c passed every row but
   ended in SIGNOFF FAIL, because the patch no longer applied and a fault that can't be planted
   fails. The patch's context lines now carry the new comment (ef82242), and what the patch
   changes is the same. Edit a circuit's lines near a planted fault's hunk only with its patch.

Sign-off time
-------------

Side-by-side runs on a full machine
   Running the fit's seven decks four at a time in every bench, with the drawn blocks'
   configuration niced on all eight cores beside the loop's, made the clean-clone ``.ci/run``
   of 27fc7a4 slower, not faster: 33 min 34 s of wall time and 192 min of CPU. With more runs
   than cores the transistor runs needed 30 to 40 % more CPU for the same time points
   (standby 1220 s against 935 s, loop at ff 889 s against 638 s). Extra fit and model runs now
   start only while a core is idle, and the drawn blocks' configuration runs on three cores.

Standby bench at N = 24
   At N = 24 the ring runs at 1.2 GHz, and the standby bench's 16.7 ps ceiling gave the
   longest single item of sign-off. The bench now runs at N = 12, with 50 points a 600 MHz
   ring cycle, which took 134,486 time points and 865 s of CPU against 213,057 and 1266 s at
   N = 24 in runs one after the other on the same machine. The relock is set by the restart
   and one 64-cycle count window, so it read 1.611 µs against 1.610 µs, and the droop 0.009
   against 0.008 mV (standby bench at tt, schematic loop with the extracted PFD and pump).
