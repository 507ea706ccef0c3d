Crossings
=========

The three sign-off corners pair slow process with heat and low supply, and fast process with
cold and high supply. The specification's ranges also allow the crossings below, and each
block's shortest bench was run once at each of them, outside CI. The
configuration ``dev/crossings.toml`` holds the four crossing corners, and ``make crossings``
reruns the benches there.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 12

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res_high_po and MIM
   * - ss_n40C_1v71
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ff_125C_1v71
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ss_125C_1v71_rclow
     - ss
     - 1.71 V
     - 125 °C
     - low
   * - ff_n40C_1v89_rchigh
     - ff
     - 1.89 V
     - −40 °C
     - high

Results
-------

Every figure below comes from ``signoff sim dev/crossings.toml BENCH`` at the crossing named,
without mismatch unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 20 13 13 13 13 12

   * - Bench
     - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
     - Limit
   * - vco
     - lowest frequency (MHz)
     - 267.8
     - 567.8
     - 498.8
     - 313.3
     - ≤ 600
   * - vco
     - highest frequency (MHz)
     - 1292.8
     - 1912.0
     - 1617.6
     - 1553.9
     - ≥ 1200
   * - vco
     - least band overlap (%)
     - 50.1
     - 60.0
     - 55.8
     - 47.8
     - ≥ 10
   * - pfdcp
     - offset, worse end (ps)
     - −16.4
     - +17.6
     - −3.1
     - +18.8
     - ±60 with mismatch
   * - pfdcp
     - reset width (ps)
     - 367
     - 248
     - 335
     - 209
     -
   * - pfdcp
     - dead zone (%)
     - 2.6
     - 5.9
     - 5.5
     - 7.0
     - ≤ 10
   * - preset
     - settle from 0 V (ns)
     - 214
     - 109
     - 150
     - 182
     - ≤ 500
   * - preset
     - idle pump leakage at 0.80 V (nA)
     - 0.001
     - 0.006
     - 0.006
     - 0.001
     -
   * - duty
     - duty at the spine (%)
     - 48.94
     - 50.47
     - 49.98
     - 49.80
     - 47 to 53

Findings
--------

The ring, the preset follower and the output clock hold their rows at every crossing. The
PFD and pump rows come from the drawn PFD and pump, extracted (``signoff sim
dev/crossings.toml pfdcp --samples 0`` at aa957cc). The preset rows come from the schematic
PFD and pump of the last release and were not rerun on the drawn blocks. Two findings of the
last release, both mended, and one open:

* At ss_n40C_1v71 the offset bench with 30 mismatch samples (own row static_phase_cold in
  ``dev/crossings.toml``) found the PFD's armed node stuck near 0.7 V after reset in 18 of
  30 samples, because the keeper that holds it low outran the two-device precharge stack at
  the slow, cold end. That flop then never fired, which the bench read as offsets near
  ±2.5 ns in 15 runs and as lost edges in 3. With the keepers at twice the length, every
  sample arms. On those schematics the row read 54.4 ps (|mean| + 3σ, limit 60).
* The pump now stays on whenever the PLL is enabled, with the PFD's reset holding both
  currents in the dump branch in preset and standby. In that state it leaks 6 pA into vctrl
  at ff_125C_1v71, where the pump switched off leaked 26 nA, which would have drooped the
  filter by about 20 mV over 20 us of standby.
* On the drawn PFD and pump, static_phase_cold reads −66.2 ps (mean −19.5 ps, σ 15.6 ps over
  30 samples), over its limit. The PFD's reset pulse was lengthened at every corner to keep
  the dead zone at ff, and the offset spread grows with the pulse. With the shorter pulse the
  row read −60.6 ps. It stands in the pending list.

The duty bench was also run with 30 mismatch samples at ss_n40C_1v71: the mean less three
sigma is 47.45 %, inside 47 % by 0.45 points. The divider bench was not run at the crossings.

Ring on its filtered bias
-------------------------

The ring and its bias were rebuilt for noise after the runs above, so the ring's benches were
run again at the crossings on the filtered bias (``make crossings CROSSING_BENCHES="vco drift
preset"`` at 6027347, schematic ring and bias, extracted PFD and pump where the bench holds
them).

.. list-table::
   :header-rows: 1
   :widths: 22 20 13 13 13 13 12

   * - Bench
     - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
     - Limit
   * - vco
     - lowest frequency (MHz)
     - 275.3
     - 545.5
     - 470.7
     - 332.8
     - ≤ 600
   * - vco
     - highest frequency (MHz)
     - 1304.2
     - 2014.5
     - 1685.8
     - 1597.7
     - ≥ 1200
   * - vco
     - least band overlap (%)
     - 51.3
     - 50.2
     - 50.8
     - 47.0
     - ≥ 10
   * - drift
     - least band reach left (%)
     - 2.01
     - 6.14
     - **−0.60**
     - failed
     - ≥ 0
   * - preset
     - settle from 0 V (ns)
     - 224
     - 115
     - 161
     - 190
     - ≤ 500

The ring keeps its range at every crossing. The drift bench misses at ss_125C_1v71_rclow,
where a band searched at one extreme of temperature and supply is 0.60 % of the target short
of reach at another. At ff_n40C_1v89_rchigh the drift bench stops, because it reads no
frequency for band 0 at vctrl = vmid, 125 °C and 1.89 V within its measurement window. That
crossing was not analysed further in this release. Both stand in the pending list. The pfdcp,
duty and divider benches were not rerun at the crossings on the filtered bias.

Redrawn PFD and pump, skewed ring output stage
----------------------------------------------

After the PFD and pump were redrawn for static phase and the ring's first output inverter was
skewed, every block's bench was run again at the four crossings: the pfdcp bench with 30
mismatch samples (``signoff sim dev/crossings.toml pfdcp --samples 30`` at 9c2ffd9, extracted
PFD and pump), and the vco, drift, preset, duty and divider benches without mismatch
(``signoff sim dev/crossings.toml BENCH -j 2 --corner`` with the four crossings, at a8c7817,
schematic ring, bias and dividers, extracted PFD and pump where the bench holds them). The
divider bench ran at the crossings for the first time.

.. list-table::
   :header-rows: 1
   :widths: 22 20 13 13 13 13 12

   * - Bench
     - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
     - Limit
   * - vco
     - lowest frequency (MHz)
     - 275.3
     - 545.5
     - 470.7
     - 332.8
     - ≤ 600
   * - vco
     - highest frequency (MHz)
     - 1304.6
     - 2014.4
     - 1686.5
     - 1597.5
     - ≥ 1200
   * - vco
     - least band overlap (%)
     - 51.3
     - 50.2
     - 50.7
     - 47.1
     - ≥ 10
   * - drift
     - least band reach left (%)
     - 1.94
     - 6.20
     - **−0.60**
     - **−2.57**
     - ≥ 0
   * - pfdcp
     - static phase, \|mean\| + 3σ (ps)
     - 48.5
     - 36.5
     - 38.9
     - 44.9
     - ±60
   * - pfdcp
     - worst dead-zone sample (%)
     - 5.8
     - 7.9
     - 6.1
     - 9.1
     - ≤ 10
   * - preset
     - settle from 0 V (ns)
     - 225
     - 115
     - 163
     - 189
     - ≤ 500
   * - duty
     - output duty (%)
     - 48.94
     - 50.47
     - 49.98
     - 49.80
     - 47 to 53
   * - divn
     - divided periods in error, M = 6 to 12
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing, and every figure but the drift bench's is met. The drift
bench now runs at ff_n40C_1v89_rchigh, where the old output stage left numira_div2 without
edges on bands 0 to 4 at 125 °C. It reads −2.57 % there: at 125 °C, 1.71 V and N = 24, band 0
counts 69.9 and band 1 about 59.8, readings of 69 and 59 tie, the tie keeps band 0, and band 0
at 0.80 V still runs above the target because vmid (0.92 V) sits only 0.12 V above the bottom
of the control range. At ss_125C_1v71_rclow vmid sits high instead (1.07 to 1.11 V), and the
drift bench reads −0.60 %. Both stand in the pending list, with the cal_fail window, whose
ends fail at the same two crossings for the same cause.

Bandgap vmid
~~~~~~~~~~~~

With vmid from the bandgap in numira_bias and the core's mirror widened, the drift bench meets
band_drift at every crossing (drift bench, schematic ring and bias of 7ceda88). vmid holds
1.0105 to 1.0255 V at the four extremes of every crossing, where it ran from 0.92 to 1.11 V
before.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 10

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
     - Limit
   * - least band reach left (%)
     - 2.209
     - 4.683
     - 1.251
     - 2.705
     - ≥ 0
   * - vmid at the four extremes (V)
     - 1.0161 to 1.0176
     - 1.0161 to 1.0195
     - 1.0182 to 1.0253
     - 1.0105 to 1.0157
     -

The first bandgap build (602260d) read −2.62 % at ss_125C_1v71_rclow. There the core's current
fell 11 % from 1.89 to 1.71 V at −40 °C, and the old vmid had fallen with it. The other
benches were not rerun at the crossings for this change.
