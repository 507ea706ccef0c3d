Ring bias checks
================

The ring's fixed current I0 comes from the pbias line of numira_bias through one mirror step,
and the pair's tails and its reference gate sit on the nbias line and on vmid. Inside
numira_vco each of these three lines passes an RC low-pass at the devices it feeds, and a
switch shorts each filter's resistor while ``filter_enable`` is low. In the loop top
``filter_enable`` is the logic's ``cp_enable``, so the filters are bypassed through the bias
step, the preset, the band search and the alignment, and go in on the reference edge on which
the pump closes.

The checks on this page show on transistors that the band search sees a settled ring, that
opening the bypass barely moves the ring, and how the supply and vctrl reach the ring. They
are not part of CI.

Running the checks
------------------

You run every check with ``make ring_checks``. It calls ``dev/ring_checks/run.py``, which runs
each bench at each of its corners with
``signoff sim dev/ring_checks/ring_checks.toml BENCH --corner CORNER``, one run after another.
The configuration holds the three sign-off corners and the same cells as
``signoff/numira.toml``, with the PFD and pump taken from their extracted layouts (capacitance
only). The ring, bias, filter and dividers are simulated from their schematics. The script
prints every figure as ``BENCH.CORNER.NAME = VALUE`` with the CPU time of each run, and exits
non-zero when a simulation fails. It judges no limit. Options are passed in ``RING_CHECKS``:

.. code-block:: sh

   make ring_checks                                  # every run, one after another
   make ring_checks RING_CHECKS="-j 2"               # two runs side by side
   make ring_checks RING_CHECKS="--only cold_start --corner ss_125C_1v71"

Each run leaves its decks, logs and waveforms in ``build/ring_checks/BENCH-CORNER/``.

.. list-table::
   :header-rows: 1
   :widths: 16 50 18

   * - Bench
     - Circuit and stimulus
     - Corners
   * - cold_start
     - bias, pump with the PFD held in reset, loop filter from 0 V, ring and divide-by-2, from
       enable low, with every pin driven on the reference edge on which the logic drives it
     - ss_125C_1v71, ff_n40C_1v89
   * - bypass_step
     - bias, ring and divide-by-2 at band 8 and vctrl = 1.025 V, ``filter_enable`` raised
       2 µs after ``run``
     - all three
   * - supply_pushing
     - as bypass_step with the bypass closed: 5 µA into ringtop, then into ringbot, then a
       20 mV supply step; AC from vdd to the held ring's source and sink currents
     - all three
   * - locked_step
     - the transistor loop of the ``loop`` bench, started near lock, with a 90 mV supply
       step 1 µs after the pump closes
     - all three
   * - vctrl_gain
     - AC from vctrl to the held ring's source and sink currents, filters in
     - all three

Every pin that the logic drives passes through the reference driver of the model fit (two
inverters) with 100 ps edges. vctrl is a voltage source in bypass_step, supply_pushing and
vctrl_gain, as in the model fit's ring benches. Each bench finds the filtered gate nodes by
following the resistors of numira_vco from its pbias_ring, nbias_ring and vmid ports, and the
ring current by summing the drain currents of the transistors that feed ringtop, so the
benches follow the cells without naming their devices.

Results
-------

Every figure below comes from the run named by its bench and corner in this table, on the
schematic of the ring and bias with vmid from the bandgap inside numira_bias. Each run held one
core and was made by ``python3 dev/ring_checks/run.py`` with ``--only`` and ``--corner``.
The cold start ran at ``7659cc0``, on the old bias with its current-limited start-up kick, and
again at ss on ``37f972e``, a merge that carries the bandgap's later fixes and the bias core
finder that the bandgap's extra resistor strings need. Every other run is on ``602260d``.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 12

   * - Bench
     - Corner
     - Commit
     - CPU (s)
   * - cold_start
     - ss_125C_1v71
     - 7659cc0
     - 784
   * - cold_start
     - ss_125C_1v71
     - 37f972e
     - 1206
   * - cold_start
     - ff_n40C_1v89
     - 7659cc0
     - 913
   * - bypass_step
     - tt_025C_1v80
     - 602260d
     - 141
   * - bypass_step
     - ss_125C_1v71
     - 602260d
     - 125
   * - bypass_step
     - ff_n40C_1v89
     - 602260d
     - 215
   * - supply_pushing
     - tt_025C_1v80
     - 602260d
     - 226
   * - supply_pushing
     - ss_125C_1v71
     - 602260d
     - 181
   * - supply_pushing
     - ff_n40C_1v89
     - 602260d
     - 282
   * - locked_step
     - tt_025C_1v80
     - 602260d
     - 1280
   * - locked_step
     - ss_125C_1v71
     - 602260d
     - 1172
   * - locked_step
     - ff_n40C_1v89
     - 602260d
     - 1318
   * - vctrl_gain
     - tt_025C_1v80
     - 602260d
     - 133
   * - vctrl_gain
     - ss_125C_1v71
     - 602260d
     - 109
   * - vctrl_gain
     - ff_n40C_1v89
     - 602260d
     - 176

Cold start
~~~~~~~~~~

The enable pin rises at 40 ns, and every time below is counted from that edge. Following
``numira_sequencer`` and ``numira_band_search``, ``run`` and ``preset`` rise 100 reference
cycles later (2.00 µs), band 0 gives way to band 8 after another 51 cycles (3.02 µs), and the
first count of 64 cycles runs from the falling reference edge 8 cycles after that, from 3.17
to 4.45 µs. The run goes on to the edge on which ``cp_enable`` would rise after five counts,
525 cycles after enable (10.50 µs).
The later counts are not replayed: the band stays at 8. The ring current is averaged over each
ring period, and its final value is the mean over the last 40 ns of the run. The DC value of a
filtered node is its operating point with every pin at its level in the search (bypass
closed, ring at its DC balance).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_125C_1v71, 37f972e
     - ss_125C_1v71, 7659cc0
     - ff_n40C_1v89, 7659cc0
     - Limit
   * - ring current at the end of the run (µA)
     - 643.1
     - 635.5
     - 896.3
     - 
   * - largest ring current error over the first count (%)
     - 0.047
     - 0.041
     - 0.001
     - ≤ 0.1
   * - ring current within 0.1 % from (µs after enable)
     - 3.03
     - 3.02
     - 2.56
     - before 3.17
   * - filtered pbias, error over the first count (mV)
     - 0.15
     - 0.14
     - 0.09
     - 
   * - filtered nbias, error over the first count (mV)
     - 0.05
     - 0.04
     - 0.10
     - 
   * - filtered vmid, error over the first count (mV)
     - 0.05
     - 1.01
     - 0.89
     - 
   * - filtered pbias, error as the loop closes (mV)
     - −0.109
     - −0.103
     - 0.088
     - within ±1
   * - filtered nbias, error as the loop closes (mV)
     - 0.039
     - 0.030
     - −0.102
     - within ±1
   * - filtered vmid, error as the loop closes (mV)
     - −0.020
     - 0.926
     - −0.892
     - within ±1
   * - filtered pbias within 1 mV from (µs after enable)
     - 2.60
     - 2.56
     - 2.30
     - before 10.50
   * - filtered nbias within 1 mV from (µs after enable)
     - 2.47
     - 2.48
     - 2.24
     - before 10.50
   * - filtered vmid within 1 mV from (µs after enable)
     - 2.53
     - 3.18
     - 2.30
     - before 10.50
   * - core resistor voltage, peak over final (%)
     - 0.0002
     - 0.0005
     - 0.0003
     - ≤ 0.1
   * - bias lines before run rises, largest peak past final (%)
     - not read
     - 0.035
     - 0.001
     - ≤ 0.1
   * - mirror current on vmid, peak over final (%)
     - 1.64
     - 1.76
     - 2.21
     - 
   * - nbias_cp, peak over final (mV)
     - 9.45
     - 7.83
     - 6.65
     - 
   * - nbias_ring, peak over final (mV)
     - 4.99
     - 5.13
     - 5.21
     - 
   * - pbias_ring, peak below final (mV)
     - 4.03
     - 4.31
     - 4.51
     - 
   * - vmid, peak over final (mV)
     - 16.65
     - 17.69
     - 22.73
     - 
   * - bias supply current, peak over final (%)
     - 6.34
     - 2.04
     - 15.80
     - 
   * - vmid at the end of the run less its operating point (mV)
     - −0.020
     - 0.924
     - −0.892
     - 

The core resistor voltage reads the core's own current. On 7659cc0 vmid was the mirror's copy
into a resistor and read the mirror outputs' current in per cent, and on 37f972e the same
figure reads the bandgap's output. The line peaks before run rises are
read from the run's saved waveforms (``cold.npz``) between enable and 2.04 µs, over
nbias_cp, nbias_ring, pbias_ring, vmid and the three filtered nodes. A peak within 0.1 % of
the final value counts as none, and neither the core nor any line overshoots at enable. The
largest peak is nbias_cp at ss (0.24 mV). Every peak in the
whole run comes 0 to 0.25 µs after run and preset rise at 2.04 µs, when the ring starts and
the pump's preset loads vmid, and the core resistor voltage moves by under 0.01 mV then. These
are load steps on the bias lines, which the start-up can't remove.

The ring current and every filtered node meet their limits at both corners. On 7659cc0 the
filtered vmid node followed vmid within 0.01 mV, but vmid in the running circuit settled about
0.9 mV from its operating point, above it at ss and below it at ff, so the vmid node met the
1 mV rule at the loop's closing with about 0.1 mV to spare. The cause of that offset was not
found.

On 37f972e, whose circuits are those of the bandgap as amended up to 0708ecd, the cold start
at ss (1206 s of CPU) puts the filtered vmid node 0.020 mV from its operating point as the
loop closes and within 1 mV from 2.53 µs, so the 0.9 mV offset is gone. vmid peaks 16.7 mV
over its final value after preset rises, against 17.7 mV, and the bias supply current peaks
6.3 % over its final value, against 2.0 %. The line peaks before run rises were not read from
this run's waveforms. The cold start at ff was not run on the bandgap.

Frequency step when the bypass opens
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step is the difference at the opening of two quadratic fits of edge time against edge
count, one over the 200 ns before the opening and one over the 200 ns after it, so the slow
return of the filtered nodes after the opening does not dilute it.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - ring frequency before (MHz)
     - 655.131
     - 505.948
     - 898.694
     - 
   * - ring frequency after (MHz)
     - 655.141
     - 505.951
     - 898.705
     - 
   * - step at the opening (ppm)
     - 15.9
     - 9.3
     - 12.4
     - within ±100
   * - step of the 200 ns window means (ppm)
     - 15.2
     - 5.5
     - 11.9
     - 
   * - drift over the 200 ns before (ppm)
     - −1.1
     - 1.4
     - −0.1
     - 
   * - within 100 ppm from (µs after run)
     - 0.02
     - 0.12
     - 0.00
     - 

These figures are from 602260d, with vmid from the bandgap (141, 125 and 215 s of CPU at tt,
ss and ff). On the filter branch at b5c6f4c, with vmid a copy of the core's current, the step
read 15.3, 4.5 and 9.0 ppm, and the ring frequencies were within 0.7 % of these. Opening the
bypass moves the ring by well under 100 ppm at every corner. With the bypass closed, the ring
is within 100 ppm of its settled frequency within 0.12 µs after ``run`` rises.

Supply pushing
~~~~~~~~~~~~~~

The pushing in %/V is the frequency change over the frequency before the step. The step
transient keeps the bypass closed, so the lines settle within the 1 µs before the window, and
because a filter passes DC its settled change is also the pushing with the filters in. The AC
estimate holds ringtop and ringbot at their cycle means with ``run`` high, takes the held
currents from vdd with the filters in, and multiplies them by the ring's sensitivities to
current injected into ringtop and ringbot in the same transient. With ``run`` low, the first
stage's pull-up would feed ringtop from vdd through the stage's reversed pfet and count as
source current.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - ring frequency (MHz)
     - 655.1
     - 506.0
     - 898.7
     - 
   * - pushing from the 20 mV step (MHz/V)
     - 63.6
     - 46.9
     - 94.7
     - 
   * - pushing from the 20 mV step (%/V)
     - 9.65
     - 9.20
     - 10.50
     - 
   * - drift over the 100 ns before the step (ppm)
     - −18.8
     - 7.7
     - 5.4
     - 
   * - drift over the last 100 ns after the step (ppm)
     - 8.4
     - −1.7
     - 8.4
     - 
   * - AC estimate at 1 kHz (MHz/V)
     - 88.5
     - 107.0
     - 93.6
     - 
   * - AC estimate at 1 kHz (%/V)
     - 13.50
     - 21.15
     - 10.41
     - 
   * - AC estimate at 1 MHz, magnitude (MHz/V)
     - 39.1
     - 60.1
     - 36.3
     - 
   * - held source current from vdd (µA/V)
     - 128.8
     - 174.1
     - 123.1
     - 
   * - held sink current from vdd (µA/V)
     - 155.8
     - 168.0
     - 170.4
     - 
   * - ringtop sensitivity (MHz/µA)
     - 0.683
     - 0.614
     - 0.755
     - 
   * - ringbot sensitivity (MHz/µA)
     - −0.0034
     - −0.0008
     - −0.0038
     - 

These figures are from 602260d (226, 181 and 282 s of CPU). The pushing below the filter
corners is about 1.5 to 2.2 times that of b5f1872, where the step gave 35.4, 21.4 and
63.2 MHz/V and the AC estimate at 1 kHz 57.7, 78.4 and 61.2 MHz/V. The old vmid rose with the
supply by 0.089, 0.130 and 0.067 V/V at tt, ss and ff, which through the pair took 40 to
50 µA/V off the source current from vdd. The bandgap's vmid moves by 0.006, 0.013 and
0.003 V/V, so that cancellation is gone (AC of this bench's held deck with the bias of each
commit, 1 kHz). Above the vmid filter's corner the filtered node no longer follows vmid, so the
AC estimate at 1 MHz is unchanged (38.8, 61.6 and 35.8 MHz/V at b5f1872). The step now reads
0.72, 0.44 and 1.01 times the AC estimate at 1 kHz, against 0.61, 0.27 and 1.03 before, and
the cause of that difference was not found. No row limits the pushing.

Supply step while locked
~~~~~~~~~~~~~~~~~~~~~~~~

The deck is that of ``benches/loop.py`` at the corner's fitted band and preset vctrl for
N = 24, with the supply source stepped by 90 mV in 10 ns. The step goes up from the
typical and slow corners and down from the fast one, so the supply stays within 1.71 to
1.89 V. The logic's pins and the reference driver keep their own supply. The pump closes
0.3 µs after the ring starts instead of after twice the bias's settling from enable low,
because the deck starts with the bias enabled at its operating point.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - supply after the step (V)
     - 1.89
     - 1.80
     - 1.80
     - 
   * - first phase error after closing (ps)
     - 2275
     - 2549
     - 2244
     - 
   * - mean error over 16 cycles before the step (ps)
     - −28.5
     - −74.9
     - −10.0
     - 
   * - excursion from that mean (ps)
     - −158.1
     - −175.5
     - +215.2
     - 
   * - largest error after the step (ps)
     - 186.6
     - 250.4
     - 205.3
     - 
   * - error under 100 ps from (ns after the step)
     - 225
     - 365
     - 225
     - 
   * - largest error over the last 16 cycles (ps)
     - 30.4
     - 66.7
     - 6.0
     - < 100
   * - vctrl change over the run after the step (mV)
     - −5.69
     - −6.52
     - +7.97
     - 

These figures are from 602260d (1280, 1172 and 1318 s of CPU), with the band and preset of
each corner's own fit. The step moves the error by 158 to 215 ps, the error is back under 100 ps within 0.37 µs, and lock holds at every corner. On b5f1872, with the bias filters resized and the old vmid,
the step moved the error by −179.6 ps at ss and +226.1 ps at ff, and the last 16 cycles read
62.6 and 16.5 ps. The tt run before that (b476f42, before the resize) moved it by −138.6 ps.
The 10 ns step is fast against the vmid filter's corner, so the excursion follows the pushing
at 1 MHz, which the bandgap did not change.

The first run at ff on the release circuits gave no figure, because its operating point did
not converge (gmin and source stepping both failed) and ngspice's transient operating point,
which it fell back on, dropped the ``.ic`` on vctrl. The loop deck now guides the operating
point with the fitted bias lines (see the design notes).

Control gain
~~~~~~~~~~~~

The held ring's cycle means come from the free-running ring 2 µs after its start with the
bypass closed, as in supply_pushing. The gain is that of the source current, which sets the
ring's frequency. It rises by 0.07 to 0.08 dB between 1 and 100 kHz, around the filter
corners, and stays within 0.01 dB of that level from 100 kHz to 2.2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - ring frequency (MHz)
     - 655.1
     - 506.0
     - 898.7
     - 
   * - held source current (µA)
     - 746.5
     - 605.1
     - 895.9
     - 
   * - source current from vctrl at 1 kHz (µA/V)
     - 558.9
     - 449.1
     - 687.7
     - 
   * - sink current from vctrl at 1 kHz (µA/V)
     - 336.6
     - 278.4
     - 402.9
     - 
   * - largest change of the source's gain up to 2.2 MHz (dB)
     - +0.076
     - +0.066
     - +0.082
     - 
   * - largest change of the source's gain up to 22 MHz (dB)
     - +0.076
     - +0.066
     - +0.082
     - 
   * - phase of the source's gain at 2.2 MHz (°)
     - −0.76
     - −0.92
     - −0.68
     - 

These figures are from 602260d (133, 109 and 176 s of CPU). On 0a8c771, before the bias
filters were resized, the gain fell by 0.12 to 0.13 dB over the same span instead. The
bandgap is not the cause, since the same AC deck at tt with the bias of 09cf125 gives the same
rise (+0.076 dB).
