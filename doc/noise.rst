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

The figures below come from ``make noise_split`` on the ring branch at 30e79d9 merged with the
noise code at ed6ae88 (schematic ring and bias, extracted PFD and pump). They are model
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
     - 4.40
     - 1.97
     - 3.15
     - 1.99
     - 0.95
     - 0.86
   * - ss_125C_1v71
     - 22, 1
     - 5.62
     - 2.67
     - 4.05
     - 2.37
     - 1.20
     - 1.02
   * - ff_n40C_1v89
     - 20, 8
     - 3.86
     - 1.88
     - 2.66
     - 1.79
     - 0.75
     - 0.71
   * - ss_n40C_1v71
     - 12, 7
     - 5.19
     - 2.33
     - 3.59
     - 2.58
     - 1.14
     - 0.81
   * - ff_125C_1v71
     - 24, 5
     - 7.55
     - 4.39
     - 5.60
     - 2.18
     - 0.90
     - 0.90
   * - ss_125C_1v71_rclow
     - 18, 7
     - 9.22
     - 5.23
     - 7.36
     - 1.41
     - 0.96
     - 0.82
   * - ff_n40C_1v89_rchigh
     - 14, 7
     - 4.95
     - 2.29
     - 3.51
     - 2.33
     - 0.89
     - 0.85

.. list-table:: Largest source devices
   :header-rows: 1
   :widths: 22 39 39

   * - Corner
     - Jitter through the loop (ps)
     - Current into ringtop, 0.3 to 2 MHz (nA)
   * - tt_025C_1v80
     - xvco.xtaila 2.00, xvco.xrpbias 1.81, xvco.xfix 1.47
     - xvco.xrpbias 23.6, xvco.xtaila 15.1, xvco.xfix 11.2
   * - ss_125C_1v71
     - xvco.xtaila 2.50, xvco.xrpbias 2.17, xvco.xfix 1.89
     - xvco.xrpbias 19.3, xvco.xtaila 14.9, xvco.xfix 11.4
   * - ff_n40C_1v89
     - xvco.xtaila 1.68, xvco.xrpbias 1.62, xvco.xfix 1.22
     - xvco.xrpbias 28.5, xvco.xtaila 15.8, xvco.xfix 11.4
   * - ss_n40C_1v71
     - xvco.xrpbias 2.41, xvco.xtaila 2.33, xvco.xfix 1.58
     - xvco.xrpbias 24.9, xvco.xtaila 14.6, xvco.xfix 10.0
   * - ff_125C_1v71
     - xvco.xsink 3.28, xvco.xfix 2.25, xvco.xtaila 2.25
     - xvco.xrpbias 22.9, xvco.xtaila 16.1, xvco.xfix 12.6
   * - ss_125C_1v71_rclow
     - xvco.xsink 6.19, xvco.xfix 1.96, xvco.xfixcas 1.49
     - xvco.xrpbias 26.0, xvco.xtaila 15.9, xvco.xfix 13.0
   * - ff_n40C_1v89_rchigh
     - xvco.xtaila 2.30, xvco.xrpbias 2.16, xvco.xfix 1.54
     - xvco.xrpbias 21.9, xvco.xtaila 14.7, xvco.xfix 9.8

The pbias filter's resistor gives the most current at every corner, and it or the pair's tail
(xtaila) gives the most jitter at every corner but two. The filter resistors' line lies at 1.4
to 2.6 ps against a budget of 1.5 ps. At ff_125C_1v71 and ss_125C_1v71_rclow the ring's sink
(xsink) gives the most jitter. Its current over 0.3 to 2 MHz is under 1 nA there, so its
jitter comes from other offsets or from its white noise near the ring's harmonics, which the
current column leaves out.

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
   * - Ring branch at 30e79d9 with the noise code at 43880d4
     - 905.9 MHz
     - 7.73 × 10³
     - 6.62 × 10³
     - 1.17
     - 1,494 s

The three runs read 7 to 17 % above the prediction. Four seeds of this length leave about
20 % of scatter (one sigma, from 200 sets of synthetic walks like those of the tests), and the
three runs share their seeds, so they scatter together. Every run is schematic ring and bias. The release circuits' run added up its CPU wrongly
across its two threads, so its figure is estimated from its single runs (about 440 s each).
On the ring branch each run of the deck takes about 5 minutes of CPU, and the target about 15
minutes on two cores. The first try on the ring branch stopped in seed 4, before the stop
margin was added.
