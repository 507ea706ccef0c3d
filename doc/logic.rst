Control logic
=============

The control logic (``numira_ctrl``) starts the PLL, chooses its band, watches lock and parks
the loop in standby. It is synthesisable SystemVerilog for sky130_fd_sc_hd in ``rtl/``, and
every register in it is clocked by the 50 MHz reference except the feedback counter, which
is clocked by the divided clock. All analog controls leave the logic from flip-flops on the
rising reference edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Function
   * - numira_ctrl
     - top level, reset and standby synchronisers, output registers
   * - numira_sequencer
     - start-up steps, loop close, return to a search after a new N
   * - numira_band_search
     - four-bit successive approximation on feedback counts, then the choice between the
       result and the next slower band
   * - numira_lock_detect
     - Gray-coded feedback counter, 64-cycle count window, pulse-width check, lock and loss
       of lock
   * - numira_standby
     - parks the loop and restarts it
   * - numira_regs
     - register block
   * - numira_delay_window
     - the pulse window, two kept library delay cells

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - ref_clk
     - in
     - 50 MHz reference, clocks the logic
   * - fb_clk
     - in
     - divided feedback clock from numira_divn
   * - rst_n
     - in
     - asynchronous reset, active low, released through a two-stage synchroniser
   * - up_sense, dn_sense
     - in
     - copies of the PFD's up and down pulses for the lock detector
   * - standby
     - in
     - standby request, synchronised, ORed with the standby register bit
   * - addr[3:0], wdata[7:0], we
     - in
     - register bus, sampled on the rising reference edge
   * - rdata[7:0]
     - out
     - read data, valid one reference cycle after addr
   * - band[3:0]
     - out
     - band code, a higher code is slower
   * - m[3:0]
     - out
     - divide ratio of numira_divn, N/2
   * - enable
     - out
     - bias and pump enable
   * - run
     - out
     - ring enable
   * - cp_enable
     - out
     - PFD enable, low holds the PFD in reset and so tristates the pump
   * - preset
     - out
     - drives vctrl to vmid through the pump's preset buffer
   * - divider_rstb
     - out
     - releases numira_divn
   * - lock, lol, cal_fail
     - out
     - lock, sticky loss of lock, band search failure

Start-up
--------

After reset the logic steps through the states below by itself, because the enable bit
resets to 1. The durations are parameters of ``numira_ctrl`` counted in reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - State
     - Code
     - Length
     - Outputs and action
   * - OFF
     - 0
     - while enable is 0
     - everything off, divider held
   * - BIAS
     - 1
     - 100 cycles (2 µs)
     - bias on, ring stopped
   * - PRESET
     - 2
     - 50 cycles (1 µs)
     - ring running, preset on, divider running. The length covers the preset buffer's
       settle from vctrl = 0 V at the slow corner.
   * - SEARCH
     - 3
     - five counts
     - band search with preset on and the pump tristated
   * - ALIGN
     - 4
     - 2 cycles
     - divider held, so that it restarts on a reference edge
   * - RUN
     - 5
     - until a change
     - preset off, pump and divider enabled on the same reference edge, lock detector
       active
   * - FAIL
     - 6
     - until a change
     - the search failed: ring running at the preset, pump tristated, cal_fail high

A write that changes N sends every state from PRESET onwards back to PRESET, so lock clears
at once and a new search follows the preset step. Clearing the enable bit returns the logic
to OFF and sets the search-pending bit.

Band search
-----------

Each trial sets the band, waits 8 cycles for the ring to settle and counts rising feedback
edges over 64 reference cycles with vctrl held at vmid. The target count is 64. The search
runs over four bits from the most significant one, with trial = code | bit, and keeps the bit
when the count is above 64, because a higher code adds capacitance and lowers the frequency.
The result c can still be a band whose floor lies above the target, so the search then
compares c with c + 1 (when c is below 15) and keeps the code whose count is nearer 64. A tie
keeps c. One of the two counts is always the last trial's, so the search takes five counts
(about 7.4 µs). cal_fail is asserted when the kept count lies outside 58 to 71, which is the
reach of a band, and the sequencer then stops in FAIL. That reach must cover half the
largest band step plus the ring's drift at fixed band and vctrl over temperature and supply,
because standby keeps the band while both can move. The window is set by the REACH_LOW and
REACH_HIGH localparams of numira_band_search, and the Python benches that predict a search
read it from there through ``numira.search.reach_window()``.

With the override bit set, the search step loads the override code instead and counts as a
finished search.

Lock detection
--------------

A 10-bit counter clocked by fb_clk keeps a Gray-coded copy, which is sampled on the falling
reference edge. At lock the feedback edge lies near the rising reference edge, so the sample
is taken 10 ns away from it and can be off by at most one count while the loop is unlocked.
The same 64-cycle window as the search runs back to back once the pump is closed.

A pulse on up_sense or dn_sense is wide when it still overlaps its own copy delayed by
numira_delay_window. The overlap sets a flag that is sampled and cleared on every falling
reference edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Event
     - Condition
   * - lock rises
     - 32 consecutive cycles without a wide pulse, and the last complete window counted
       64 ± 1 (at least one window must complete after the loop closed)
   * - lock falls, lol set
     - while locked, a window count off 64 by 2 or more, or four wide pulses in a row

The window must lie between the longest PFD pulse in lock (reset width plus static phase
error) and 2 ns at the slow and fast corners. The chain is one dlygate4sd3_1 and one
dlygate4sd2_1, which carry keep and dont_touch attributes. Its window on the routed logic is
given under Physical design below. The testbench models each cell with its typical library
delay, and ``+window_ns`` scales both cells so that the chain takes the measured window.

Standby
-------

Standby is requested by the standby pin or by the standby bit. The loop is parked at once:
the pump is tristated, the ring stopped, the divider held and lock cleared, while band and
vctrl are kept. On exit the ring restarts first and runs for 10 cycles (0.2 µs). The divider
is then released and the pump closed on the same reference edge, and the lock detector
starts again.

If a search is pending when standby ends, because a search was cut short or N was written
during standby, the sequencer goes back to PRESET and runs the whole search again. The
sequencer ignores a write of N while its hold is up, which lasts from standby entry to the
end of the restart, so the search-pending bit is the only record of such a write. A search
that standby cuts short would start its trials again without the bit, because the band
search starts afresh whenever the hold ends, but it would skip the preset step.

Registers
---------

Reads return the addressed register one cycle after addr is presented. Writes take effect on
the rising reference edge with we high. Unused addresses read 0. The bus is held in reset for
two reference cycles after rst_n rises, so a write in those cycles is lost.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 10 58

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x0
     - CONTROL
     - read/write
     - 0x01
     - 0 enable, 1 standby, 2 band override
   * - 0x1
     - DIVIDE
     - read/write
     - 24
     - 4:0 N. Only even values from 12 to 24 are accepted, other writes are ignored.
   * - 0x2
     - OVERRIDE
     - read/write
     - 0x00
     - 3:0 band code used while the override bit is set
   * - 0x3
     - STATUS
     - read, write 1 to clear bit 1
     - 0x08
     - 0 lock, 1 lol, 2 cal_fail, 3 search pending, 4 parked
   * - 0x4
     - BAND
     - read
     - 0x00
     - 3:0 band code in use
   * - 0x5
     - COUNT
     - read
     - 0x00
     - last window count, saturated at 255
   * - 0x6
     - STATE
     - read
     - 0x00
     - 2:0 sequencer state

The search-pending bit is set by reset, by a write that changes N and while enable is 0. It
is cleared only when a search finishes. lol is sticky and is cleared by writing 1 to it or by
a write that changes N. Note that the band override takes effect at once, so setting it while
locked will normally cause a loss of lock.

Physical design
---------------

The logic is placed and routed by the stock OpenROAD flow for sky130hd, with the design set up
in ``flow/config.mk`` and its constraints in ``flow/numira_ctrl.sdc``. ``make flow`` runs
``flow/run.sh``, which builds the layout in ``build/flow`` with three threads, then times the
routed netlist with its extracted parasitics in one OpenROAD session for each library corner,
and rewrites ``flow/lock_window.txt``. The flow bench runs the same script:

.. code-block:: console

   signoff sim signoff/numira.toml flow --corner tt_025C_1v80

It fails when the fresh window differs from the committed file by more than 3 ps. After any
change to the RTL or the flow, you must therefore run ``make flow`` and commit the new file.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Corner
     - Library
     - Use
   * - slow
     - ss_100C_1v60
     - timing repair, slacks, long end of the window
   * - fast
     - ff_n40C_1v95
     - timing repair, slacks, short end of the window
   * - typical
     - tt_025C_1v80
     - window for the model's runs at tt

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Constraint
     - Value
   * - ref_clk
     - 20 ns
   * - fb_clk
     - 9 ns, the rate of the fastest band at ff during the search (50 MHz in lock)
   * - clock uncertainty
     - 0.2 ns for setup, 0.05 ns for hold
   * - derate
     - 5 % early and late on cells and nets
   * - addr, wdata, we
     - 0.5 to 8 ns after the mean clock arrival at the registers
   * - outputs
     - 0 to 8 ns after the mean clock arrival at the registers
   * - rst_n, standby, up_sense, dn_sense
     - asynchronous, 5 ns bound and no hold check
   * - feedback count into gray_sample
     - 4 ns bound without clock latency and no hold check, so that at most one Gray bit can
       be in transition when it is sampled
   * - reset release into the feedback domain
     - 8 ns bound and no hold check, because fb_clk is stopped while the divider is held
   * - delay cells
     - dont_touch, as are the nets from them to the comparing gate

The flow repairs timing at both corners after the clock tree is built, with the constraints
read again so that the port delays count from the tree, and with a hold margin of 0.1 ns.
The figures below are from the command above, on the routed netlist. The cell count leaves out
tap and fill cells.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 2.156 ns
     - 3.642 ns
   * - Worst hold slack
     - 0.309 ns
     - 0.122 ns
   * - Derate applied
     - 5.00 %
     - 5.00 %
   * - Routing violations
     - 0
     -
   * - Cells, area
     - 911, 10061 µm²
     -
   * - Flow time, three threads
     - 171 s wall, 297 s CPU
     -

The lock window is timed for a rising pulse at up_sense or dn_sense. It is the pulse's arrival
at the a22oi gate that compares it with its delayed copy, through the chain, less its arrival
at the same gate on the direct path. The long end takes the chain late and the direct path
early under the derate, and the short end the reverse. The slow row judges the long end of the
longer chain, and the fast row the short end of the shorter one.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - up, short end
     - up, long end
     - dn, short end
     - dn, long end
   * - slow
     - 1.2618 ns
     - 1.6088 ns
     - 1.2647 ns
     - 1.6117 ns
   * - fast
     - 0.4346 ns
     - 0.5665 ns
     - 0.4360 ns
     - 0.5679 ns
   * - typical
     - 0.6366 ns
     - 0.8271 ns
     - 0.6384 ns
     - 0.8290 ns

The window at fast clears the longest PFD pulse in lock by only 1.6 ps, which a change of
placement can take away. ``flow/lock_window.txt`` holds the slow long end, the fast short end
and the typical middle of each chain. A model run at an ss corner uses the longer chain's slow
figure, and runs at ff and tt use the shorter chain's fast and typical figures.

Each sense port drives the chain and the comparing gate directly. At fast, up_sense carries
5.8 to 6.1 fF (4.0 to 4.3 fF of pins and 1.8 fF of wire inside the block), and dn_sense 5.6 to
6.0 fF, which lies within the 16 fF that the pfdcp bench puts on each sense line.

Verification
------------

You can run the logic bench with ``make logic``. It fits the loop model to block simulations
at the typical corner, runs the reset test and then every case of the testbench
(``tb/numira_logic_tb.sv``) around ``numira_pll_model``. It prints ``failures``, ``cases``
and ``reset_unknown_bits``. Each case is a separate simulation named by ``+case=NAME``, and
every case but the two window cases runs with the routed window of the bench's corner.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Case
     - Plusargs
     - What is checked
   * - cold_n12, cold_n24
     -
     - lock within 25 µs of reset release, no cal_fail or lol, lock held for 5 µs, count
       64 ± 1
   * - standby_relock
     -
     - 20 µs of standby by the pin, then relock within 4 µs with the band kept and no
       search, then the same through the standby bit
   * - loss_of_lock
     -
     - lol within 200 cycles of a band override four codes away, relock on the searched
       band, lol sticky until cleared
   * - no_band
     - ring_scale=0.6
     - cal_fail and the FAIL state at N = 24, lock low
   * - reset_mid_search
     -
     - flags and status low during reset, search pending after it, then lock
   * - registers
     -
     - reset values, read back, invalid N ignored, unused address, disable
   * - n_change_running
     -
     - lock clears at once on a new N, a search starts, lock at N = 14, a rewrite of the
       same N keeps lock
   * - n_change_standby
     -
     - N written in standby starts no search until exit, then lock at N = 22
   * - standby_mid_search
     -
     - standby during the search that follows a new N, the search reruns on exit and locks
   * - n_change_restart
     -
     - N written during the restart that follows standby exit, so that the sequencer's hold
       hides the write, then a search and lock at N = 14 within the cold-lock time
   * - feedback_late, feedback_early
     - pfd_offset_ps=−100, +100
     - lock held for 10 µs, with the feedback edge at the logic's pins measured within 50 to
       150 ps after or before the reference
   * - feedback_alternate
     - fb_alternate_ps=5
     - lock held for 10 µs, with the feedback edge moving by ±5 ps on alternate cycles and
       measured within ±20 ps of the reference
   * - search_next_band
     - ring_scale from the fit
     - at N = 20, with the ring scaled so that the fastest band below 1000 MHz at vmid runs
       1 % below the target, the search keeps that band through the comparison of c with
       c + 1, and the loop locks
   * - window_slow, window_fast
     - window_ns from the slow and fast lines of ``flow/lock_window.txt``
     - lock held for 10 µs with the pulse window at its routed slow and fast lengths
   * - reach_high_inside, reach_high_outside
     - n=12, ring_scale from the fit
     - band 15 kept on an exact count of 70.5, which must lock with cal_fail low and hold lock
       for 5 µs, or of 72.5, which must raise cal_fail and stop in FAIL with lock low
   * - reach_low_inside, reach_low_outside
     - n=24, ring_scale from the fit
     - band 0 kept on an exact count of 58.5, which must lock, or of 56.5, which must raise
       cal_fail

The four reach cases pin the ends of the cal_fail window. The bench scales the ring so that
the kept band's count at vmid, taken from the fitted tuning curves, lies half a count inside or
outside an end. A count can read as either whole number next to it, and both readings then
fall on the same side. Before a case runs, the bench applies the search rule to the scaled
counts and fails the case if the search could end on any other band, and the testbench checks
the band and the count that the search kept. The counts are fixed in the bench rather than
read from the RTL, so that a moved end fails a case. On a copy of the RTL with the ends moved
out to 56 and 73, both outside cases failed, and with the ends moved in to 60 and 69, both
inside cases failed.

The table gives the lock times that the bench printed around the model, fitted to the
schematic blocks at each corner (``signoff sim signoff/numira.toml logic --corner C``), with
the routed lock window of that corner (0.7319 ns at tt, 0.4346 ns at ff). The tt row is from
a run with the four reach cases, and the ff run came before n_change_restart and the reach
cases were added. The slow corner was not run with the logic bench. Its rows are judged at tt,
and the model bench runs the cold start, relock and search cases at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 22 12 12

   * - Corner
     - Cold lock, N = 12
     - Cold lock, N = 24
     - Relock after 20 µs of standby
     - Failures
     - Cases
   * - tt_025C_1v80
     - 11.93 µs
     - 11.97 µs
     - 1.63 µs
     - 0
     - 21
   * - ff_n40C_1v89
     - 10.45 µs
     - 11.93 µs
     - 1.63 µs
     - 0
     - 16

Cold lock is counted from reset release. The loop closes 10.55 µs after release, after the
bias step (2 µs), the preset step (1 µs) and five counts of 1.48 µs each. Lock then follows
1.4 µs later, because lock detection needs at least one full count window after the loop
closes. At N = 12 on the fast corner the search ends on band 15, so it needs
only four counts.

The reset test (``tb/numira_reset_tb.sv``) holds rst_n low with every input driven and
counts the output bits that are still x or z, during reset and five cycles after release.

``make synth`` maps the logic to sky130_fd_sc_hd with Yosys and fails on a latch or on a
missing delay cell.

Standby on transistors
----------------------

The standby bench (``benches/standby.py``) runs the control logic against the whole
transistor loop. The loop is ``numira_pll`` with every block as a transistor netlist, and the
PFD and the pump are simulated from their extracted layouts, which ``make standby`` builds
first. The RTL, the Icarus models of the two delay cells and a small wrapper
(``benches/numira_standby_wrap.sv``) are compiled with ``iverilog -g2012`` and run inside
ngspice through the d_cosim code model, with one input vector and one output vector.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Logic pins
     - Bridge
     - Setting
   * - ref_clk, fb_clk, up_sense, dn_sense, rst_n, standby
     - adc_bridge
     - threshold at half the supply, 50 ps delay
   * - enable, run, cp_enable, preset, divider_rstb, band[3:0], m[3:0], lock
     - dac_bridge
     - 100 ps edges, after d_cosim's output delay of 300 ps

The reference comes through the same two-inverter driver as in the loop bench. Each sense
line carries 16 fF (three logic pins and 100 µm of route) and the output clock drives 1 pF of
spine. lock goes through a bridge of its own only so that it can be probed.

The run starts from reset, and the logic steps through bias, preset, band choice and loop
close by itself. Two things differ from a cold start, and both only shorten the time before
the first loop close:

- The filter's two capacitors start at vmid, the value that the bench's own fit measures at
  the corner, which is where a whole preset step would leave them.
- The logic is compiled with a shorter preset step (the PRESET_CYCLES parameter of
  numira_ctrl): twice the preset settle that the fit measures, and at least 300 ns, which is
  20 cycles at tt instead of 50. The preset follower's own start pulls vctrl several hundred
  millivolts below vmid even when the filter is already there, so the step can't be cut
  further.

The bias step keeps its 100 cycles, and standby entry, the hold, the exit and the relock run
the RTL as it is. The bench runs at N = 12, where the ring runs at 600 MHz. The wrapper writes
N to DIVIDE at the second reference cycle of the bias step, as the programming sequence does
before the loop starts. A band search on transistors would take five 64-cycle counts, so the
wrapper then writes the band override (address 2, then the override bit in CONTROL) during the
bias step. The band is the one that the search's own rule keeps on the feedback counts at
vmid that the fitted tuning curves give at N = 12: the successive approximation on whole
counts, then the choice between c and c + 1, with a tie kept on c. A count that lies between
two whole numbers is followed both ways, and if that leads to two bands, the one whose lock
point lies nearer vmid is taken. The bench fails if any reading would raise cal_fail.

Before the loop first closes, the bench checks that the pump's replica node lies within
20 mV of vctrl, as the loop bench does. Once lock has been high for one reference cycle, the
bench raises the standby pin on the next falling reference edge, holds it for 20 µs, releases
it and ends the run one reference cycle after lock returns. It fails if lock does not come within 8 µs of reset release
or does not return within 8 µs of the release.

The step is held at 50 points a ring cycle (33.3 ps at 600 MHz) only while the run pin is
high. That is the loop bench's rule, which at N = 24 gives 16.7 ps and took about a third
more CPU for the same run (design note "Standby bench at N = 24"). A ``.tran`` ceiling would hold for the whole run, so ngspice is driven as a shared
library (``numira/shared_ngspice.py``) whose synchronisation callback lowers each next step
while the ring runs. With the ring stopped the ceiling is 5 ns, and the reference edges are
breakpoints. The standby pin and the end of the run are voltage sources whose values the
bench sets as the run goes. ngspice lowers the truncation tolerance trtol from 7 to 1 for the
whole circuit as soon as it holds a code model, so the bench sets ``xtrtol`` back to 7, the
value at which the loop bench runs. The hold then costs about 1735 time points a microsecond
instead of 2400. Nothing is measured while the loop first acquires, so the ceiling is three
times higher from the ring's start until 0.6 µs after the first loop close. The loop then
settles at the fine ceiling for about 0.8 µs, and vctrl at standby entry lies within 0.06 mV
of a run at the fine ceiling throughout (``standby_fine_acquire`` in
``dev/standby_steps.toml``). The deck uses the KLU solver, which gave the same figures as the
default sparse solver to the printed digits in 825 s of CPU against 954 s
(``standby_sparse``). The first lock cannot come sooner, because the lock detector's count
restarts when the pump closes.

You can keep the raised ceiling until the first rise of lock instead, with
``--acquire-until lock``. The loop has not settled when lock first rises, so that setting moves
vctrl at the pump's tristate and the droop figure, and the default stays at 0.6 µs after the
close (design note "Raised ceiling held until the first lock").

With the ring stopped, the hold costs about 1840 time points a microsecond, which is 37 a
reference cycle, and they all follow the reference edges. ngspice cuts the step to a tenth after
each of the source's four breakpoints a cycle, follows the driver's edges in steps of 25 to
70 ps, and then at most doubles the step at each point, which takes about seven points to get
back to 4 ns before the next edge. The logic's outputs do not move in the hold, so d_cosim's
events add no time points, and the step never reaches the 5 ns ceiling. Neither a higher
ceiling nor fewer logic events would shorten the hold.

``dev/standby_steps.toml`` keeps the comparisons of the step control outside sign-off. They
ran at N = 24, before the bench moved to N = 12, and a rerun now runs them at N = 12. Its
first two benches ran with the bench's earlier start (an empty filter, the whole preset step
and trtol 1), with 2 µs of standby, once with the ceiling above and once with the ceiling held
through the whole run, as ``.tran``'s tmax would hold it (``signoff sim dev/standby_steps.toml
standby_running`` and ``standby_fixed`` at tt_025C_1v80). Both gave the same figures to the
printed digits (relock 1.610 µs, a change of 0.003 mV over the standby), and vctrl agreed
within 0.1 mV except in the first 350 ns after the first loop close, where the free-running
ring's phase had drifted apart between the two runs. The fixed ceiling took 533,855 time
points against 290,516. Its third bench, ``standby_trtol_1``, runs the present bench with
the trtol of 1 that ngspice would pick (``signoff sim dev/standby_steps.toml standby_trtol_1
--corner tt_025C_1v80`` at a13985a). It gave the same relock, lock, band and droop figures as
the bench's own setting at a13985a to the printed digits, with vctrl 0.2 mV higher in lock (0.97891 against
0.97870 V when the pump was tristated), in 293,915 time points and 1901 s of CPU against
256,307 and 1716 s.

Two more benches, ``standby_acquire_close`` and ``standby_acquire_lock``, end the raised
ceiling 0.6 µs after the first close and at the first rise of lock (``signoff sim
dev/standby_steps.toml standby_acquire_lock --corner tt_025C_1v80``, and the same for
``standby_acquire_close``). Its last bench, ``standby_n24``, runs the bench at N = 24 with the
ring at 1.2 GHz, as the loop bench does. Run it before a release, because at tt the band of
N = 24 lies farthest from vmid, so its first lock disturbs the filtered lines most before
standby (design review, R2).

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Figure
     - Meaning
     - Row
   * - relock_us
     - standby pin release to the rise of lock
     - standby_exit
   * - band_changes
     - edges on the band pins from standby entry to the end of the run
     - standby_band_kept (own)
   * - vctrl_droop_mv
     - change of vctrl from 200 ns after the pump is tristated to just before it closes,
       as a magnitude
     - standby_droop (own)
   * - lock_us
     - reset release to the first rise of lock
     -
   * - divider_m
     - M at the PLL's pins 1 ns before the loop first closes; the bench fails unless it is N / 2
     -
   * - band_before, band_after
     - band code at the PLL's pins before entry and at the end
     -
   * - ring_running_us
     - time with the run pin high, which sets most of the CPU time
     -
   * - model_relock_us
     - the model's relock case at the bench's N after 20 µs of standby, fitted at the same corner
     -
   * - ngspice_cpu_s, time_points
     - CPU time and accepted time points of the transistor run
     -

The bench also writes ``standby.csv`` (time, vctrl and the standby, lock, run and cp_enable
levels, 4000 rows) for plots, and ``standby_lines.csv``, the reference-cycle means of the
ring's three bias lines on both sides of their filters. It prints the lines at each switch of
the filters.

The figures below come from the standby bench in the clean-clone CI of aad1faa, on the
transistor loop with the extracted PFD and pump and the other blocks from their schematics, at
N = 12 in band 9. ``make standby`` runs the same bench once. The bench and its rows run at the
typical corner only, and the model bench's relock row covers the corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - tt_025C_1v80
     - Limit
   * - relock_us
     - 1.611
     - at most 4 (standby_exit)
   * - band_before, band_after, band_changes
     - 9, 9, 0
     - no change (standby_band_kept)
   * - vctrl_droop_mv
     - 0.009
     - at most 5 (standby_droop)
   * - lock_us
     - 3.896
     -
   * - ring_running_us
     - 3.480
     -
   * - model_relock_us
     - 1.630
     -
   * - divider_m
     - 6
     - N / 2
   * - ngspice_cpu_s, time_points
     - 955, 134,486
     -

The preset step was 20 cycles, and the replica node lay 2.6 mV below vctrl 1 ns before the
loop first closed. Lock first rose 3.896 µs after reset release: 2 µs of bias, 0.4 µs of
preset, the override and alignment steps, then one full count window. vctrl was parked at
0.97180 V, moved by 9 µV over the 20 µs of standby, and lock returned 1.611 µs after the pin
was released, 19 ns ahead of the model's relock at the same corner. That is the 10-cycle restart plus one count window, with the
two cycles of the pin's synchroniser. The first lock's swing of vctrl couples into vmid's
filter, which decays with about 4.4 µs, so vctrl settles about 1 mV away from its value at
entry after the relock. The lines sit within 0.003 mV of their DC values when the bypass opens
after the restart, so the restart itself adds no step (Design notes, Ring bias for noise).

The ring runs for about 2.0 µs up to standby and 1.5 µs after it, and the two count windows
that lock needs, 64 cycles each, set the shortest run that still shows entry from lock and
relock to the flag.
