Jitter estimate
===============

The jitter row asks for at most 12 ps rms from 10 kHz to 25 MHz at the worst corner, as an
estimate from simulated sensitivities and device noise with the reference taken as noiseless
(model bench, ``model/noise.py``). Release 1.0's ring gave 45.8, 54.1 and 40.6 ps at tt, ss and
ff (clean-clone CI). Over 0.3 to 2 MHz, 82 % of the ring source's noise current at tt came from
the bias block's nbias_ring diode, one 4/1 nfet at 10 µA mirrored through three steps into the
ring. Attempts 1 to 4 kept the unfiltered bias, and attempts 5 onwards build the filtered bias
that the design now uses.

Unfiltered bias
---------------

Every figure is an estimate on the schematic at tt unless a corner is named. The source noise
is the integrated noise current into the ring's source over 0.3 to 2 MHz (156 nA as built).

.. csv-table::
   :header: "#", "Change", "Source noise", "Jitter"
   :widths: 6, 50, 16, 28

   "1", "Every unit mirrored from nbias_ring 8/2, four diode units", "70.7 nA", "24.0 ps"
   "2", "As 1, with 3 pF on vmid at the pair's gate", "79.5 nA", "worse, dropped"
   "3", "Units 12/3, sixteen diode units, four vmid strings", "43.9 nA", "15.5 ps"
   "4", "Units 12/6, 32 diode units fed by 32 mirror units, eight vmid strings", "33.8 nA", "12.1
   ps (tt), 16.0 ps (ss), 10.1 ps (ff)"

A filter on vmid alone made the noise worse, because the core's noise reached nbias_ring and
vmid together and the pair partly cancelled it. An unbypassed filter on nbias_ring could not
settle within the 2 µs bias step (review finding 18). Attempt 4 added 120 devices to
numira_bias, about a quarter more time in every transistor run, and still missed at ss, so it
was not built.

Filtered bias lines
-------------------

Each attempt is a complete ring and bias, and each figure is the model bench's estimate in ps
on the schematic ring and bias with the PFD and pump extracted (``signoff sim
signoff/numira.toml model --corner C --samples 0``). A blank corner was not run.

.. csv-table::
   :header: "#", "Change", "tt", "ss", "ff"
   :widths: 6, 64, 10, 10, 10

   "5", "RC filters on the three lines, I0 from one cascoded 1000/1.5 lvt pfet on the pbias
   line, ring current 2.5 times release 1.0's by width, stages 3.1 times, sum ratio 2.75", "8.28", "10.05", ""
   "6", "Sum ratio 1.37 with 200 µA tails, cascode bias sink on the filtered nbias line", "7.59", "9.85", "4.95"
   "7", "Stages twice release 1.0's with a fixed MIM load on each node, sink 2.5 times the
   source from legs of a fifth", "5.81", "9.08", "4.30"
   "8", "Tails 320/4, filter resistors 200 kΩ and 3.3 MΩ, degeneration 1.45 kΩ", "4.27", "6.33", ""
   "9", "Sum and source mirrors 1.5 times wider, cascode bias diode 15/1", "", "9.66", ""
   "10", "Cascode bias 200 µA into a 30/1 diode, cascodes at attempt 8's widths", "", "7.15", ""
   "11", "1 pF on ringbot, park switch gated by run alone, vmid filter 1 pF behind 4.1 MΩ, nbias
   resistor 135 kΩ", "11.80", "", ""
   "12", "Park switch gated by run and filter_enable, fixed unit 467/0.7, bypass switches with
   half-size dummies", "4.72", "", ""
   "13", "Degeneration back to 1.6 kΩ", "4.99", "8.05", "4.17"
   "14", "Fixed node loads 3.5 µm, lvt transmission gates on the pbias and vmid bypasses, bypass
   switches sized at ss and −40 °C", "4.79", "6.02", "4.24"
   "15", "pbias filter resistor 400 kΩ", "4.34", "5.54", "3.82"

Each attempt changes the previous one. Attempts 5 to 10 differ partly through the point at
which the bench simulates the ring, the loop with the lowest control voltage, because a small
change of the band layout can move that point to another band. Attempt 8 simulated at N = 22,
band 1, 1.15 V gave 16.9 ps at ss, which found the sum mirror out of saturation (fixed in
attempt 9). Attempt 11's figure was the park switch's channel noise in the stopped-ring deck
(Design notes, Ring oscillator).

Attempt 15 became the design and met the row and the stretch row at every corner. With the
planted fault that holds the bypass switches closed, the estimate read 14.00, 15.96 and
12.19 ps, so the jitter row catches it. Later the kick transient moved onto the bypassed lines
as a restart does, and the filters were resized for their own resistors' noise (b5c6f4c). The
present figure is in the rows jitter and jitter_stretch of the characteristics table.
