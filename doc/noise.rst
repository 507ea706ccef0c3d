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

The figures below come from ``make noise_split`` on two sets of circuits, each with the
schematic ring and bias and the extracted PFD and pump. The first is the filter branch at
b5c6f4c, after the bias filters were resized for their own noise, where vmid was a copy of the
bias core's current into a resistor. The second is 602260d, where vmid comes from a bandgap of
its own inside numira_bias. They are model estimates from simulated sensitivities and device
noise, with the reference taken as noiseless. The seven corners took 562 s of CPU on two cores
at b5c6f4c and 908 s at 602260d.

.. list-table:: Jitter by line, in ps rms
   :header-rows: 1
   :widths: 20 9 8 8 8 10 10 8 7

   * - Corner
     - Commit
     - N, band
     - Total
     - Ring stages
     - Ring source and bias
     - Bias filter resistors
     - Charge pump
     - R1
   * - tt_025C_1v80
     - b5c6f4c
     - 20, 4
     - 4.23
     - 2.16
     - 3.26
     - 0.97
     - 0.95
     - 0.86
   * - tt_025C_1v80
     - 602260d
     - 20, 4
     - 4.22
     - 2.15
     - 3.28
     - 0.97
     - 0.87
     - 0.86
   * - ss_125C_1v71
     - b5c6f4c
     - 22, 1
     - 5.20
     - 2.70
     - 4.00
     - 1.11
     - 1.20
     - 1.02
   * - ss_125C_1v71
     - 602260d
     - 22, 1
     - 5.29
     - 2.73
     - 4.08
     - 1.15
     - 1.20
     - 1.05
   * - ff_n40C_1v89
     - b5c6f4c
     - 20, 8
     - 3.64
     - 2.06
     - 2.68
     - 0.86
     - 0.75
     - 0.71
   * - ff_n40C_1v89
     - 602260d
     - 22, 7
     - 3.55
     - 1.96
     - 2.68
     - 0.84
     - 0.62
     - 0.69
   * - ss_n40C_1v71
     - b5c6f4c
     - 12, 7
     - 4.71
     - 2.51
     - 3.54
     - 1.19
     - 1.14
     - 0.81
   * - ss_n40C_1v71
     - 602260d
     - 12, 7
     - 4.53
     - 2.39
     - 3.47
     - 1.11
     - 0.99
     - 0.78
   * - ff_125C_1v71
     - b5c6f4c
     - 24, 5
     - 4.23
     - 2.34
     - 3.16
     - 0.89
     - 0.90
     - 0.90
   * - ff_125C_1v71
     - 602260d
     - 24, 5
     - 4.36
     - 2.33
     - 3.32
     - 0.95
     - 0.86
     - 0.94
   * - ss_125C_1v71_rclow
     - b5c6f4c
     - 18, 7
     - 3.92
     - 2.04
     - 2.97
     - 0.89
     - 0.96
     - 0.83
   * - ss_125C_1v71_rclow
     - 602260d
     - 16, 9
     - 4.10
     - 2.19
     - 3.09
     - 0.97
     - 0.90
     - 0.83
   * - ff_n40C_1v89_rchigh
     - b5c6f4c
     - 14, 7
     - 4.75
     - 2.73
     - 3.52
     - 1.11
     - 0.89
     - 0.85
   * - ff_n40C_1v89_rchigh
     - 602260d
     - 14, 7
     - 4.61
     - 2.53
     - 3.53
     - 1.07
     - 0.78
     - 0.83

Every total at 602260d is within 0.18 ps of its value at b5c6f4c, and the largest rise is at
ss_125C_1v71_rclow (3.92 to 4.10 ps), so the estimate stays between 3.55 and 5.29 ps against
the 12 ps limit and the 9 ps stretch. The PFD and pump were redrawn and the ring's first
output inverter was skewed after b5c6f4c, so the difference between the two rows is not the
bandgap's alone (see vmid from the bandgap below). The model bench at 602260d reads the same
totals at tt, ss and ff (4.22, 5.29 and 3.55 ps).

.. list-table:: Largest source devices at 602260d
   :header-rows: 1
   :widths: 22 39 39

   * - Corner
     - Jitter through the loop (ps)
     - Current into ringtop, 0.3 to 2 MHz (nA)
   * - tt_025C_1v80
     - xvco.xtaila 2.13, xvco.xfix 1.58, xvco.xsum 1.22
     - xvco.xtaila 15.0, xvco.xfix 11.2, xvco.xrpbias 9.6
   * - ss_125C_1v71
     - xvco.xtaila 2.60, xvco.xfix 1.98, xvco.xsum 1.53
     - xvco.xtaila 14.8, xvco.xfix 11.4, xvco.xsum 8.7
   * - ff_n40C_1v89
     - xvco.xtaila 1.76, xvco.xfix 1.26, xvco.xsum 1.00
     - xvco.xtaila 16.1, xvco.xrpbias 11.5, xvco.xfix 11.4
   * - ss_n40C_1v71
     - xvco.xtaila 2.30, xvco.xfix 1.58, xvco.xsum 1.34
     - xvco.xtaila 14.5, xvco.xrpbias 10.1, xvco.xfix 10.0
   * - ff_125C_1v71
     - xvco.xtaila 2.05, xvco.xfix 1.62, xvco.xsum 1.18
     - xvco.xtaila 15.9, xvco.xfix 12.6, xvco.xrpbias 9.2
   * - ss_125C_1v71_rclow
     - xvco.xtaila 1.84, xvco.xfix 1.57, xvco.xsum 1.19
     - xvco.xtaila 15.1, xvco.xfix 13.0, xvco.xrpbias 10.5
   * - ff_n40C_1v89_rchigh
     - xvco.xtaila 2.39, xvco.xfix 1.63, xvco.xsum 1.28
     - xvco.xtaila 14.5, xvco.xfix 9.8, xvco.xrpbias 8.9

The same three devices led at b5c6f4c, each within 0.07 ps and 0.5 nA of the figures above.

.. list-table:: Bias filters before and after
   :header-rows: 1
   :widths: 16 28 28

   * - Line
     - Before
     - After
   * - pbias
     - 400 kΩ, 10 pF MOS (17 pF in all)
     - 1.2 MΩ, 15 pF MOS (22 pF in all)
   * - nbias
     - 135 kΩ, 29 pF MOS (44 pF in all)
     - 270 kΩ, 29 pF MOS (44 pF in all)
   * - vmid
     - 4.1 MΩ, 1 pF MIM (1.5 pF in all)
     - 3.5 MΩ, 2.9 pF MIM (3.4 pF in all)

Above a filter's corner its resistor's noise at the filtered node falls as 1/(R C²), so the
pbias line, whose resistor gave most of the line, got three times the resistance and half
again its MOS capacitance. The nbias resistor was doubled, and vmid's capacitor was raised
close to the 3 pF that the architecture allows, with its resistor set so that vmid and nbias
keep the same time constant (about 12 µs) and the pair still cancels the bias core's common
noise. That cancellation has since gone (see vmid from the bandgap below). At b5c6f4c the
filter resistors' line lay at 0.86 to 1.19 ps against its budget of 1.5 ps, with the worst at
ss_n40C_1v71 (pbias 1.02, nbias 0.57, vmid 0.21 ps), and at 602260d it lies at 0.84 to
1.15 ps. The pair's tail (xtaila) gives the most current and the most jitter at every corner.

Before the change, the same target on the ring branch at 30e79d9 merged with the noise code
at ed6ae88 put the line at 1.41 to 2.58 ps (2.37 ps at ss_125C_1v71), with the pbias resistor
giving 19 to 28 nA into ringtop at every corner. A rerun on the filter branch before the
change, at ss_125C_1v71 only (``signoff sim dev/noise.toml noise_split --corner ss_125C_1v71
--out build/noise/base_ss``, 76 s of CPU), gave 5.71 ps in all and 2.44 ps for the line
(pbias 2.23, nbias 0.76, vmid 0.62 ps). The earlier run's larger totals at ff_125C_1v71 and
ss_125C_1v71_rclow (7.55 and 9.22 ps), set there by the ring's sink, are not seen after the
change. The filter branch was not run at those crossings before the change, so that fall is
not attributed to the filters.

On the release circuits at tt (model bench), the same split gives 147 nA of the source's
current from the bias block's nbias_ring diode (xbias.xdiode_ring, 40.9 of the 46.5 ps).

vmid from the bandgap
---------------------

Up to 09cf125, vmid was a copy of the bias core's current into a resistor, so the core's noise
reached both gates of the ring's pair, through nbias and through vmid, with the same filter
time constant, and the pair rejected it as common mode. From 602260d vmid comes from a
current-mode bandgap inside numira_bias and carries none of the core's noise. The core's
devices now reach the pair through the tails alone, and the bandgap's own devices reach it
through vmid. The table compares ``make noise_split`` at 09cf125 (in a scratch worktree, 763 s
of wall time on two cores) with the run at 602260d above. Every figure is jitter through the
loop in ps rms, and the bias block's columns add its devices in power.

.. list-table:: Bias block in the jitter estimate, 09cf125 against 602260d
   :header-rows: 1
   :widths: 20 9 9 10 10 10 10 11 11

   * - Corner
     - Total, 09cf125
     - Total, 602260d
     - Bias block, 09cf125
     - Bias block, 602260d
     - Core, 602260d
     - Bandgap, 602260d
     - xmirror_diode, 09cf125
     - xmirror_diode, 602260d
   * - tt_025C_1v80
     - 4.22
     - 4.22
     - 0.26
     - 0.42
     - 0.28
     - 0.32
     - 0.014
     - 0.147
   * - ss_125C_1v71
     - 5.27
     - 5.29
     - 0.30
     - 0.52
     - 0.35
     - 0.38
     - 0.046
     - 0.198
   * - ff_n40C_1v89
     - 3.55
     - 3.55
     - 0.23
     - 0.37
     - 0.24
     - 0.28
     - 0.011
     - 0.116
   * - ss_n40C_1v71
     - 4.54
     - 4.53
     - 0.28
     - 0.39
     - 0.30
     - 0.26
     - 0.028
     - 0.132
   * - ff_125C_1v71
     - 4.38
     - 4.36
     - 0.26
     - 0.53
     - 0.30
     - 0.43
     - 0.008
     - 0.163
   * - ss_125C_1v71_rclow
     - 4.06
     - 4.10
     - 0.25
     - 0.51
     - 0.28
     - 0.42
     - 0.008
     - 0.153
   * - ff_n40C_1v89_rchigh
     - 4.62
     - 4.61
     - 0.27
     - 0.40
     - 0.30
     - 0.26
     - 0.026
     - 0.143

The cancellation was lost in the core's own devices. The mirror diode (xmirror_diode), the
Vgs device (xvgs), the reference string (xrref1 to xrref6) and the core's mirror
(xmirror_core) gave up to 0.05 ps each at 09cf125 and give 0.01 to 0.20 ps at 602260d, with
xmirror_diode the largest. The nbias line's diode (xdiode_ring, 0.17 to 0.22 ps) and the
pbias line's devices never cancelled and did not move. The old vmid's own copy device
(xmirror_mid, 0.10 to 0.13 ps) is gone. The bandgap adds 0.26 to 0.43 ps, most of it from the
mirror of its PTAT branch (xbg_mirror_b, 0.16 to 0.22 ps), the amplifier's input pair
(xota_in_a and xota_in_b, up to 0.18 ps each) and R2 (xbg_r2, 0.10 to 0.17 ps). Its share is
largest at the hot corners with low RC (ff_125C_1v71 and ss_125C_1v71_rclow).

Together the bias block rises from 0.23 to 0.30 ps to 0.37 to 0.53 ps. That is under 2.7 %
of the power of the ring source and bias line (2.7 to 4.1 ps), so the total moves by −0.03 to
+0.04 ps between the two commits at every corner, and the estimate stays under 6 ps.

The phase noise plot by source at tt (datasheet, Characteristics, Phase noise) is now drawn by
``doc/plot_noise.py`` from the model bench at 602260d (``signoff sim signoff/numira.toml model
--corner tt_025C_1v80 --samples 0``, 4.22 ps at N = 20, band 4).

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
