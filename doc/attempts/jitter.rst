Jitter estimate
===============

The jitter row asks for at most 12 ps rms, 10 kHz to 25 MHz, at the worst corner, as an
estimate from simulated sensitivities and device noise with the reference taken as noiseless
(model bench, ``model/noise.py``). Release 1.0's ring gave 45.8 ps at tt, 54.1 ps at ss and
40.6 ps at ff (clean-clone CI run). Over 0.3 to 2 MHz, 82 % of the ring source's noise current
at tt came from the bias block's nbias_ring diode (one 4/1 nfet at 10 uA, 59 % flicker and
23 % thermal), mirrored seven times into the fixed units and four times into each tail, then
2.75 times by the ring's source.

The ring's bias is now built for noise, as the architecture's section "Ring noise" describes.
Attempts 1 to 4 below came before that design, and attempts 5 onwards build it.

Attempts
--------

The source noise is the integrated noise current into the ring's source over 0.3 to 2 MHz
(156 nA as built). Every figure is an estimate on the schematic at tt unless a corner is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 46 16 16

   * - #
     - Change
     - Source noise
     - Jitter
   * - 1
     - Every unit mirrored from nbias_ring 8/2, four diode units
     - 70.7 nA
     - 24.0 ps
   * - 2
     - As 1, with 3 pF on vmid at the pair's gate
     - 79.5 nA
     - worse, dropped
   * - 3
     - Unit 12/3, sixteen diode units, four vmid strings
     - 43.9 nA
     - 15.5 ps
   * - 4
     - Unit 12/6, 32 diode units fed by 32 mirror units, eight vmid strings
     - 33.8 nA
     - 12.1 ps (tt), 16.0 ps (ss), 10.1 ps (ff)

A filter on vmid alone made the noise worse, because the bias core's noise reaches nbias_ring
and vmid together and the pair partly cancels it. An RC filter on nbias_ring was not used:
a corner below the loop bandwidth needs a time constant above about 0.5 us, which cannot
settle within the sequencer's 2 us bias step at ss from enable low (design review, finding
18). In attempt 4 thermal noise of the mirror units, the bias core and the pfet sum
dominates, and the tails' headroom (about 32 mV at vctrl 0.80 V) stops a lower gm/I.

Attempt 4 kept every other row on the model, vco and drift benches (band_drift 9.37, 0.70
and 5.30 % at tt, ss and ff), and a cold start from enable low settled the ring current
within 0.85 us at ss. It adds 120 devices to numira_bias, so every transistor run of the loop
grows by about a quarter, and the transistor loop already takes most of CI's time. It is
therefore not in this release. The row stands in the pending list with the release's figure.

The netlists of attempt 4 are kept in ``dev/low_noise/``, outside sign-off, as the starting
point for the ring's bias in the next release.

Filtered bias lines
-------------------

Each attempt below is a complete ring and bias, and each figure is the model bench's jitter
estimate on the schematic, with the PFD and pump simulated from their extracted layouts
(``signoff sim signoff/numira.toml model --corner C --samples 0``). A corner not listed was
not run for that attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 58 12 12 12

   * - #
     - Change
     - tt
     - ss
     - ff
   * - 5
     - RC filters on the three lines (100 kohm, about 30 to 45 pF, vmid 1.43 Mohm with
       2.9 pF), I0 from one cascoded 1000/1.5 lvt pfet on the pbias line, ring current 2.5
       times release 1.0's by width, stage devices 3.1 times, sum ratio 2.75
     - 8.28
     - 10.05
     -
   * - 6
     - As 5, sum ratio 1.37 with 200 uA tails, cascode bias sink on the filtered nbias line
     - 7.59
     - 9.85
     - 4.95
   * - 7
     - As 6, stage devices twice release 1.0's with a fixed 3.9 um MIM load on each node,
       sink 2.5 times the source from legs of a fifth
     - 5.81
     - 9.08
     - 4.30
   * - 8
     - As 7, tails 320/4, filter resistors 200 kohm and 3.3 Mohm, degeneration 1.45 kohm
     - 4.27
     - 6.33
     -
   * - 9
     - As 8, sum and source mirrors 1.5 times wider, cascode bias diode 15/1
     -
     - 9.66
     -
   * - 10
     - As 9, cascode bias 200 uA into a 30/1 diode, cascodes at attempt 8's widths
     -
     - 7.15
     -
   * - 11
     - As 10, 1 pF on ringbot, a park switch gated by run alone, vmid filter 1 pF behind
       4.1 Mohm, nbias resistor 135 kohm
     - 11.80
     -
     -
   * - 12
     - As 11, park switch gated by run and filter_enable, fixed unit 467/0.7, bypass
       switches with half-size dummies
     - 4.72
     -
     -
   * - 13
     - As 12, degeneration back to 1.6 kohm (Kvco/f as release 1.0's)
     - 4.99
     - 8.05
     - 4.17
   * - 14
     - As 13, fixed node loads 3.5 um, lvt transmission gates on the pbias and vmid
       bypasses, bypass switches sized at ss and -40 C
     - 4.79
     - 6.02
     - 4.24
   * - 15
     - As 14, pbias filter resistor 400 kohm
     - 4.34
     - 5.54
     - 3.82

Attempt 15 is the design. Its estimate is at or under 6 ps at the three corners. The split by
source at each corner is:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Source (ps)
     - tt, 1.0
     - tt
     - ss, 1.0
     - ss
     - ff, 1.0
     - ff
   * - ring stages
     - 3.54
     - 1.97
     - 4.03
     - 2.67
     - 3.28
     - 1.88
   * - ring source and bias
     - 46.47
     - 3.74
     - 53.82
     - 4.71
     - 41.71
     - 3.22
   * - charge pump
     - 0.55
     - 0.55
     - 0.65
     - 0.65
     - 0.45
     - 0.44
   * - R1
     - 0.86
     - 0.86
     - 1.02
     - 1.02
     - 0.72
     - 0.71
   * - total
     - 46.61
     - 4.34
     - 53.98
     - 5.54
     - 41.84
     - 3.82

The columns marked 1.0 are release 1.0's ring and bias in the same bench on this worktree's
other blocks. The worst loops are N = 20 band 4 (tt), N = 22 band 1 (ss) and N = 20 band 8
(ff). In the ss run the ring source's noise current over 1 to 10 MHz came from the tails
and their pair (30 %), the fixed unit (15 %), the sum and source mirrors (21 %), the
degeneration resistor (7 %), the three filter resistors (10 %, about 1.5 ps) and the bias core
through the filters (7 %), by a .noise split by device of the bench's own source deck.

The filters of attempt 15 are:

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 14 18

   * - Line
     - R
     - C (tt)
     - Corner
     - Line current
   * - pbias
     - 400 kohm, res_high_po
     - 9.6 pF pfet_01v8_lvt 100/20 to vdd and 7.1 pF of gates
     - 24 kHz
     - 40 uA
   * - nbias
     - 135 kohm, res_high_po
     - 28.7 pF nfet_01v8_lvt 200/20 to vss and 15.5 pF of gates
     - 27 kHz
     - 40 uA
   * - vmid
     - 4.1 Mohm, res_high_po
     - 0.98 pF cap_mim_m3_1 to vss and 0.49 pF of the pair's gate
     - 26 kHz
     - 10 uA into 105 kohm


Attempts 5 to 10 differ partly through the point at which the bench simulates the ring. The
bench simulates the ring at the loop with the lowest control voltage and scales its frequency
noise to the other loops, so a small change of the band layout can move that point to another
band and change the estimate by more than the design change does. Attempt 8 simulated at
N = 22, band 1 and vctrl 1.15 V gave 16.9 ps at ss, which found the sum mirror out of
saturation (fixed in attempt 9). Attempt 11's figure comes from the park switch's channel
noise in the bench's stopped-ring source deck (see the design notes).

The bench's kick transient starts the ring from rest with filter_enable high, so the park
switch stays off, the fixed unit's gate charge steps the filtered pbias line, and the ring
settles over about ten cycles while the kicks begin at the sixth. Rerunning attempt 15's kick
transients with filter_enable low (park switch on at the start, bypass closed) and the same
noise spectra gave 4.64, 5.63 and 4.04 ps at tt, ss and ff, and 4.95 and 4.42 ps for the
125 C runs of tt and ff, against 7.58 and 10.50 ps as the bench ran those two. That rerun is
a check on the schematic outside sign-off, not the bench's figure.

With the planted fault that holds the bypass switches closed while the loop runs, the model
bench reads 14.00, 15.96 and 12.19 ps at tt, ss and ff on attempt 15. The closed switches
leave each capacitor behind the switch and the line's diode, so some filtering remains, and
the margin over 12 ps is small at ff.

The kick transient now starts on the bypassed lines, as a restart does, and the bias start-up
kick is mirrored from the pull-up. With both, the clean-clone ``.ci/run`` of 6027347 gives
4.71, 5.71 and 4.06 ps at tt, ss and ff (model bench, extracted PFD and pump, schematic ring
and bias), and 5.00 and 4.46 ps for the 125 C runs of tt and ff, so the row is met at every
corner and the stretch row too. In the same run the bypass fault read 14.99, 16.65 and
13.81 ps, so the jitter row caught it at every corner.
