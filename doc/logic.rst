Control logic
=============

The control logic (``numira_ctrl``) starts the PLL, chooses its band, watches lock and parks
the loop in standby. It is synthesisable SystemVerilog for sky130_fd_sc_hd in ``rtl/``. Every
register is clocked by the 50 MHz reference except the feedback counter, which the divided
clock drives, and every analog control leaves the logic from a flip-flop on the rising
reference edge. Its pins, registers and programming sequences are in the datasheet.

.. csv-table::
   :header: "Module", "Function"
   :widths: 25, 75

   "numira_ctrl", "top level, reset and standby synchronisers, output registers"
   "numira_sequencer", "start-up steps, loop close, return to a search after a new N"
   "numira_band_search", "four-bit successive approximation on feedback counts, then the choice
   between the result and the next slower band"
   "numira_lock_detect", "Gray-coded feedback counter, 64-cycle count window, pulse-width check,
   lock and loss of lock"
   "numira_standby", "parks the loop and restarts it"
   "numira_regs", "register block"
   "numira_delay_window", "the pulse window, two kept library delay cells"

Sequencer
---------

After reset the logic steps through the states below by itself, because the enable bit resets
to 1. The lengths are parameters of ``numira_ctrl`` in reference cycles.

.. csv-table::
   :header: "State", "Code", "Length", "Outputs and action"
   :widths: 12, 8, 16, 64

   "OFF", "0", "while enable is 0", "everything off, divider held"
   "BIAS", "1", "100 cycles (2 µs)", "bias on, ring stopped"
   "PRESET", "2", "50 cycles (1 µs)", "ring running, preset on, divider running. The length
   covers the preset follower's settle from vctrl = 0 V at the slow corner."
   "SEARCH", "3", "five counts", "band search with preset on and the pump tristated"
   "ALIGN", "4", "2 cycles", "divider held, so that it restarts on a reference edge"
   "RUN", "5", "until a change", "preset off, pump and divider released on the same reference
   edge, lock detector active"
   "FAIL", "6", "until a change", "the search failed: ring running at the preset, pump
   tristated, cal_fail high"

A write that changes N sends every state from PRESET onwards back to PRESET, so lock clears at
once and a new search follows the preset step. Clearing the enable bit returns the logic to
OFF and sets the search-pending bit. cp_enable, and with it the ring's filter bypass, is low in
every state but RUN, and from standby entry until one reference edge after the restart ends.

Band search
-----------

Each trial sets the band, waits 8 cycles and counts rising feedback edges over 64 reference
cycles with vctrl held at vmid, against a target of 64. The search runs over four bits from
the most significant, with trial = code | bit, and keeps the bit when the count is above 64,
because a higher code is slower. The result c can be a band whose floor lies above the target,
so the search then compares c with c + 1 (when c is below 15) and keeps the code whose count is
nearer 64, with a tie kept on c. One of the two counts is always the last trial's, so the
search takes five counts. cal_fail is asserted when the kept count lies outside 58 to 71, the
reach of a band, and the sequencer stops in FAIL. The window is set by the REACH_LOW and
REACH_HIGH localparams of numira_band_search, and the Python benches that predict a search
read it through ``numira.search.reach_window()``. The reach must cover half the largest band
step plus the ring's drift at fixed band and vctrl, because standby keeps the band while
temperature and supply move.

With the override bit set, the search step loads the override code and counts as a finished
search.

Lock detection
--------------

A 10-bit counter clocked by fb_clk keeps a Gray-coded copy, which is sampled on the falling
reference edge. In lock the feedback edge lies near the rising reference edge, so the sample is
taken 10 ns away from it. The 64-cycle window runs back to back once the pump is closed.

A pulse on up_sense or dn_sense is wide when it still overlaps its own copy delayed by
numira_delay_window. The overlap sets a flag that is sampled and cleared on every falling
reference edge.

.. csv-table::
   :header: "Event", "Condition"
   :widths: 25, 75

   "lock rises", "32 consecutive cycles without a wide pulse, and the last complete window
   counted 64 ± 1 (at least one window must complete after the loop closes)"
   "lock falls, lol set", "while locked, a window count off 64 by 2 or more, or four wide pulses
   in a row"
   "lock falls, lol not set", "the logic opens the loop: standby, a change of N, enable cleared"

The window must lie between the longest PFD pulse in lock (reset width plus static phase error)
and 2 ns. The chain is one dlygate4sd3_1 and one dlygate4sd2_1, which carry keep and
dont_touch attributes. The testbench models each cell with its typical library delay, and
``+window_ns`` scales both so that the chain takes a measured window.

Standby
-------

Standby is requested by the standby pin or the standby bit. The loop is parked at once: the
pump is tristated, the ring stopped, the divider held and lock cleared, while band and vctrl
are kept. On exit the ring restarts first and runs for 10 cycles (0.2 µs), then the divider is
released and the pump closed on the same reference edge, and the lock detector starts again.

If a search is pending when standby ends, because a search was cut short or N was written in
standby, the sequencer goes back to PRESET and runs the whole search again. The sequencer
ignores a write of N while its hold is up, from standby entry to the end of the restart, so the
search-pending bit is the only record of such a write. A search cut short by standby restarts
its trials even without the bit, because the band search starts afresh whenever the hold ends,
but it then skips the preset step. A write of N that lands as the search's last count ends,
just before standby, is still handled wrongly (``review-standby-last-count``).

Physical design
---------------

The stock OpenROAD flow for sky130hd places and routes the logic, with the design set up in
``flow/config.mk`` and its constraints in ``flow/numira_ctrl.sdc``. ``make flow`` runs
``flow/run.sh``, which builds the layout in ``build/flow`` with three threads, times the routed
netlist with its extracted parasitics in one OpenROAD session for each library corner, and
rewrites ``flow/lock_window.txt``. The flow bench runs the same script
(``signoff sim signoff/numira.toml flow --corner tt_025C_1v80``) and fails when its window
differs from the committed file by more than 3 ps. After any change to the RTL or the flow you
must therefore run ``make flow`` and commit the new file.

.. csv-table::
   :header: "Corner", "Library", "Use"
   :widths: 14, 26, 60

   "slow", "ss_100C_1v60", "timing repair, slacks, long end of the window"
   "fast", "ff_n40C_1v95", "timing repair, slacks, short end of the window"
   "typical", "tt_025C_1v80", "window for the model's runs at tt"

.. csv-table::
   :header: "Constraint", "Value"
   :widths: 34, 66

   "ref_clk", "20 ns"
   "fb_clk", "9 ns, the fastest band at ff during the search (50 MHz in lock)"
   "clock uncertainty", "0.2 ns for setup, 0.05 ns for hold"
   "derate", "5 % early and late on cells and nets"
   "addr, wdata, we", "0.5 to 8 ns after the mean clock arrival at the registers"
   "outputs", "0 to 8 ns after the mean clock arrival at the registers"
   "rst_n, standby, up_sense, dn_sense", "asynchronous, 5 ns bound, no hold check up to the
   registers"
   "feedback count into gray_sample", "4 ns bound without clock latency and no hold check, so at
   most one Gray bit can be in transition when it is sampled"
   "reset release into the feedback domain", "8 ns bound and no hold check, because fb_clk is
   stopped while the divider is held"
   "delay cells", "dont_touch, as are the nets from them to the comparing gate"

The flow repairs timing at both corners after the clock tree is built, with the constraints
read again so that port delays count from the tree, and with a hold margin of 0.1 ns.

The lock window is timed for a rising pulse at up_sense or dn_sense, as its arrival at the
a22oi gate that compares it with its delayed copy, through the chain, less its arrival at the
same gate on the direct path. The long end takes the chain late and the direct path early
under the derate, and the short end the reverse. Row lock_window_slow judges the long end of
the longer chain at the slow corner, and lock_window_fast the short end of the shorter one at
the fast corner. ``flow/lock_window.txt`` holds those two ends and the typical middle of each
chain. A model run at ss uses the longer chain's slow figure, and runs at ff and tt use the
shorter chain's fast and typical figures. The short end clears the longest pulse in lock by a
thin margin that a placement change can take away, and it is timed rise to rise while the gate
decides on the chain's rise against the direct pulse's fall (``review-lock-window-margin``).
Each sense port drives the chain and the comparing gate directly, and their pins and wire stay
within the 16 fF that the pfdcp bench puts on each sense line.

``make synth`` maps the logic to sky130_fd_sc_hd with Yosys and fails on a latch or a missing
delay cell.

Verification
------------

``make logic`` fits the loop model at tt, runs the reset test and then every case of
``tb/numira_logic_tb.sv`` around ``numira_pll_model``. It prints ``failures``, ``cases`` and
``reset_unknown_bits`` for rows logic_bench, logic_cases and logic_reset. Each case is a
separate simulation named by ``+case=NAME``, and every case but the two window cases runs with
the routed window of the bench's corner.

.. csv-table::
   :header: "Case", "Plusargs", "What is checked"
   :widths: 24, 22, 54

   "cold_n12, cold_n24", "", "lock within 25 µs of reset release, no cal_fail or lol, lock held
   for 5 µs, count 64 ± 1"
   "standby_relock", "", "20 µs of standby by the pin, relock within 4 µs with the band kept and
   no search, then the same through the standby bit"
   "loss_of_lock", "", "lol within 200 cycles of a band override four codes away, relock on the
   searched band, lol sticky until cleared"
   "no_band", "ring_scale=0.6", "cal_fail and FAIL at N = 24, lock low"
   "reset_mid_search", "", "flags and status low during reset, search pending after it, then
   lock"
   "registers", "", "reset values, read back, invalid N ignored, unused address, disable"
   "n_change_running", "", "lock clears at once on a new N, a search starts, lock at N = 14, a
   rewrite of the same N keeps lock"
   "n_change_standby", "", "N written in standby starts no search until exit, then lock at N =
   22"
   "standby_mid_search", "", "standby during the search after a new N, the search reruns on exit
   and locks"
   "n_change_restart", "", "N written during the restart after exit, hidden by the sequencer's
   hold, then a search and lock at N = 14 within the cold-lock time"
   "feedback_late, feedback_early", "pfd_offset_ps=-100, +100", "lock held for 10 µs with the
   feedback edge at the logic's pins 50 to 150 ps after or before the reference"
   "feedback_alternate", "fb_alternate_ps=5", "lock held for 10 µs with the feedback edge moving
   by ±5 ps on alternate cycles"
   "search_next_band", "ring_scale from the fit", "at N = 20, with the fastest band below 1000
   MHz at vmid 1 % below the target, the search keeps that band through the comparison of c with
   c + 1, and the loop locks"
   "window_slow, window_fast", "window_ns from ``flow/lock_window.txt``", "lock held for 10 µs
   with the window at its routed slow and fast lengths"
   "reach_high_inside, reach_high_outside", "n=12, ring_scale from the fit", "band 15 kept on an
   exact count of 70.5, which must lock and hold for 5 µs, or of 72.5, which must raise cal_fail
   and stop in FAIL"
   "reach_low_inside, reach_low_outside", "n=24, ring_scale from the fit", "band 0 kept on an
   exact count of 58.5, which must lock, or of 56.5, which must raise cal_fail"

The four reach cases pin the ends of the cal_fail window. The bench scales the ring so that
the kept band's count at vmid lies half a count inside or outside an end, applies the search
rule to the scaled counts first and fails the case if the search could end on another band.
The counts are fixed in the bench rather than read from the RTL, so a moved end fails a case.

Cold lock counts from reset release. The loop closes after the bias step, the preset step and
five counts of 64 cycles plus their 8-cycle waits, and lock follows one full count window
later. The model bench runs the cold start, relock and search cases at every corner, and the
logic bench runs at tt only.

The reset test (``tb/numira_reset_tb.sv``) holds rst_n low with every input driven and counts
the output bits that are still x or z, during reset and five cycles after release.

Standby on transistors
----------------------

The standby bench (``benches/standby.py``, ``make standby``) runs the control logic against
the transistor loop for rows standby_exit, standby_band_kept and standby_droop. The loop is
``numira_pll`` with the PFD and pump from their extracted layouts and every other block from
its schematic. The RTL, the Icarus models of the two delay cells and a wrapper
(``benches/numira_standby_wrap.sv``) are compiled with ``iverilog -g2012`` and run inside
ngspice through d_cosim, with one input vector and one output vector.

.. csv-table::
   :header: "Logic pins", "Bridge", "Setting"
   :widths: 30, 22, 48

   "ref_clk, fb_clk, up_sense, dn_sense, rst_n, standby", "adc_bridge", "threshold at half the
   supply, 50 ps delay"
   "enable, run, cp_enable, preset, divider_rstb, band[3:0], m[3:0], lock", "dac_bridge", "100
   ps edges, after d_cosim's output delay of 300 ps"

The reference comes through the loop bench's two-inverter driver, each sense line carries
16 fF, and the output drives 1 pF of spine. The run starts from reset, and the logic steps
through bias, preset, band choice and loop close by itself. Two shortcuts only shorten the
time to the first close. The filter's capacitors start at vmid from the bench's own fit, and
the logic is compiled with a preset step (PRESET_CYCLES) of twice the fitted preset settle and
at least 300 ns, because the follower's own start pulls vctrl far below vmid even from a
preset filter. The bias step keeps its 100 cycles, and standby entry, hold, exit and relock run
the RTL as it is.

The bench runs at N = 12. The wrapper writes N in the second cycle of the bias step, then the
band override, with the band that the search's own rule keeps on the counts that the fitted
curves give at vmid. A count between two whole numbers is followed both ways, and if that
leads to two bands the one whose lock point lies nearer vmid is taken. The bench fails if any
reading would raise cal_fail, if M at the pins is not N/2 when the loop first closes, or if
the replica node lies more than 20 mV from vctrl 1 ns before. Once lock has been high for one
reference cycle the bench raises the standby pin on the next falling reference edge, holds it
for 20 µs, releases it and ends one cycle after lock returns. It fails if lock does not come
within 8 µs of reset release or of the release of the pin.

ngspice runs as a shared library (``numira/shared_ngspice.py``), whose callback holds the step
at 50 points a ring cycle only while run is high, 5 ns while the ring is stopped, with the
reference edges as breakpoints. The ceiling is three times higher from the ring's start until
0.6 µs after the first close, because nothing is measured while the loop first acquires.
``--acquire-until lock`` keeps the raised ceiling until the first rise of lock instead, which
moves vctrl at entry because the loop is still settling. ngspice lowers trtol to 1 for the
whole circuit once it holds a code model, so the bench sets ``xtrtol`` to 7, the loop bench's
value. The deck uses the KLU solver. In the hold the step stays near the reference edges,
because ngspice cuts it after each of the driver's breakpoints, so neither a higher ceiling nor
fewer logic events would shorten the hold.

.. csv-table::
   :header: "Figure", "Meaning", "Row"
   :widths: 24, 52, 24

   "relock_us", "standby pin release to the rise of lock", "standby_exit"
   "band_changes", "edges on the band pins from standby entry to the end of the run", "standby_band_kept"
   "vctrl_droop_mv", "change of vctrl from 200 ns after the pump is tristated to just before it
   closes", "standby_droop"
   "lock_us", "reset release to the first rise of lock", ""
   "divider_m", "M at the pins 1 ns before the loop first closes", ""
   "band_before, band_after", "band code at the pins before entry and at the end", ""
   "ring_running_us", "time with run high, which sets most of the CPU time", ""
   "model_relock_us", "the model's relock at the bench's N after 20 µs of standby, fitted at the
   same corner", ""
   "ngspice_cpu_s, time_points", "CPU time and accepted time points of the transistor run", ""

The bench also writes ``standby.csv`` (vctrl and the standby, lock, run and cp_enable levels)
for plots, and ``standby_lines.csv``, the reference-cycle means of the ring's three bias lines
on both sides of their filters. ``dev/standby_steps.toml`` keeps the comparisons of the step
control outside sign-off (``signoff sim dev/standby_steps.toml BENCH --corner tt_025C_1v80``).

.. csv-table::
   :header: "Bench", "Run"
   :widths: 30, 70

   "standby_n24", "the bench at N = 24, where the first lock disturbs the filtered lines most.
   Run it before a release."
   "standby_running, standby_fixed", "the step ceiling only while the ring runs, against a
   ceiling held through the run"
   "standby_trtol_1", "the trtol of 1 that ngspice would pick"
   "standby_fine_acquire", "the fine ceiling through the first acquisition"
   "standby_sparse", "the default sparse solver instead of KLU"
   "standby_acquire_close, standby_acquire_lock", "the raised ceiling ended at 0.6 µs after the
   first close, or at the first lock"
