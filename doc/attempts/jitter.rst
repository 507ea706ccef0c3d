Jitter estimate
===============

The jitter row asks for at most 12 ps rms, 10 kHz to 25 MHz, at the worst corner, as an
estimate from simulated sensitivities and device noise with the reference taken as noiseless
(model bench, ``model/noise.py``). The ring in this release gives 45.8 ps at tt, 54.1 ps at
ss and 40.6 ps at ff (clean-clone CI run). Over 0.3 to 2 MHz, 82 % of the ring source's noise current at tt comes
from the bias block's nbias_ring diode (one 4/1 nfet at 10 uA, 59 % flicker and 23 % thermal),
mirrored seven times into the fixed units and four times into each tail, then 2.75 times by
the ring's source.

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
