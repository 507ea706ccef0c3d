Crossings
=========

The three sign-off corners pair slow process with heat and low supply, and fast process with
cold and high supply. The specification's ranges also allow the crossings below, and each
block's shortest bench was run once at each of them, outside CI, on the schematics. The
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
     - −22.9
     - +4.6
     - −10.8
     - +2.9
     - ±60 with mismatch
   * - pfdcp
     - reset width (ps)
     - 277
     - 193
     - 252
     - 164
     -
   * - pfdcp
     - dead zone (%)
     - 3.0
     - 7.6
     - 8.3
     - 5.0
     - ≤ 10
   * - preset
     - settle from 0 V (ns)
     - 213
     - 111
     - 147
     - 183
     - ≤ 500
   * - preset
     - idle pump leakage at 0.80 V (nA)
     - 0.001
     - 26.2
     - 1.40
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

The ring, the preset follower and the output clock hold their rows at every crossing. Two
findings remain open:

* At ss_n40C_1v71 the offset bench with 30 mismatch samples (own row static_phase_cold in
  ``dev/crossings.toml``) found the pump's replica loop latched from enable in 11 of 28
  samples, with offsets near ±2.5 ns, and two runs stopped because the PFD's edges were lost.
  The pump is not mended in this release, and the case stands in the pending list
  (``crossing-pfdcp-cold``).
* At ff_125C_1v71 the idle pump leaks 26 nA into vctrl, against 1.4 nA at ss_125C_1v71. Over
  20 us of standby that droops the 26 pF filter by about 20 mV, or 1.2 % of frequency at
  0.58 /V. The model bench's relock row runs at 125 °C at every corner with the leakage that
  its fit measures there.

The duty bench was also run with 30 mismatch samples at ss_n40C_1v71: the mean less three
sigma is 47.45 %, inside 47 % by 0.45 points. The divider bench was not run at the crossings.
