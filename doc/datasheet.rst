Numira datasheet
================

Numira is an integer-N charge-pump PLL on SKY130 that makes a 300 to 600 MHz clock, in 50 MHz
steps, from a 50 MHz reference. It is meant for one instance per core cluster, and it drives
1 pF of cluster spine. Between bursts you can park it in standby, which keeps its band code and
control voltage, so it relocks in microseconds without a new band search.

.. code-block:: text

   ref ──►┌─────┐ up,dn ┌──────────┐ vctrl  ┌──────────┐ 0.6-1.2 GHz ┌──────┐ 0.3-0.6 GHz ┌────────┐
          │ PFD ├──────►│ pump and ├───┬───►│ ring VCO ├────────────►│ TSPC ├──────┬─────►│ buffer ├──► clkout, 1 pF
     ┌───►│     │       │ replica  │   │    │ 4-bit    │             │  /2  │      │      └────────┘
     │ fb └─────┘       └──────────┘ R1,C1,C2 bank    │             └──────┘      │
     │      │ up_sense, dn_sense            └──────────┘                          │
     └──────┼───────────────────── divide by M = 6 to 12 ◄──────────────────────────┘
            ▼
     numira_ctrl at 50 MHz: sequencer, band search, lock detect, standby, registers
   bias: pump current, ring current, vmid

A tristate PFD compares the reference with the divided feedback clock. Its pulses drive a
current-steering charge pump whose up and down currents are matched by a replica branch, held
at the output voltage by a small NMOS-input amplifier, which keeps the static phase error low.
The pump charges R1 in series with C1, with C2 across, and the control voltage vctrl tunes a
three-stage current-starved ring. A 4-bit MIM bank gives the ring 16 overlapping bands that
cover 600 to 1200 MHz at every corner, and a higher band code adds capacitance and lowers the
frequency. A TSPC divide-by-2 makes the output clock, which a four-stage buffer drives onto the
spine, and a programmable divide-by-M (M = 6 to 12) returns the feedback clock, so N = 2M runs
from 12 to 24. A constant-current bias on res_high_po feeds the pump and the ring. A small
bandgap in the same block sets vmid, the middle of the control range, at 1.01 to 1.03 V over
every corner and every extreme of temperature and supply.

The ring's current is a fixed part from long, cascoded pfet units plus a degenerated
transconductance of vctrl − vmid, so its fractional gain is the same in every band. Every bias
line that the ring's current uses (its pbias and nbias lines and vmid at the pair's gate)
passes an RC low-pass near 6 to 13 kHz inside the ring, far below the loop bandwidth, which keeps
the bias's own noise out of the ring. A switch shorts each filter while cp_enable is low,
that is from enable through the band search and from standby entry until the loop closes
again, so the search and the restart after standby see settled lines.

The IP has two parts. numira_pll is the analog loop, a SPICE subcircuit whose PFD and pump are
drawn by Magic Tcl scripts and whose other blocks are schematics. numira_ctrl is the control
logic, synthesisable SystemVerilog for sky130_fd_sc_hd clocked by the reference. It starts the
loop, chooses the band, detects lock and loss of lock, parks the loop in standby and holds the
registers.

The loop bench's fit gives the loop's main parameters at each corner (CI 6027347, with the
extracted PFD and pump).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss
     - ff
   * - Pump current at vctrl = 1.0 V
     - 57.7 µA
     - 49.3 µA
     - 67.7 µA
   * - R1, C1, C2
     - 11.00 kΩ, 24.07 pF, 2.02 pF
     - 13.18 kΩ, 27.00 pF, 2.27 pF
     - 9.20 kΩ, 21.30 pF, 1.79 pF
   * - vmid
     - 1.023 V
     - 1.005 V
     - 1.029 V
   * - PFD reset pulse
     - 289 ps
     - 363 ps
     - 229 ps
   * - Band 0, vctrl 0.80 to 1.25 V
     - 1252 to 1624 MHz
     - 1024 to 1299 MHz
     - 1621 to 2111 MHz
   * - Band 15, vctrl 0.80 to 1.25 V
     - 381 to 498 MHz
     - 295 to 378 MHz
     - 530 to 694 MHz

Pins
----

You connect numira_ctrl to numira_pll pin for pin: band[3:0] to band0 to band3, m[3:0] to m0
to m3, divider_rstb to rstb, fb to fb_clk, and enable, run, cp_enable, preset, up_sense and
dn_sense to the pins of the same names. The reference drives both ref and ref_clk. The cluster
sees rst_n, standby, the register bus, lock, lol, cal_fail and clkout.

.. list-table:: numira_pll, the analog loop
   :header-rows: 1
   :widths: 18 10 18 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     -
     - 1.8 V supply and ground
   * - ref
     - in
     - reference
     - 50 MHz reference, full-swing CMOS
   * - enable
     - in
     - ref_clk
     - starts the bias, and with it the pump's currents
   * - run
     - in
     - ref_clk
     - starts the ring. Low stops it in a known state.
   * - preset
     - in
     - ref_clk
     - drives vctrl to vmid through the pump's preset follower
   * - cp_enable
     - in
     - ref_clk
     - closes the loop. Low holds the PFD in reset, which steers both pump currents to the
       dump node and tristates the pump's output, and bypasses the ring's bias filters.
   * - rstb
     - in
     - ref_clk
     - releases the divider on a reference edge
   * - band0 to band3
     - in
     - ref_clk
     - band code, 0 fastest
   * - m0 to m3
     - in
     - ref_clk
     - M = N/2 in binary, 6 to 12
   * - clkout
     - out
     - output clock
     - 300 to 600 MHz into the 1 pF spine
   * - fb
     - out
     - feedback clock
     - divided clock, 50 MHz in lock
   * - up_sense, dn_sense
     - out
     - PFD pulses
     - buffered copies of the PFD's up and down pulses for the lock detector
   * - vctrl
     - analog
     -
     - control voltage, 0.80 to 1.25 V in lock. Any load on it adds to the filter, so leave it
       unconnected.

.. list-table:: numira_ctrl, the control logic
   :header-rows: 1
   :widths: 18 10 18 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - ref_clk
     - in
     - reference
     - 50 MHz reference, clocks every register but the feedback counter
   * - fb_clk
     - in
     - feedback clock
     - divided clock from numira_pll, clocks the Gray-coded feedback counter
   * - rst_n
     - in
     - asynchronous
     - reset, active low, released through a two-stage synchroniser
   * - standby
     - in
     - asynchronous
     - standby request, through a two-stage synchroniser, ORed with the standby bit
   * - up_sense, dn_sense
     - in
     - PFD pulses
     - pulses whose width the lock detector judges
   * - addr[3:0], wdata[7:0], we
     - in
     - ref_clk
     - register bus, sampled on the rising reference edge
   * - rdata[7:0]
     - out
     - ref_clk
     - read data, valid one reference cycle after addr
   * - lock
     - out
     - ref_clk
     - the loop is locked
   * - lol
     - out
     - ref_clk
     - sticky loss of lock
   * - cal_fail
     - out
     - ref_clk
     - the band search found no band that reaches the target
   * - band[3:0], m[3:0], enable, run, cp_enable, preset, divider_rstb
     - out
     - ref_clk
     - controls of numira_pll, each from a flip-flop on the rising reference edge

Registers
---------

Writes take effect on the rising reference edge while we is high. A read returns the
addressed register one reference cycle after addr is presented, and unused addresses and
reserved bits read 0. The bus stays in reset for two reference cycles after rst_n rises, so a
write in those cycles is lost.

.. list-table:: CONTROL, address 0x0
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0
     - enable
     - read/write
     - 1
     - runs the PLL. Clearing it returns the logic to OFF and sets search_pending.
   * - 1
     - standby
     - read/write
     - 0
     - requests standby, ORed with the standby pin
   * - 2
     - override
     - read/write
     - 0
     - a search loads the OVERRIDE code instead of searching, and the band follows OVERRIDE
       at once
   * - 7:3
     -
     - read
     - 0
     - reserved

.. list-table:: DIVIDE, address 0x1
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 4:0
     - n
     - read/write
     - 24
     - N, the feedback division. Only even values from 12 to 24 are accepted, and any other
       write is ignored.
   * - 7:5
     -
     - read
     - 0
     - reserved

.. list-table:: OVERRIDE, address 0x2
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 3:0
     - band
     - read/write
     - 0
     - band code used while the override bit is set
   * - 7:4
     -
     - read
     - 0
     - reserved

.. list-table:: STATUS, address 0x3
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0
     - lock
     - read
     - 0
     - same as the lock pin
   * - 1
     - lol
     - read, write 1 to clear
     - 0
     - same as the lol pin. A write that changes N clears it too.
   * - 2
     - cal_fail
     - read
     - 0
     - same as the cal_fail pin
   * - 3
     - search_pending
     - read
     - 1
     - a band search is owed. Set by reset, by a write that changes N and while enable is 0,
       and cleared only when a search finishes.
   * - 4
     - parked
     - read
     - 0
     - the loop is parked in standby
   * - 7:5
     -
     - read
     - 0
     - reserved

.. list-table:: BAND, address 0x4
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 3:0
     - band
     - read
     - 0
     - band code in use, from the search or from OVERRIDE
   * - 7:4
     -
     - read
     - 0
     - reserved

.. list-table:: COUNT, address 0x5
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 7:0
     - count
     - read
     - 0
     - feedback edges in the last window of 64 reference cycles, 255 when more. It reads 64 ± 1
       in lock.

.. list-table:: STATE, address 0x6
   :header-rows: 1
   :widths: 8 16 12 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 2:0
     - state
     - read
     - 0
     - sequencer state: 0 OFF, 1 BIAS, 2 PRESET, 3 SEARCH, 4 ALIGN, 5 RUN, 6 FAIL
   * - 7:3
     -
     - read
     - 0
     - reserved

Programming
-----------

Power-up and reset
~~~~~~~~~~~~~~~~~~

Hold rst_n low while the supply comes up and start the reference. The reference must run
whenever the PLL is enabled, because the logic times every step in reference cycles. While
rst_n is low, every output of numira_ctrl is low except m, which is 12. Once you release
rst_n, the PLL starts by itself, because the enable bit resets to 1 and DIVIDE to N = 24. You
can follow the steps below in STATE.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - State
     - Length
     - What happens
   * - BIAS
     - 100 cycles (2 µs)
     - the bias starts, the ring stays stopped
   * - PRESET
     - 50 cycles (1 µs)
     - the ring runs and the preset follower drives vctrl to vmid
   * - SEARCH
     - five counts, about 7.4 µs
     - the band search, with vctrl held at vmid and the pump tristated
   * - ALIGN
     - 2 cycles
     - the divider is held, so that it restarts on a reference edge
   * - RUN
     - until a change
     - the preset is released and the pump and divider start on the same reference edge, which
       closes the loop

Lock follows about 1.4 µs after the loop closes, because the lock detector needs one full
count window. The cold_lock row gives the time from reset release to lock. To hold the PLL off,
write 0x00 to CONTROL, which returns the logic to OFF from any state, and write 0x01 to start
it again from BIAS.

Band search
~~~~~~~~~~~

The search runs at every start and after every change of N. Each trial sets a band, waits 8
reference cycles and counts feedback edges over 64 reference cycles, against a target of 64.
Four trials settle the code from its most significant bit, keeping a bit while the count is
above 64. A fifth count then compares the result with the next slower band and keeps the band
whose count is nearer 64, because the successive approximation alone can end on a band whose
floor lies above the target. cal_fail is asserted when the kept count lies outside 58 to 71,
which is the reach of a band. You can read the chosen band in BAND and the last count in
COUNT.

To force a band, write it to OVERRIDE and then write 0x04 and 0x05 to CONTROL. The sequence
restarts with the override bit set, and the search step loads your code and counts as a
finished search. Note that the band follows OVERRIDE as soon as the override bit is set, so
setting it while locked will normally cause a loss of lock.

Changing N
~~~~~~~~~~

Write the new N to DIVIDE. A write that changes N clears lock at once and sends the sequencer
back to PRESET, so the loop presets vctrl, searches the band for the new N and closes again, as
at a cold start without the bias step. A write of the N already in use changes nothing, and
lock stays. Odd values and values outside 12 to 24 are ignored, so read DIVIDE back when you
need to confirm a write. If you write N during standby, the search waits for the exit.

Standby
~~~~~~~

Set the standby bit in CONTROL (write 0x03) or raise the standby pin to enter standby. The bit
and the pin are ORed, so the loop leaves standby once both are low. The pin acts a few
reference cycles after it changes, because of its synchroniser. On entry the loop is parked at
once: cp_enable falls and tristates the pump, run falls and stops the ring, the divider is held
and lock falls. The band code and the charge on the filter are kept, and STATUS shows parked.
Standby sets no lol. The reference must keep running in standby.

On exit the ring restarts first and runs for 10 reference cycles (0.2 µs). The divider is then
released and the pump closed on the same reference edge, and lock returns once the lock
detector has seen one full window and 32 quiet cycles. The relock row gives the time from
release to lock after 20 µs of standby at 125 °C. If a search was pending when standby ended,
because N was written during standby or standby cut a search short, the sequencer runs the
whole search again from PRESET.

Lock, loss of lock and calibration failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock flag rises after 32 consecutive reference cycles in which no up or down pulse
outlasted the lock detector's delay window, with the last window count within 64 ± 1. When it
rises, the phase error at the PFD has stayed within ±2 ns for the 32 cycles before, which the
loop model asserts. Lock falls without lol whenever the logic opens the loop, that is in
standby, after a change of N and while enable is 0.

The lol flag is set, and lock falls with it, when a window count is off 64 by 2 or more while
locked, or on four wide pulses in a row. The loop stays closed on the same band, and lock can return by
itself, but lol stays high until you write 0x02 to STATUS or change N. If lol recurs, write
0x00 and then 0x01 to CONTROL to run a new band search.

The cal_fail flag means that no band reaches N × 50 MHz at the present process, supply and
temperature. The sequencer then stops in FAIL, with the ring running at the preset and the
pump tristated, and lock stays low. cal_fail stays high until the next search starts, which
you cause by writing another N or by writing 0x00 and then 0x01 to CONTROL.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supply, vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
     - 1.8 V ±5 %
   * - Temperature
     - −40 °C
     - 25 °C
     - 125 °C
     -
   * - Reference frequency
     -
     - 50 MHz
     -
     - full-swing CMOS from two inverters in the benches
   * - Output frequency
     - 300 MHz
     -
     - 600 MHz
     - N × 50 MHz, N even from 12 to 24
   * - Load on clkout
     -
     - 1 pF
     -
     - cluster spine
   * - Load on up_sense and dn_sense
     -
     - 16 fF
     -
     - three lock detector inputs and 100 µm of route
   * - vctrl in lock
     - 0.80 V
     -
     - 1.25 V
     - the control range

The results below are taken at three corners. Resistors and capacitors follow the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 16 22

   * - Corner
     - Short name
     - Process
     - Supply
     - Temperature
     - res_high_po and MIM
   * - tt_025C_1v80
     - tt
     - typical
     - 1.80 V
     - 25 °C
     - typical
   * - ss_125C_1v71
     - ss
     - slow
     - 1.71 V
     - 125 °C
     - high
   * - ff_n40C_1v89
     - ff
     - fast
     - 1.89 V
     - −40 °C
     - low

Results
-------

Every figure below comes from the clean-clone CI run of commit b505d3c on 2026-12-23 (CI
b505d3c), which ran ``signoff run signoff/numira.toml`` and ``signoff run
signoff/numira_pfdcp.toml``. That run passed 39 of 39 rows of its spec check and failed only
on the planted filter bypass fault, whose patch no longer applied over a changed comment in
numira_vco. The commits after it carry the patch over and change no circuit or bench. The Run column names that run and the bench that printed the
figure, and it names numira_pfdcp where the figure comes from the second configuration. An
empty cell is a corner at which the row is not judged. The flow rows have no corner of the
PLL, so their figure stands in the tt column. The limits are the specification's.
Margin is the distance from the worst figure to its limit, in the row's unit (points for a row
in %), at the corner given, and a negative margin is a miss.

The Source column says what was simulated. "Schematic" means transistor schematics with
junction areas and estimated wire loads. "Layout" means the extracted PFD and pump
(capacitance only) with every other block as a schematic. "Model of layout" means the loop
model fitted at the corner to blocks simulated as in "layout". "RTL" means the control logic
in Icarus, and "routed logic" the logic after the OpenROAD flow. Note that signoff prints "on the schematic" beside every row, even where the
PFD and pump were extracted, so the Source column follows the configuration, in which every
bench that instantiates the PFD or the pump simulates their extracted layouts.

.. csv-table::
   :header: "Row", "Limit", "tt", "ss", "ff", "Margin", "Source", "Run"
   :widths: 24, 9, 8, 8, 8, 10, 10, 23

   "Lowest ring frequency (osc_low)", "≤ 600 MHz", "385.3", "295.9", "539.8", "60.2 MHz (ff)", "schematic", "CI b505d3c, vco"
   "Highest ring frequency (osc_high)", "≥ 1200 MHz", "1639.2", "1304.8", "2145.2", "105 MHz (ss)", "schematic", "CI b505d3c, vco"
   "Least band overlap (osc_overlap)", "≥ 10 %", "51.5", "41.0", "58.1", "31 points (ss)", "schematic", "CI b505d3c, vco"
   "Highest frequency at ss, −40 °C, 1.71 V (osc_high_cold, own)", "≥ 1200 MHz", "", "1318.4", "", "118 MHz (ss)", "schematic", "CI b505d3c, vco"
   "Lowest frequency at ff, 125 °C, 1.71 V (osc_low_hot, own)", "≤ 600 MHz", "", "", "551.3", "48.7 MHz (ff)", "schematic", "CI b505d3c, vco"
   "Band reach after drift (band_drift, own)", "≥ 0 %", "3.29", "2.21", "4.68", "2.21 points (ss)", "schematic", "CI b505d3c, drift"
   "Loop bandwidth, least (loop_bw_low)", "≥ 1.2 MHz", "2.341", "2.087", "2.472", "0.887 MHz (ss)", "model of layout", "CI b505d3c, model"
   "Loop bandwidth, greatest (loop_bw_high)", "≤ 4 MHz", "3.092", "2.712", "3.293", "0.707 MHz (ff)", "model of layout", "CI b505d3c, model"
   "Phase margin, least (loop_pm)", "≥ 50°", "55.7", "54.4", "56.5", "4.42° (ss)", "model of layout", "CI b505d3c, model"
   "Static phase error, \|mean\| + 3σ (static_phase)", "±60 ps", "44.3", "50.1", "37.8", "9.9 ps (ss)", "layout", "CI b505d3c, pfdcp, 30 samples"
   "Static phase error before mismatch (static_phase_nominal, own)", "±60 ps", "+10.4", "+10.3", "+10.3", "49.6 ps (tt)", "layout", "CI b505d3c, pfdcp"
   "Dead zone, worst sample (dead_zone, own)", "≤ 10 %", "6.1", "7.8", "8.5", "1.5 points (ff)", "layout", "CI b505d3c, pfdcp, 30 samples"
   "Duty cycle, mean ± 3σ (duty)", "47 to 53 %", "48.76 to 51.01", "48.18 to 51.73", "49.07 to 50.53", "1.18 points (ss)", "schematic", "CI b505d3c, duty, 30 samples"
   "Duty cycle before mismatch (duty_nominal, own)", "47 to 53 %", "49.90", "49.98", "49.80", "2.8 points (ff)", "schematic", "CI b505d3c, duty"
   "Divider periods in error, M = 6 to 12 (divn_errors, own)", "0", "0", "0", "0", "met", "schematic", "CI b505d3c, divn"
   "Preset settle from 0 V (preset_settle, own)", "≤ 500 ns", "156", "200", "132", "300 ns (ss)", "layout", "CI b505d3c, preset"
   "Reference spur (ref_spur)", "≤ −32 dBc", "−68.1", "−64.3", "−77.6", "32.3 dBc (ss)", "layout", "CI b505d3c, loop"
   "Power at 1.2 GHz into 1 pF (power)", "≤ 14 mW", "6.41", "", "", "7.59 mW (tt)", "layout", "CI b505d3c, loop"
   "Lock error, last 16 cycles (lock_typical, lock_corners)", "≤ 100 ps", "29.3", "64.0", "8.8", "36 ps (ss)", "layout", "CI b505d3c, loop"
   "Model against transistors on the phase step (model_agreement)", "≤ 20 %", "4.8", "5.7", "4.4", "14.3 points (ss)", "model and layout", "CI b505d3c, loop"
   "Integrated jitter, 10 kHz to 25 MHz (jitter)", "≤ 12 ps", "4.21", "5.26", "3.50", "6.74 ps (ss)", "model of layout, estimate", "CI b505d3c, model"
   "Integrated jitter, stretch (jitter_stretch)", "≤ 9 ps", "4.21", "5.26", "3.50", "3.74 ps (ss)", "model of layout, estimate", "CI b505d3c, model"
   "Relock after 20 µs of standby at 125 °C (relock)", "≤ 4 µs", "1.65", "1.63", "1.63", "2.35 µs (tt)", "model of layout", "CI b505d3c, model"
   "Cold lock, worst N (cold_lock)", "≤ 25 µs", "11.97", "11.93", "11.93", "13 µs (tt)", "model of layout", "CI b505d3c, model"
   "Standby exit on transistors (standby_exit)", "≤ 4 µs", "1.611", "", "", "2.39 µs (tt)", "layout and RTL", "CI aad1faa, standby"
   "Band pins changed across standby (standby_band_kept, own)", "0", "0", "", "", "met", "layout and RTL", "CI aad1faa, standby"
   "vctrl droop over 20 µs of standby (standby_droop, own)", "≤ 5 mV", "0.009", "", "", "4.99 mV (tt)", "layout and RTL", "CI aad1faa, standby"
   "Band search cases (search_cases, own)", "0", "0", "0", "0", "met", "model of layout", "CI b505d3c, model"
   "Logic bench failures (logic_bench)", "0", "0", "", "", "met", "model of layout and RTL", "CI b505d3c, logic"
   "Logic bench cases (logic_cases)", "≥ 7", "21", "", "", "14 7 (tt)", "model of layout and RTL", "CI b505d3c, logic"
   "Unknown output bits after reset (logic_reset)", "0", "0", "", "", "met", "RTL", "CI b505d3c, logic"
   "Setup slack, slow library, 5 % derate (flow_setup_slow)", "≥ 0 ns", "2.156", "", "", "2.16 ns (tt)", "routed logic", "CI b505d3c, flow"
   "Hold slack, slow library, 5 % derate (flow_hold_slow)", "≥ 0 ns", "0.309", "", "", "0.309 ns (tt)", "routed logic", "CI b505d3c, flow"
   "Setup slack, fast library, 5 % derate (flow_setup_fast)", "≥ 0 ns", "3.642", "", "", "3.64 ns (tt)", "routed logic", "CI b505d3c, flow"
   "Hold slack, fast library, 5 % derate (flow_hold_fast)", "≥ 0 ns", "0.122", "", "", "0.122 ns (tt)", "routed logic", "CI b505d3c, flow"
   "Derate, early and late (flow_derate)", "≥ 5 %", "5.00", "", "", "0 points (tt)", "routed logic", "CI b505d3c, flow"
   "Detailed route violations (flow_route)", "0", "0", "", "", "met", "routed logic", "CI b505d3c, flow"
   "Lock window, fast library, short end (lock_window_fast, own)", "≥ 0.433 ns", "0.4346", "", "", "0.0016 ns (tt)", "routed logic", "CI b505d3c, flow"
   "Lock window, slow library, long end (lock_window_slow, own)", "≤ 2 ns", "1.6117", "", "", "0.388 ns (tt)", "routed logic", "CI b505d3c, flow"
   "Static phase error of the drawn blocks (numira_pfdcp static_phase)", "≤ 60 ps", "44.3", "50.1", "37.8", "9.9 ps (ss)", "layout", "CI b505d3c, numira_pfdcp, pfdcp, 30 samples"

Figures in bold miss their limit and stand in the pending list. Stretch rows are printed and
gate nothing. The jitter figures are estimates from simulated sensitivities and device noise:
the ring's impulse sensitivity from charge kicks and the ``.noise`` of the ring, bias, pump and
R1 at their bias points, taken through the loop's transfer functions with the reference taken
as noiseless. They are not the jitter of a noiseless run. At ss the estimate splits into
2.7 ps from the ring stages, 4.1 ps from the ring's source and bias devices, 1.1 ps from the
bias filters' resistors, 1.2 ps from the pump and 1.0 ps from R1 (CI b505d3c, model). The filtered bias took the
estimate from 46.6, 54.0 and 41.8 ps (CI bd145da) to the figures above.

The static phase row reads 44.4, 51.6 and 36.0 ps at tt, ss and ff on the redrawn PFD and
pump, whose up sources, sinks, down switches and PFD edges were sized against their mismatch
and charge sharing (``doc/attempts/static_phase.rst``). The numira_pfdcp configuration runs
the same bench, netlist and draw, and reads the same figures. The dead_zone row now judges its
30 samples at every corner. The relock figures come from the model bench run at 125 °C at each
corner's process and supply. The power row is judged at tt only.

Characteristics
---------------

Ring tuning
~~~~~~~~~~~

The curves are the loop bench's fit of the ring with its bias and the divide-by-2 as load, one
transient for each band at each of 0.80, 1.025 and 1.25 V (CI 6027347, schematic), with the
bias filters bypassed as in the search. The shaded
band is the 600 to 1200 MHz that the ring must cover.

.. figure:: img/tuning_tt.png

   Ring tuning by band at tt

.. figure:: img/tuning_ss.png

   Ring tuning by band at ss

.. figure:: img/tuning_ff.png

   Ring tuning by band at ff

Lock on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench picks the band whose lock point at N = 24 lies nearest vmid, presets the filter
there, starts the ring 300 ns before it closes the loop with a phase step once the bias has
settled, and then runs 1.2 µs on transistors, while the model runs from the same start. At tt
the band is 1, the preset 0.9395 V and the first phase error 1549 ps (CI 6027347, loop,
extracted PFD and pump).

.. figure:: img/lock_tt.png

   Transistor loop locking at tt, with the model from the same start

Phase noise
~~~~~~~~~~~

The phase noise below is an estimate, made as the jitter rows' figures are (CI 6027347, model
bench at tt, with the extracted pump). It is drawn at the N and band with the most jitter at
tt, N = 20 on band 4, from the ring simulated at N = 22 on band 1 with its frequency noise
scaled by the square of the ring frequency. The bias filters' resistors lead below about
300 kHz, and the ring's source and bias devices from there to the loop bandwidth.

.. figure:: img/phase_noise_tt.png

   Phase noise of the output clock by source at tt, an estimate

Ring current and bias filters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring carries 758, 641 and 899 µA at vctrl = vmid at tt, ss and ff, about 2.5 times
release 1.0's, and Kvco/f lies between 0.50 and 0.61 /V over the bands and corners (ring
branch runs of the vco bench, schematic). numira_vco holds 87 transistors and numira_bias 25,
against 147 and 21 before, because repeated units became single wide devices. The bandgap
for vmid has since raised numira_bias to 42 MOS transistors and 25 pnp devices. The filters sit
inside numira_vco.

.. list-table::
   :header-rows: 1
   :widths: 16 18 26 14 26

   * - Line
     - R
     - C
     - Corner
     - Line current
   * - pbias
     - 1.2 MΩ
     - about 22 pF to vdd (pfet_01v8_lvt and the fixed units' gates)
     - 6 kHz
     - 40 µA
   * - nbias
     - 270 kΩ
     - about 44 pF to vss (nfet_01v8_lvt and the tails' gates)
     - 13 kHz
     - 40 µA
   * - vmid
     - 3.5 MΩ
     - about 3.4 pF (MIM and the pair's gate)
     - 13 kHz
     - 24 µA from the bandgap into 42.6 kΩ

The filters are sized from their resistors' own noise, which reaches the ring above the filter
corner as 1/(R C²). Opening the bypass moves the ring by 15, 4.5 and 9.0 ppm at tt, ss and ff,
and a 20 mV supply step pushes the ring by 5.4, 4.2 and 7.0 %/V. A 90 mV supply step while
locked moves the phase error by 180 ps at ss and 226 ps at ff, and the error is back under
100 ps within 0.35 µs (``dev/ring_checks/run.py`` at b5f1872, schematic ring and bias, see
``doc/ring_checks.rst``).

Standby exit
~~~~~~~~~~~~

The standby bench runs the whole transistor loop at N = 12, with the extracted PFD and pump,
and the control RTL in ngspice's d_cosim under Icarus. To reach lock quickly, the filter
starts at vmid and the logic is built with a preset step of twice the fitted preset settle,
while the bias step, entry, hold, exit and relock run the RTL as it is. The logic locks about
3.9 µs after reset release, and the standby pin is raised one reference cycle later. After
20 µs with the ring stopped and the bias filters bypassed, the pin is released, and lock
returns after the time in the standby_exit row, about 20 ns ahead of the model's relock at the
same corner. Band 9 is kept. After exit vctrl settles about 1 mV away from its value at
entry. That is the first lock's own error, whose swing of vctrl couples into vmid's filter
and decays over microseconds, and the restart itself adds no step (standby bench at tt in the
clean-clone CI of aad1faa, and ``doc/logic.rst``).

.. figure:: img/standby_tt.png

   Standby entry, 20 µs hold and exit on transistors at tt

Layout
------

The PFD and the charge pump set the static phase error, so they are drawn for matching first
and area second, each by one Magic Tcl script from the kit's device generators. DRC uses
Magic's full rules and the kit's KLayout deck, and LVS uses Netgen (CI 6027347,
numira_pfdcp).

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 16 18 18

   * - Block
     - Size
     - Area
     - Wiring capacitance
     - Devices
     - DRC and LVS
   * - numira_pfd
     - 21.8 × 49.6 µm
     - 1081 µm²
     - 165 fF
     - 62
     - clean, match
   * - numira_cp
     - 92.1 × 108.5 µm
     - 9991 µm²
     - 916 fF
     - 78, with 4 shorted dummies
     - clean, match

.. figure:: img/numira_pfd_layout.png

   PFD layout

.. figure:: img/numira_cp_layout.png

   Charge pump layout

Known limitations
-----------------

These items stand in the pending list beside the open rows above.

* vmid comes from a bandgap and holds 1.0105 to 1.0253 V at every corner, RC setting and
  extreme of temperature and supply, so the cal_fail window of 58 to 71 flags no search that
  locks and passes none that cannot lock for targets of 600 to 1200 MHz at any of the 21 points,
  and band_drift is met at every crossing (schematic). Mismatch of the bandgap's branch mirrors
  gives vmid a sigma of 13.6 to 19.6 mV, so a part at three sigma leaves 0.99 to 1.04 V, and the
  mend is a trim of Rmid or a larger mirror.
