Numira datasheet
================

Numira is an integer-N charge-pump PLL on SKY130 that makes a 300 to 600 MHz clock, in 50 MHz
steps, from a 50 MHz reference. It is meant for one instance per core cluster and drives 1 pF
of cluster spine. Between bursts you can park it in standby, which keeps its band code and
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
at the output voltage by a small amplifier, which keeps the static phase error low. The pump
charges R1 in series with C1, with C2 across, and the control voltage vctrl tunes a
three-stage current-starved ring. A 4-bit MIM bank gives the ring 16 overlapping bands that
cover 600 to 1200 MHz at every corner, and a higher band code adds capacitance and lowers the
frequency. A TSPC divide-by-2 makes the output clock, which a four-stage buffer drives onto the
spine, and a programmable divide-by-M (M = 6 to 12) returns the feedback clock, so N = 2M runs
from 12 to 24. A constant-current bias feeds the pump and the ring, and a small bandgap in the
same block sets vmid, the middle of the control range.

The ring's current is a fixed part plus a degenerated transconductance of vctrl − vmid, and its
fractional gain is about the same in every band. Every bias line of the ring passes an RC
low-pass inside the ring, far below the loop bandwidth, which keeps the bias's own noise out of
the ring. A switch shorts each filter while cp_enable is low, from enable through the band
search and from standby entry until the loop closes again, so the search and the restart after
standby see settled lines.

The IP has two parts. numira_pll is the analog loop, a SPICE subcircuit whose PFD and pump are
drawn by Magic Tcl scripts and whose other blocks are schematics. numira_ctrl is the control
logic, synthesisable SystemVerilog for sky130_fd_sc_hd clocked by the reference. It starts the
loop, chooses the band, detects lock and loss of lock, parks the loop in standby and holds the
registers.

Operating conditions
--------------------

.. csv-table::
   :header: "Condition", "Min", "Typ", "Max", "Note"
   :widths: 30, 14, 14, 14, 28

   "Supply, vdd", "1.71 V", "1.80 V", "1.89 V", "1.8 V ±5 %"
   "Temperature", "−40 °C", "25 °C", "125 °C", ""
   "Reference frequency", "", "50 MHz", "", "full-swing CMOS, two inverters in the benches"
   "Output frequency", "300 MHz", "", "600 MHz", "N × 50 MHz, N even from 12 to 24"
   "Load on clkout", "", "1 pF", "", "cluster spine"
   "Load on up_sense and dn_sense", "", "16 fF", "", "three lock detector inputs and 100 µm of
   route"
   "vctrl in lock", "0.80 V", "", "1.25 V", "the control range"

The rows are judged at the three corners below, where resistors and capacitors follow the
transistors. The crossings of temperature, supply and RC that the corners do not reach are
run outside sign-off by ``make crossings``, and their tables are in the generated Crossings
document.

.. csv-table::
   :header: "Corner", "Short name", "Process", "Supply", "Temperature", "res_high_po and MIM"
   :widths: 22, 12, 14, 14, 16, 22

   "tt_025C_1v80", "tt", "typical", "1.80 V", "25 °C", "typical"
   "ss_125C_1v71", "ss", "slow", "1.71 V", "125 °C", "high"
   "ff_n40C_1v89", "ff", "fast", "1.89 V", "−40 °C", "low"

Characteristics
---------------

The two tables below, the specification rows and the fitted block parameters, are generated
by ``doc/characteristics.py`` from one sign-off run of ``signoff/numira.toml`` and
``signoff/numira_pfdcp.toml``, which they name, and they say where each figure comes from.
Other documents cite a figure by its row name or parameter instead of repeating it.

The jitter rows are estimates from simulated sensitivities and device noise, with the
reference and the supply taken as noiseless (Loop model, Jitter estimate). They are not the
jitter of a noiseless run. The relock row comes from the model bench at 125 °C at each
corner's process and supply, and the standby rows from the transistor loop with the logic in
d_cosim at tt and N = 12. Stretch rows are printed and gate nothing.

.. include:: characteristics.rst

Ring tuning
~~~~~~~~~~~

The curves are the model fit's runs of the ring with its bias and the divide-by-2 as load, one
transient for each band at 0.80, 1.025 and 1.25 V, with the bias filters bypassed as in the
search (clean-clone CI of 6027347, schematic). The shaded band is the 600 to 1200 MHz that the
ring must cover.

.. figure:: img/tuning_tt.png

   Ring tuning by band at tt

.. figure:: img/tuning_ss.png

   Ring tuning by band at ss

.. figure:: img/tuning_ff.png

   Ring tuning by band at ff

Lock on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench presets the filter at the band whose N = 24 lock point lies nearest vmid,
starts the ring, closes the loop with a phase step once the bias has settled, and runs 1.2 µs
on transistors while the model runs from the same start (clean-clone CI of 6027347, extracted
PFD and pump).

.. figure:: img/lock_tt.png

   Transistor loop locking at tt, with the model from the same start

Phase noise
~~~~~~~~~~~

The phase noise is an estimate made as the jitter rows' are, at the N and band with the most
jitter at tt (model bench at tt on 602260d, extracted PFD and pump). The bias filters'
resistors lead below a few hundred kilohertz, and the ring's source and bias devices from
there to the loop bandwidth.

.. figure:: img/phase_noise_tt.png

   Phase noise of the output clock by source at tt, an estimate

Standby exit
~~~~~~~~~~~~

The standby bench runs the transistor loop with the extracted PFD and pump and the control
RTL in ngspice's d_cosim. The logic locks, the standby pin is raised, the ring stays stopped
for 20 µs with the filters bypassed, and lock returns after the pin is released with the band
kept (clean-clone CI of aad1faa, tt, N = 12).

.. figure:: img/standby_tt.png

   Standby entry, 20 µs hold and exit on transistors at tt

Pins
----

Connect numira_ctrl to numira_pll pin for pin: band[3:0] to band0 to band3, m[3:0] to m0 to
m3, divider_rstb to rstb, fb to fb_clk, and enable, run, cp_enable, preset, up_sense and
dn_sense to the pins of the same names. The reference drives both ref and ref_clk. The cluster
sees rst_n, standby, the register bus, lock, lol, cal_fail and clkout.

.. csv-table:: numira_pll, the analog loop
   :header: "Pin", "Direction", "Domain", "Function"
   :widths: 18, 10, 16, 56

   "vdd, vss", "supply", "", "1.8 V supply and ground"
   "ref", "in", "reference", "50 MHz reference, full-swing CMOS"
   "enable", "in", "ref_clk", "starts the bias, and with it the pump's currents"
   "run", "in", "ref_clk", "starts the ring. Low stops it in a known state."
   "preset", "in", "ref_clk", "drives vctrl to vmid through the pump's preset follower"
   "cp_enable", "in", "ref_clk", "closes the loop. Low holds the PFD in reset, which steers both
   pump currents to the dump node and tristates the pump, and bypasses the ring's bias filters."
   "rstb", "in", "ref_clk", "releases the divider on a reference edge"
   "band0 to band3", "in", "ref_clk", "band code, 0 fastest"
   "m0 to m3", "in", "ref_clk", "M = N/2 in binary, 6 to 12"
   "clkout", "out", "output clock", "300 to 600 MHz into the 1 pF spine"
   "fb", "out", "feedback clock", "divided clock, 50 MHz in lock"
   "up_sense, dn_sense", "out", "PFD pulses", "buffered copies of the PFD's up and down pulses
   for the lock detector"
   "vctrl", "analog", "", "control voltage, 0.80 to 1.25 V in lock. Any load on it adds to the
   filter, so leave it unconnected."

.. csv-table:: numira_ctrl, the control logic
   :header: "Pin", "Direction", "Domain", "Function"
   :widths: 18, 10, 16, 56

   "ref_clk", "in", "reference", "50 MHz reference, clocks every register but the feedback
   counter"
   "fb_clk", "in", "feedback clock", "divided clock from numira_pll, clocks the Gray-coded
   feedback counter"
   "rst_n", "in", "asynchronous", "reset, active low, released through a two-stage synchroniser"
   "standby", "in", "asynchronous", "standby request, through a two-stage synchroniser, ORed
   with the standby bit"
   "up_sense, dn_sense", "in", "PFD pulses", "pulses whose width the lock detector judges"
   "addr[3:0], wdata[7:0], we", "in", "ref_clk", "register bus, sampled on the rising reference
   edge"
   "rdata[7:0]", "out", "ref_clk", "read data, valid one reference cycle after addr"
   "lock", "out", "ref_clk", "the loop is locked"
   "lol", "out", "ref_clk", "sticky loss of lock"
   "cal_fail", "out", "ref_clk", "the band search found no band that reaches the target"
   "band[3:0], m[3:0], enable, run, cp_enable, preset, divider_rstb", "out", "ref_clk", "controls
   of numira_pll, each from a flip-flop on the rising reference edge"

Registers
---------

Writes take effect on the rising reference edge while we is high. A read returns the addressed
register one reference cycle after addr is presented, and unused addresses and reserved bits
read 0. The bus stays in reset for two reference cycles after rst_n rises, so a write in those
cycles is lost.

.. csv-table::
   :header: "Address", "Register", "Bits", "Field", "Access", "Reset", "Function"
   :widths: 8, 12, 6, 14, 14, 7, 39

   "0x0", "CONTROL", "0", "enable", "read/write", "1", "runs the PLL. Clearing it returns the
   logic to OFF and sets search_pending."
   "", "", "1", "standby", "read/write", "0", "requests standby, ORed with the standby pin"
   "", "", "2", "override", "read/write", "0", "a search loads the OVERRIDE code instead of
   searching, and the band follows OVERRIDE at once"
   "0x1", "DIVIDE", "4:0", "n", "read/write", "24", "N. Only even values from 12 to 24 are
   accepted, and any other write is ignored."
   "0x2", "OVERRIDE", "3:0", "band", "read/write", "0", "band code used while the override bit
   is set"
   "0x3", "STATUS", "0", "lock", "read", "0", "same as the lock pin"
   "", "", "1", "lol", "read, write 1 to clear", "0", "same as the lol pin. A write that changes
   N clears it too."
   "", "", "2", "cal_fail", "read", "0", "same as the cal_fail pin"
   "", "", "3", "search_pending", "read", "1", "a band search is owed. Set by reset, by a write
   that changes N and while enable is 0, and cleared only when a search finishes."
   "", "", "4", "parked", "read", "0", "the loop is parked in standby"
   "0x4", "BAND", "3:0", "band", "read", "0", "band code in use, from the search or from
   OVERRIDE"
   "0x5", "COUNT", "7:0", "count", "read", "0", "feedback edges in the last window of 64
   reference cycles, 255 when more. It reads 64 ± 1 in lock."
   "0x6", "STATE", "2:0", "state", "read", "0", "sequencer state: 0 OFF, 1 BIAS, 2 PRESET, 3
   SEARCH, 4 ALIGN, 5 RUN, 6 FAIL"

Programming
-----------

Power-up and reset
~~~~~~~~~~~~~~~~~~

Hold rst_n low while the supply comes up and start the reference. The reference must run
whenever the PLL is enabled, because the logic times every step in reference cycles. While
rst_n is low, every output of numira_ctrl is low except m, which is 12. Once you release
rst_n, the PLL starts by itself, because the enable bit resets to 1 and DIVIDE to N = 24. You
can follow the steps below in STATE.

.. csv-table::
   :header: "State", "Length", "What happens"
   :widths: 14, 20, 66

   "BIAS", "100 cycles (2 µs)", "the bias starts, the ring stays stopped"
   "PRESET", "50 cycles (1 µs)", "the ring runs and the preset follower drives vctrl to vmid"
   "SEARCH", "five counts, about 7.4 µs", "the band search, with vctrl held at vmid and the pump
   tristated"
   "ALIGN", "2 cycles", "the divider is held, so that it restarts on a reference edge"
   "RUN", "until a change", "the preset is released and the pump and divider start on the same
   reference edge, which closes the loop"

Lock follows about 1.4 µs after the loop closes, because the lock detector needs one full
count window. The row cold_lock gives the time from reset release to lock. To hold the PLL
off, write 0x00 to CONTROL, which returns the logic to OFF from any state, and write 0x01 to
start it again from BIAS.

Band search
~~~~~~~~~~~

The search runs at every start and after every change of N. Each trial sets a band, waits 8
reference cycles and counts feedback edges over 64 reference cycles against a target of 64.
Four trials settle the code from its most significant bit, keeping a bit while the count is
above 64. A fifth count compares the result with the next slower band and keeps the band whose
count is nearer 64, because the successive approximation alone can end on a band whose floor
lies above the target. cal_fail is asserted when the kept count lies outside 58 to 71, the
reach of a band. You can read the chosen band in BAND and the last count in COUNT.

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
once: cp_enable falls and tristates the pump, run falls and stops the ring, the divider is
held and lock falls. The band code and the charge on the filter are kept, and STATUS shows
parked. Standby sets no lol. The reference must keep running in standby.

On exit the ring restarts first and runs for 10 reference cycles (0.2 µs). The divider is then
released and the pump closed on the same reference edge, and lock returns once the lock
detector has seen one full window and 32 quiet cycles. The row relock gives the time from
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
locked, or on four wide pulses in a row. The loop stays closed on the same band, and lock can
return by itself, but lol stays high until you write 0x02 to STATUS or change N. If lol
recurs, write 0x00 and then 0x01 to CONTROL to run a new band search.

cal_fail means that no band reaches N × 50 MHz at the present process, supply and
temperature. The sequencer then stops in FAIL, with the ring running at the preset and the
pump tristated, and lock stays low. cal_fail stays high until the next search starts, which
you cause by writing another N or by writing 0x00 and then 0x01 to CONTROL.

Blocks
------

Each analog block is one hand-written SPICE subcircuit in ``circuits/``, and
``circuits/numira_pll.spice`` wires them into the loop. The design notes give the reasons for
each block in more detail, with the failures that shaped it.

.. csv-table::
   :header: "Block", "Ports", "Design"
   :widths: 14, 30, 56

   "numira_bias", "vdd vss enable nbias_cp nbias_ring pbias_ring vmid", "Vgs/R reference on
   res_high_po with start-up. 10 µA into the pump's diode, 40 µA into the ring's nfet diode and
   a copy into its long pfet diode. vmid from a current-mode bandgap of its own."
   "numira_pfd", "vdd vss enable ref fb up upb dn dnb up_sense dn_sense", "Two fast resettable
   dynamic flops with a NAND reset and matched true and complementary outputs. up_sense and
   dn_sense from buffers of their own, with equal dummies on upb and dnb."
   "numira_cp", "vdd vss enable up upb dn dnb nbias_cp preset vmid out", "Current-steering pump
   with a dump node held by a follower and a replica branch held at out by an NMOS-input
   amplifier. A follower of vmid drives out while preset is high."
   "numira_filter", "vctrl vss", "R1 of 11 kΩ res_high_po in series with C1 of 12 × 2 pF, and C2
   of 2 pF across, cap_mim_m3_1."
   "numira_vco", "vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2
   band3 out", "Three-stage ring with I = I0 + Gm (vctrl − vmid), filtered bias lines bypassed
   while filter_enable is low, a park switch while run is low, and a binary MIM bank on each
   stage."
   "numira_div2", "vdd vss clk out outb", "Two complementary TSPC toggles merged by a
   cross-coupled inverter pair."
   "numira_divn", "vdd vss clk rstb m0 m1 m2 m3 out", "Static 4-bit synchronous down counter
   with reload of M, clocked by the divide-by-2."
   "numira_outbuf", "vdd vss in out", "Four tapered inverters into 1 pF."

The bias is a Vgs/R reference whose currents track 1/R of res_high_po, which partly offsets
the ring's own rise with temperature. vmid comes from a bandgap instead of the core, because
both ends of the cal_fail window hold only while vmid stays near the middle of the control
range at every corner, crossing and extreme of temperature and supply. vmid at each corner is
the block parameter vmid.

The PFD's true and complementary outputs leave equal inverters with equal loads, because the
pump's static offset moves by about twice any skew between up and upb. The lock detector
takes its own buffered copies of the pulses, and its load does not skew the pump's switches.
The up edges rise slowly enough that one up switch turns on before the other turns off, which
keeps the switches' common node from jumping at each change. The reset pulse is the block
parameter PFD reset.

The pump's sources and sinks are sized for matching, and the replica amplifier holds the
replica node at out, which keeps the up and down currents equal across the control range. The
pump runs whenever the PLL is enabled, and cp_enable closes the loop only through the PFD,
whose reset steers both currents to the dump node. A pump enabled only on closing the loop left its
replica loop settling into the first pulses. The pump current at each corner is among the
fitted block parameters.

The ring's range comes from its bands rather than from its control gain. Each band needs
only a small control range and the ring stays lightly starved. Because the control moves a
share of a fixed current, Kvco/f is about equal in every band (block parameter Kvco/f). The
bias filters keep the bias core's noise out of the ring, and they are bypassed while the loop
is open so that they never delay a start, a search or a restart. A park switch carries the
source current while the ring is stopped, and a restart does not step the filtered lines.

The divide-by-2 merges two TSPC toggles so both output edges pass the same stages, which keeps
the duty cycle centred before mismatch. The output buffer's stages are sized for equal spine
edges.

The control logic is described in the Control logic guide, and the loop model that predicts
bandwidth, phase margin, lock and relock in the Loop model guide.

Layout
------

The PFD and the charge pump set the static phase error, so they are drawn for matching first
and area second, each by one Magic Tcl script from the kit's device generators. ``make
layout`` writes the GDS into ``build/layout/``, and nothing drawn or extracted is committed.
DRC uses Magic's full rules and the kit's KLayout deck, and LVS uses Netgen, all in
``signoff/numira_pfdcp.toml``. In the clean-clone CI of bfed683 both blocks were DRC clean and
matched, with these figures from that run's report:

.. csv-table::
   :header: "Block", "Area (area_um2)", "Wiring capacitance (wiring_fF)"
   :widths: 30, 35, 35

   "numira_pfd", "1256 µm²", "173 fF"
   "numira_cp", "10391 µm²", "1061 fF"

In the pump the up sources and their replicas share one pfet row, and the down sinks and theirs
one nfet row, each in a common-centroid order, so a linear gradient moves main and replica
alike. The steering switches sit at the left edge, facing the PFD, and the MIM capacitors lie in
a band above the pfets, away from the switch lines. In the PFD the dn half is the mirror image
of the up half about a centre row that holds the both-set detector and the reset driver, so
reset reaches both halves over equal wires. up and upb leave on neighbouring tracks of equal
length, as do dn and dnb. Every port is labelled on metal in the top cell, and the supplies run
on straps with taps beside every row.

.. figure:: img/numira_pfd_layout.png

   PFD layout

.. figure:: img/numira_cp_layout.png

   Charge pump layout

Known limitations
-----------------

These items stand in the pending list (``signoff/pending``), which CI prints.

* ``review-vmid-mismatch``. vmid holds the range that the cal_fail window needs at every
  corner, RC setting and extreme without mismatch, but the kit's mismatch of the bandgap's
  branch mirrors spreads it past that range at three sigma. A part at that spread can pass a
  search at one temperature and lose lock at the other without cal_fail. The mend is a trim of
  Rmid or a far larger mirror.
* ``review-lock-window-margin``. The lock window's short end clears the longest PFD pulse in
  lock by a thin margin at the fast library corner (row lock_window_fast), and it is timed rise
  to rise while the comparing gate decides on the chain's rise against the direct pulse's fall.
* ``review-standby-last-count``. If N is written while locked and standby is raised just before
  the search's last count ends, the search-pending bit clears, the band pins change after
  parking, and the search reruns on exit without its preset step.

* ``review-supply-rejection``. The jitter rows hold on a quiet supply only. The ring's pbias
  chain is uncascoded, the estimate has no supply line, and no row limits the ring's supply
  pushing.
* ``review-lost-reference``. Everything that sets lock or lol is clocked by the reference. If
  the reference stops while the loop is locked, lock stays high. Keep the reference running
  whenever the PLL is enabled.
* ``review-sense-pulse``. The lock window's short limit comes from the up and dn overlap, not
  from the longest pulse that reaches the lock detector.
* ``review-lock-error-tail``, ``review-pfdcp-tolerance`` and ``review-noise-mapping`` stand
  for bench methods still to be mended: the lock error is judged inside the settling tail, the
  pfdcp bench's cross-check is loose, and the noise mapping check ran on earlier circuits.
* ``stretch-static-phase``. The static phase stretch row (static_phase_stretch) is not met.

These limits are not pending items:

* Only the PFD and pump are drawn. The ring, bias, filter, dividers and buffer are schematics
  with estimated wire loads.
* The standby rows are judged at tt and N = 12 only. The model bench's relock row covers the
  corners.
