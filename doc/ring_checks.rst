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
schematic of the ring and bias. Each run held one core. Commits ``b476f42`` and ``0a8c771``
carry the circuits of the ring branch's ``b77247d``, whose devices are those of its later
``1f60900``, which changes comments only. The cold start ran at ``7659cc0``, on the
bias with its current-limited start-up kick.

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
     - ff_n40C_1v89
     - 7659cc0
     - 913
   * - bypass_step
     - tt_025C_1v80
     - b476f42
     - 94
   * - bypass_step
     - ss_125C_1v71
     - b476f42
     - 78
   * - bypass_step
     - ff_n40C_1v89
     - b476f42
     - 129
   * - supply_pushing
     - tt_025C_1v80
     - b476f42
     - 148
   * - supply_pushing
     - ss_125C_1v71
     - b476f42
     - 113
   * - supply_pushing
     - ff_n40C_1v89
     - b476f42
     - 194
   * - locked_step
     - tt_025C_1v80
     - b476f42
     - 739
   * - locked_step
     - ss_125C_1v71
     - 0a8c771
     - 682
   * - locked_step
     - ff_n40C_1v89
     - b476f42
     - 776
   * - vctrl_gain
     - tt_025C_1v80
     - 0a8c771
     - 81
   * - vctrl_gain
     - ss_125C_1v71
     - 0a8c771
     - 62
   * - vctrl_gain
     - ff_n40C_1v89
     - 0a8c771
     - 108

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
   :widths: 46 16 16 16

   * - Figure
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - ring current at the end of the run (µA)
     - 635.5
     - 896.3
     - 
   * - largest ring current error over the first count (%)
     - 0.041
     - 0.001
     - ≤ 0.1
   * - ring current within 0.1 % from (µs after enable)
     - 3.02
     - 2.56
     - before 3.17
   * - filtered pbias, error over the first count (mV)
     - 0.14
     - 0.09
     - 
   * - filtered nbias, error over the first count (mV)
     - 0.04
     - 0.10
     - 
   * - filtered vmid, error over the first count (mV)
     - 1.01
     - 0.89
     - 
   * - filtered pbias, error as the loop closes (mV)
     - −0.103
     - 0.088
     - within ±1
   * - filtered nbias, error as the loop closes (mV)
     - 0.030
     - −0.102
     - within ±1
   * - filtered vmid, error as the loop closes (mV)
     - 0.926
     - −0.892
     - within ±1
   * - filtered pbias within 1 mV from (µs after enable)
     - 2.56
     - 2.30
     - before 10.50
   * - filtered nbias within 1 mV from (µs after enable)
     - 2.48
     - 2.24
     - before 10.50
   * - filtered vmid within 1 mV from (µs after enable)
     - 3.18
     - 2.30
     - before 10.50
   * - core resistor voltage, peak over final (%)
     - 0.0005
     - 0.0003
     - ≤ 0.1
   * - bias lines before run rises, largest peak past final (%)
     - 0.035
     - 0.001
     - ≤ 0.1
   * - mirror current on vmid, peak over final (%)
     - 1.76
     - 2.21
     - 
   * - nbias_cp, peak over final (mV)
     - 7.83
     - 6.65
     - 
   * - nbias_ring, peak over final (mV)
     - 5.13
     - 5.21
     - 
   * - pbias_ring, peak below final (mV)
     - 4.31
     - 4.51
     - 
   * - vmid, peak over final (mV)
     - 17.69
     - 22.73
     - 
   * - bias supply current, peak over final (%)
     - 2.04
     - 15.80
     - 
   * - vmid at the end of the run less its operating point (mV)
     - 0.924
     - −0.892
     - 

The core resistor voltage reads the core's own current, and vmid, the mirror's copy into a
resistor, reads the mirror outputs' current in per cent. The line peaks before run rises are
read from the run's saved waveforms (``cold.npz``) between enable and 2.04 µs, over
nbias_cp, nbias_ring, pbias_ring, vmid and the three filtered nodes. A peak within 0.1 % of
the final value counts as none, and neither the core nor any line overshoots at enable. The
largest peak is nbias_cp at ss (0.24 mV). Every peak in the
whole run comes 0 to 0.25 µs after run and preset rise at 2.04 µs, when the ring starts and
the pump's preset loads vmid, and the core resistor voltage moves by under 0.01 mV then. These
are load steps on the bias lines, which the start-up can't remove.

The ring current and every filtered node meet their limits at both corners. The filtered vmid
node follows vmid within 0.01 mV, but vmid in the running circuit settles about 0.9 mV from
its operating point, above it at ss and below it at ff, so the vmid node meets the 1 mV rule
at the loop's closing with about 0.1 mV to spare. The cause of that offset was not found.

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
     - 654.502
     - 508.984
     - 892.595
     - 
   * - ring frequency after (MHz)
     - 654.512
     - 508.989
     - 892.604
     - 
   * - step at the opening (ppm)
     - 15.3
     - 4.5
     - 9.0
     - within ±100
   * - step of the 200 ns window means (ppm)
     - 14.3
     - 8.7
     - 10.4
     - 
   * - drift over the 200 ns before (ppm)
     - −0.4
     - 4.3
     - 0.2
     - 
   * - within 100 ppm from (µs after run)
     - 0.02
     - 0.04
     - 0.00
     - 

These figures are from the filter branch at b5c6f4c (88, 68 and 118 s of CPU at tt, ss and
ff), after the bias filters were resized for their own noise (noise guide, Noise split). The
larger pbias and vmid capacitors take up the switches' charge, so the step fell from 37.1,
19.6 and 21.2 ppm on the circuits of b476f42. Opening the bypass moves the ring by well under
100 ppm at every corner. With the bypass closed, the ring is within 100 ppm of its settled
frequency within 40 ns after ``run`` rises.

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
     - 654.5
     - 509.0
     - 892.6
     - 
   * - pushing from the 20 mV step (MHz/V)
     - 34.3
     - 18.3
     - 62.6
     - 
   * - pushing from the 20 mV step (%/V)
     - 5.21
     - 3.56
     - 6.98
     - 
   * - drift over the last 100 ns after the step (ppm)
     - −1.1
     - −4.2
     - −0.0
     - 
   * - AC estimate at 1 kHz (MHz/V)
     - 58.0
     - 78.7
     - 61.4
     - 
   * - AC estimate at 1 kHz (%/V)
     - 8.86
     - 15.46
     - 6.88
     - 
   * - AC estimate at 1 MHz, magnitude (MHz/V)
     - 33.2
     - 57.8
     - 27.5
     - 
   * - held source current from vdd (µA/V)
     - 84.8
     - 127.6
     - 80.2
     - 
   * - held sink current from vdd (µA/V)
     - 129.3
     - 138.6
     - 145.2
     - 
   * - ringtop sensitivity (MHz/µA)
     - 0.681
     - 0.614
     - 0.759
     - 
   * - ringbot sensitivity (MHz/µA)
     - −0.0025
     - −0.0027
     - −0.0039
     - 

The step and the AC estimate agree within 2 % at ff, but the AC estimate reads 1.7 times the
step at tt and 4.3 times at ss, so the step is the pushing to use. The cause of the difference
was not found. Above the filter corners the AC estimate falls, to between 0.45 and 0.75 of its
1 kHz value at 1 MHz.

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
     - 2689
     - 2989
     - 1559
     - 
   * - mean error over 16 cycles before the step (ps)
     - −34.2
     - −83.4
     - −16.7
     - 
   * - excursion from that mean (ps)
     - −138.6
     - −151.3
     - +191.0
     - 
   * - largest error after the step (ps)
     - 172.8
     - 234.7
     - 174.3
     - 
   * - error under 100 ps from (ns after the step)
     - 185
     - 305
     - 205
     - 
   * - largest error over the last 16 cycles (ps)
     - 31.7
     - 63.2
     - 9.0
     - < 100
   * - vctrl change over the run after the step (mV)
     - −5.01
     - −5.86
     - +7.44
     - 

At tt and ss the step moves the phase error by 139 to 151 ps, and the error is back under
100 ps within 0.31 µs, so lock holds. The first run at ff gave no figure, because its
operating point did not converge (gmin and source stepping both failed) and ngspice's
transient operating point, which it fell back on, dropped the ``.ic`` on vctrl. The loop
deck now guides the operating point with the fitted bias lines (see the design notes), and
the rerun at ff (``make ring_checks RING_CHECKS="--only locked_step --corner ff_n40C_1v89"``
at 6027347, 777 s of CPU) steps the supply down to 1.80 V, moves the error by 191 ps and is
back under 100 ps 205 ns after the step, so lock holds at every corner.

With the bias filters resized for their own noise (pbias 1.2 Mohm with about 22 pF, nbias
270 kohm, vmid 3.5 Mohm with 2.9 pF; Noise, filter resistors), the supply checks and the cold
start at ff were run again on commit b5f1872 (``python3 dev/ring_checks/run.py --only
supply_pushing``, ``--only locked_step --corner ss_125C_1v71,ff_n40C_1v89`` and ``--only
cold_start --corner ff_n40C_1v89``). The locked 90 mV step moves the error by −179.6 ps at ss
and +226.1 ps at ff, against −151.3 and +191.0 ps before. It is back under 100 ps after 345
and 225 ns, lock holds, and the last 16 cycles read 62.6 and 16.5 ps. The 20 mV step pushes
the ring by 35.4, 21.4 and 63.2 MHz/V at tt, ss and ff, and the AC estimate at 1 MHz rises to
38.8, 61.6 and 35.8 MHz/V, about 7 to 30 % above the table. Its cause was not analysed, and
no row limits it. At 1 kHz it is unchanged (57.7, 78.4 and
61.2 MHz/V). The cold start at ff settles the ring current within 0.0012 % by the first
count, and the filtered lines are within 0.09, 0.10 and 0.89 mV of their DC values as the
loop closes.

Control gain
~~~~~~~~~~~~

The held ring's cycle means come from the free-running ring 2 µs after its start with the
bypass closed, as in supply_pushing. The gain is that of the source current, which sets the
ring's frequency. It falls by 0.12 to 0.13 dB between 10 and 250 kHz, around the filter corners, and
stays within 0.01 dB of that level from 250 kHz to 4 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Limit
   * - ring frequency (MHz)
     - 654.5
     - 509.0
     - 892.6
     - 
   * - held source current (µA)
     - 745.6
     - 609.2
     - 888.0
     - 
   * - source current from vctrl at 1 kHz (µA/V)
     - 558.9
     - 448.8
     - 687.8
     - 
   * - sink current from vctrl at 1 kHz (µA/V)
     - 336.5
     - 279.0
     - 401.1
     - 
   * - largest change of the source's gain up to 2.2 MHz (dB)
     - −0.124
     - −0.130
     - −0.130
     - 
   * - largest change of the source's gain up to 22 MHz (dB)
     - −0.166
     - −0.181
     - −0.168
     - 
   * - phase of the source's gain at 2.2 MHz (°)
     - −0.70
     - −0.82
     - −0.64
     - 
