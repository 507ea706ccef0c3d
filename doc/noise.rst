Noise split and mapping check
=============================

The ring's fixed current comes from the bias through a filtered pbias line, and the pair's
tails and vmid gate sit on filtered nbias and vmid lines inside numira_vco. The jitter
estimate (loop model guide, Jitter estimate) therefore gives the stopped source's noise two
lines, the ring source and bias devices and the bias filters' own resistors, from one
``.noise`` run split by device. Two make targets look inside that estimate and run outside
CI. ``make noise_split`` lists the devices that set the source's lines at every corner, and
``make noise_check`` checks on transistors that the estimate turns a current at ringtop into
phase correctly. Both use ``dev/noise.toml``, which holds the three sign-off corners and the
four crossings of the crossings guide.

Noise split
-----------

``make noise_split`` runs ``benches/noise_split.py`` at the seven corners, two at a time. At
each corner the script fits the loop as the model bench does, runs the jitter estimate at the
same point and prints the ten largest source and sink devices two ways:

- the noise current into ringtop over 0.3 to 2 MHz that would move the ring as much as the
  device does through ringtop and ringbot together, in nA rms;
- the device's jitter through the loop, 10 kHz to 25 MHz, in the N and band with the most
  jitter, in ps rms.

Both columns add in power over the devices, and the jitter column adds up to the estimate's
two source lines. The table is also written to ``noise_split.txt``, and every device is in
``noise/source_devices.txt``, in each corner's folder under ``build/noise/split``. You can run
one corner with ``signoff sim dev/noise.toml noise_split --corner ss_125C_1v71 --out
build/noise/split``. A corner takes about 2 minutes of CPU, most of it in the fit.

The figures below come from ``make noise_split`` on the ring branch at be27f08 merged with the
noise code at 1661ff5 (schematic ring and bias, extracted PFD and pump). They are model
estimates from simulated sensitivities and device noise, with the reference taken as
noiseless.

.. list-table:: Jitter by line, in ps rms
   :header-rows: 1
   :widths: 22 10 9 9 11 11 9 8

   * - Corner
     - N, band
     - Total
     - Ring stages
     - Ring source and bias
     - Bias filter resistors
     - Charge pump
     - R1
   * - tt_025C_1v80
     - 20, 4
     - 4.78
     - 1.83
     - 3.36
     - 2.55
     - 0.97
     - 0.88
   * - ss_125C_1v71
     - 12, 7
     - 6.02
     - 2.59
     - 4.20
     - 3.05
     - 1.23
     - 1.06
   * - ff_n40C_1v89
     - 14, 14
     - 4.23
     - 2.02
     - 2.75
     - 2.24
     - 0.78
     - 0.74
   * - ss_n40C_1v71
     - 14, 5
     - 5.68
     - 2.27
     - 3.72
     - 3.34
     - 1.17
     - 0.84
   * - ff_125C_1v71
     - 24, 5
     - 10.75
     - 5.53
     - 8.67
     - 2.84
     - 0.91
     - 0.92
   * - ss_125C_1v71_rclow
     - 22, 4
     - 14.50
     - 8.43
     - 11.66
     - 1.26
     - 0.98
     - 0.85
   * - ff_n40C_1v89_rchigh
     - 14, 7
     - 5.21
     - 2.18
     - 3.55
     - 2.86
     - 0.91
     - 0.87

.. list-table:: Largest source devices
   :header-rows: 1
   :widths: 22 39 39

   * - Corner
     - Jitter through the loop (ps)
     - Current into ringtop, 0.3 to 2 MHz (nA)
   * - tt_025C_1v80
     - xvco.xrpbias 2.42, xvco.xtaila 1.97, xvco.xfix 1.46
     - xvco.xrpbias 33.0, xvco.xtaila 15.0, xvco.xfix 11.2
   * - ss_125C_1v71
     - xvco.xrpbias 2.90, xvco.xtaila 2.42, xvco.xfix 1.91
     - xvco.xrpbias 27.2, xvco.xtaila 14.3, xvco.xfix 11.4
   * - ff_n40C_1v89
     - xvco.xrpbias 2.11, xvco.xtaila 1.66, xvco.xfix 1.21
     - xvco.xrpbias 40.2, xvco.xtaila 15.9, xbias.xdiode_ring 13.4
   * - ss_n40C_1v71
     - xvco.xrpbias 3.22, xvco.xtaila 2.24, xvco.xfix 1.60
     - xvco.xrpbias 34.8, xvco.xtaila 13.9, xvco.xfix 10.0
   * - ff_125C_1v71
     - xvco.xsink 6.96, xvco.xrpbias 2.62, xvco.xtaila 2.28
     - xvco.xrpbias 31.9, xvco.xtaila 16.0, xvco.xfix 12.6
   * - ss_125C_1v71_rclow
     - xvco.xsink 10.09, xvco.xfix 2.83, xvco.xfixcas 2.74
     - xvco.xrpbias 37.2, xvco.xtaila 15.9, xvco.xfix 13.0
   * - ff_n40C_1v89_rchigh
     - xvco.xrpbias 2.74, xvco.xtaila 2.20, xvco.xfix 1.48
     - xvco.xrpbias 30.6, xvco.xtaila 14.7, xvco.xfix 9.8

The pbias filter's resistor is the largest device at every corner but the two hot crossings
with low resistors, and the filter resistors' line lies at 2.2 to 3.3 ps against a budget of
1.5 ps. At ff_125C_1v71 and ss_125C_1v71_rclow the ring's sink takes over. Its current over
0.3 to 2 MHz stays under 6 nA there, so its jitter comes from other offsets or from its white
noise near the ring's harmonics, which the current column leaves out.

On the release circuits at tt (model bench), the same split gives 147 nA of the source's
current from the bias block's nbias_ring diode (xbias.xdiode_ring, 40.9 of the 46.5 ps).

Mapping check
-------------

``make noise_check`` runs ``benches/noise_check.py`` at tt, or at ``CORNER``. The ring runs
free with its bias and the divide-by-2 as load, as in the estimate's decks, in band 4 at
vctrl 1.0 V. A white current of 20 pA/√Hz (one-sided) is injected into ringtop from 150 ns.
It is a PWL source through samples drawn by NumPy's ``default_rng`` with seeds 1 to 4, one
sample every 50 ps with a standard deviation of √(S / 2Δ), which is 2 µA rms and under 1 % of
the ring current. The run lasts 1.2 µs with a 4 ps step, 200 steps a cycle at the ring's top
frequency. A noiseless run of the same deck, with the PWL source at zero on the same time
points, gives the reference edges, and each seed's output edges are compared with it edge by
edge. That removes the ring's start-up drift and the solver's own timing error.

The check measures the growth of the phase variance from the mean squared phase change over
lags of 12.5, 25, 50 and 100 ns, pooled over the seeds and the start edges, with a straight
line fitted through them. The prediction comes from the estimate's own code. The ring's slow
sensitivity at ringtop and the spread of its kicks are measured in a kick transient at the
same point, and ``source_term`` turns the injected spectrum (the density times sinc⁴ of the
sample spacing) into frequency noise S, whose phase variance grows at S / 2. The check prints
each seed's end phase, the variance at each lag against the prediction, and the ratio of
measured to predicted growth. A ratio outside 0.5 to 2 is printed as a miss, and a failed
simulation stops the check with a non-zero exit. The injected noise moves the edges by 10 to
60 ps over the run, far above the solver's error, yet its current stays under 1 % of the
ring's, so the ring answers linearly. The samples end 1 ns before the stop, because a
breakpoint one sample short of the stop time stopped ngspice with "timestep too small" in one
seed.

.. list-table:: Mapping check at tt, band 4, vctrl 1.0 V, seeds 1 to 4, 1.2 µs
   :header-rows: 1
   :widths: 30 12 16 16 10 16

   * - Circuits
     - Ring
     - Measured (rad²/s)
     - Predicted (rad²/s)
     - Ratio
     - CPU
   * - Release circuits (noise at ec1d4c4)
     - 881.3 MHz
     - 4.79 × 10⁴
     - 4.18 × 10⁴
     - 1.15
     - about 2,200 s
   * - Ring branch at be27f08 with the noise code at fb64a58
     - 880.0 MHz
     - 6.77 × 10³
     - 6.31 × 10³
     - 1.07
     - 1,617 s

Both runs are schematic ring and bias. The release circuits' run added up its CPU wrongly
across its two threads, so its figure is estimated from its single runs (about 440 s each).
On the ring branch each run of the deck takes about 5 minutes of CPU, and the target about 15
minutes on two cores. The first try on the ring branch stopped in seed 4, before the stop
margin was added.
