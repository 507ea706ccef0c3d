Design notes
============

Each note records a design failure met on the way, its cause and the fix. The runs named are
block test benches at the corner given, on schematics.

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
