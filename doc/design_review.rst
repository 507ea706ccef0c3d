Design review
=============

Every review of Numira is kept here, each as one table. Each finding gives the case that fails,
its severity, the fix and the test or run that covers it, and its number is cited in the design
notes. A finding that is still open names its row in ``signoff/pending``. Figures in the tables are those seen when the finding was made, and the
present figure of a row is in the characteristics table of the datasheet.

First review
------------

The plan was read against the specification before any design work.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "1", "A search that keeps a bit while the count exceeds 64 ends on the slowest band still
   faster than the target. At the slow corner and N = 20 that band's floor lies above the
   target.", "serious", "Count the chosen code and the next slower one and keep the count nearer
   64. Raise cal_fail outside 58 to 71. The model asserts vctrl in range at lock.", "Logic case
   search_next_band. search_cases and cold_lock at every corner."
   "2", "The first band plan had no corner margin, so osc_high and lock at N = 24 failed at the
   slow corner.", "serious", "Bank sized from the ring's measured slow and fast factors with at
   least 5 % margin at each end.", "osc_low, osc_high and osc_overlap at every corner."
   "3", "A transconductor gated by vctrl cannot follow 0.45 to 1.25 V. An nfet_01v8_lvt input
   turns off near 0.46 V at ff and −40 °C.", "serious", "Control range 0.80 to 1.25 V with
   Kvco/f near 0.45 /V. NMOS input pair in the pump's replica amplifier.", "vco bench at both
   ends of the range. static_phase and dead_zone at both ends."
   "4", "A Gray count sampled on the locked reference edge reads 63, 64 or 65, so lock is
   withheld or lost while locked.", "serious", "Sample on the falling reference edge. Lock on 64
   ± 1 and flag loss of lock at 2 or more.", "Logic cases cold_n12, cold_n24,
   feedback_alternate, window_slow and window_fast, which fail without the fix."
   "5", "A TSPC toggle rises one stage later than it falls, about 46 to 47 % duty at the slow
   corner before mismatch.", "serious", "Merge the true and complementary outputs with a
   cross-coupled inverter pair.", "duty (30 samples) and duty_nominal at every corner."
   "6", "The asymptotic crossover formula ignores C2 and the zero, and the gain window ignored
   the corners' R1 C1.", "minor", "Exact filter, sampled loop and each corner's R1 and C1 in the
   budget. Gain window ×0.7 to ×1.5.", "loop_bw_low, loop_bw_high and loop_pm at every corner."

Second review
-------------

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "7", "A band chosen at one temperature and supply can leave too little reach for later drift,
   and standby keeps the band, so relock fails too.", "serious", "Reach must cover half the
   largest band step plus the fixed-band drift. Model cases that search at one extreme and hold
   at another.", "band_drift at every corner over every N and ordered pair of extremes.
   search_cases."
   "8", "A new N after the first lock leaves the old band. No search starts, vctrl rails and
   cal_fail stays low.", "serious", "A changed N clears lock and starts a search, at once or on
   standby exit.", "Logic cases n_change_running and n_change_standby."
   "9", "The lock window needs a physical delay that synthesis can drop. RTL runs all pass.", "serious", "Window
   from kept library cells, timed on the routed netlist at both library corners, used by the
   model.", "lock_window_fast and lock_window_slow. logic cases window_slow and window_fast."

Third review
------------

The first two findings were seen in simulation of the first release, and the others were
found by reading the changed plan.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "10", "An off bank plate floats and pumps up over microseconds. The ring ran 1 % slow after
   1.4 µs at ss, band 0.", "serious", "A minimum nfet ties each off plate to its own ring
   node.", "``dev/plate_settling.sh`` at ss (within 0.002 % after 100 ns). every ring run of the
   fit and drift bench."
   "11", "The loop bench enabled the pump while the bias was still starting, so the lock run was
   not a clean phase step.", "serious", "Fit after the bias and ring settle. Close the pump
   after twice the fitted bias settle.", "model_agreement at every corner."
   "12", "The preset hung the filter on vmid, a 105 kΩ node, so the first search trial ran about
   25 % slow at ff, N = 14.", "serious", "A follower of vmid inside numira_cp drives out during
   preset. Preset step of 1 µs.", "preset_settle. search_cases (cold start from 0 V at N = 14)."
   "13", "A dead-zone test around zero delay reads the static offset as dead zone.", "serious", "Measure
   around each sample's own zero-charge delay and against its own currents.", "dead_zone, 30
   samples at every corner (Attempts, Dead zone at the slow corner)."
   "14", "A drift bench that picks bands from exact frequencies keeps a band that the logic's
   whole counts do not.", "serious", "Whole counts and the logic's tie rule, both bands where a
   count can read two values.", "band_drift."
   "15", "A search started by a write of N is lost when standby arrives before it ends.", "serious", "A
   search-pending bit reruns the search on exit.", "Logic cases n_change_standby and
   n_change_restart, which fail without the bit."
   "16", "Tapping up and dn for the lock detector loads one side of each switch pair, about 30
   ps of static phase.", "serious", "up_sense and dn_sense from buffers of their own, with equal
   dummies on upb and dnb.", "pfdcp bench with 16 fF on each sense line. static_phase."
   "17", "Parameter sets committed for the logic bench go stale.", "minor", "Every bench that
   runs the model fits it at its own corner.", "model, loop and logic benches."

Review of the second release's changes
--------------------------------------

The ring's higher gain, the plate ties, a proposed filter on the ring's bias, the logic's tie
rule and sequence, and the preset follower were read against the specification.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "18", "A 1 MΩ, 10 pF filter on nbias_ring settles in about 60 µs, so every cold start ends in
   cal_fail.", "serious", "A filter must settle inside the 2 µs bias step or be bypassed.", "Answered
   by the bypassed filters (findings 30 to 32)."
   "19", "The proposed filters alone leave the estimate near 15 ps at tt, because the tails
   carry noise too and a filter resistor adds its own.", "serious", "Treat the tails with the
   fixed units and size each filter for its own noise.", "jitter (Attempts, Jitter estimate)."
   "20", "A longer fixed unit alone moves the mirror ratio with temperature.", "serious", "Change
   every unit mirrored from nbias_ring alike.", "band_drift."
   "21", "At ff, 125 °C, 1.71 V the 58 to 71 window accepts counts that need vctrl below 0.80
   V.", "serious (window minor)", "The drift bench covers that extreme. The window is studied
   below.", "drift bench. W1 and W2."

The same review worked the bandwidth, phase margin, standby exit, tie rule, lock window and
cold-lock budget by hand and found them within their limits.

The cal_fail window
~~~~~~~~~~~~~~~~~~~

``dev/calfail_window.py`` measures every band at six control voltages and at vmid at the four
extremes of temperature and supply of each corner, applies the search rule of
``numira/search.py`` for N = 12 to 24 and targets in 0.1 % steps, and counts for each candidate
window the searches that are flagged but lock and those that pass but cannot lock. On the
ring with vmid from the bias core, vmid moved from 0.92 to 1.11 V over the points, and no
window closed both ends at ff with high RC and at ss with low RC. On the bandgap's vmid (run on
7ceda88, schematic, 21 points) the window 58 to 71 flags no search that locks and passes none
that cannot, for every target of 600 to 1200 MHz. The window stays 58 to 71.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "W1", "At ff with high RC and 125 °C every band reaches only about 69 counts at 0.80 V, so
   readings of 69 and 70 pass and cannot lock.", "serious", "Window kept. vmid held at 0.99 to
   1.04 V at every corner, crossing and extreme (bandgap).", "cal_fail window bench on the
   bandgap's vmid. Mismatch stays open as ``review-vmid-mismatch``."
   "W2", "No test pinned either end of the window.", "minor", "Four logic cases half a count
   inside and outside each end.", "reach_high_inside, reach_high_outside, reach_low_inside,
   reach_low_outside. Copies with the ends moved fail them."

Review of the pump enable and the pump and PFD sizes
----------------------------------------------------

The pump was moved from cp_enable to the PLL's enable, with cp_enable left to the PFD, and
the dead-zone sizes, a shared fit and a driver-clocked divider bench were read with short
decks of the reviewer's own.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "22", "A divider bench clocked by a 50 % driver hides the ring's short high phase.", "serious", "Clock
   the divider bench by the ring.", "divn_errors."
   "23", "The pins table and the logic guide still said cp_enable enables the pump.", "minor", "Both
   corrected.", "Reading."
   "24", "The offset bench enabled the PFD and pump on one net, an order the chip no longer
   has.", "minor", "The PFD gets its own enable, raised 250 ns after the pump's in the check.", "pfdcp
   bench. static_phase_cold at the crossings."
   "25", "The loop bench took the pump's state from an operating point that can be an unstable
   balance of the replica loop.", "minor", "The replica node must lie within 20 mV of vctrl 1 ns
   before the loop closes.", "loop bench at every corner."
   "26", "A fit shared between benches broke the rule that benches share no results.", "minor", "Dropped.", "model,
   loop and logic benches."
   "27", "The idle pump draws about 133 µA more than an off one.", "note", "Accepted. No row
   limits standby power, and the idle pump holds vctrl.", "preset bench's idle leakage."
   "28", "The fit's start-up deck held the pump off, unlike the chip.", "note", "The pump starts
   with the bias.", "model fit."
   "29", "The new PFD and pump sizes were checked at the corners only.", "minor", "Rerun at the
   crossings. The armed-node keepers were lengthened.", "static_phase_cold at the crossings."

Review of the release candidate
-------------------------------

This review reran a clean-clone CI and read the netlists, benches, logic, flow and noise code
after the flow, standby bench and datasheet landed.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "V1", "The ring current was a 30-fold copy of one 10 µA diode, whose flicker noise reached
   the ring unfiltered (46.6, 54.0 and 41.8 ps at tt, ss and ff, CI bd145da).", "serious", "RC-filtered
   bias lines bypassed while the loop is open, I0 from one cascoded pfet step, about 2.5 times
   the ring current.", "jitter and jitter_stretch. ``make noise_split``."
   "V2", "vmid was an undecoupled 105 kΩ node at the pair's gate.", "serious", "vmid filtered at
   the pair's gate.", "jitter."
   "V3", "dead_zone named no corners, so CI judged it at tt alone.", "serious", "The row names
   the three corners.", "dead_zone and static_phase at every corner."
   "V4", "A pending row called signoff's label ""on the schematic"" a tool fault.", "serious", "Row
   deleted. The README says what the label means.", "The pending list."
   "V5", "Static phase at ss, −40 °C, 1.71 V read −66.2 ps on the drawn blocks.", "serious", "Met
   at every crossing by attempt 9 of the static phase attempts. More area for the up sources
   and sinks and a shorter reset, for more margin, are still to come.", "static_phase_cold in
   the generated Crossings document."
   "V6", "The crossings were not closed. The divider bench never ran there.", "serious", "Every
   block's bench at the four crossings.", "``make crossings`` (see X6)."
   "V7", "The lock window's short end barely clears the longest PFD pulse in lock, and it is
   timed rise to rise.", "serious", "Time each end as the gate decides and lengthen the
   window.", "Open: ``review-lock-window-margin``."
   "V8", "N written and standby raised just before the search's last count ends: the pending bit
   clears, the band pins change after parking and the search reruns without its preset step.", "minor", "Handle
   search_done before the hold and freeze the band while parked.", "Open:
   ``review-standby-last-count``."
   "V9", "The table cited cases that pass without their fix.", "minor", "Findings 4 and 15 cite
   the cases that fail without it.", "Logic bench run with each fix removed on a copy."
   "V10", "The estimate read the pump's wideband noise at 1 GHz, about 3.5 times low in power.", "minor", "Read
   over 1 to 10 MHz.", "jitter by source."
   "V11", "The standby bench was one 33-minute run and ``.ci/run`` took 48 minutes.", "minor", "Filter
   started at vmid, short preset step, N = 12, fine step only while the ring runs, extra runs
   only on idle cores.", "Clean-clone ``.ci/run`` of aad1faa and 782bbc7, under 30 minutes."
   "V12", "A bypassed filter still carries its capacitor, which a weak line charges too slowly
   for the first count.", "serious", "Enough current on each line, small vmid capacitor at the
   pair's gate.", "Ring bias checks, cold_start."
   "V13", "The filters' own resistors were missing from the jitter budget.", "serious", "A line
   of their own in the estimate, and filters sized from it.", "jitter by source. ``make
   noise_split``."
   "V14", "A restart after standby stepped the filtered I0 line through the units' gate
   charge.", "serious", "Bypass closed from standby entry until the restart ends.", "standby_exit
   with the filters in."
   "V15", "A pbias capacitor returned to vss turns a supply step into lost gate drive.", "serious", "pfet
   lines return their capacitor and switch to vdd.", "Ring bias checks, supply_pushing and
   locked_step."
   "V16", "The plan's CPU figures were stale, and repeated instances would slow every run.", "minor", "The
   ring grows by width.", "Wall and CPU time of ``.ci/run``."
   "V17", "``make`` on a clean clone stopped on a missing layout.", "serious", "Every bench
   target depends on its layouts.", "``make`` and ``make check`` on a clean clone."

Review of the ring's filtered bias
----------------------------------

The build of the filtered bias (pbias_ring added to numira_bias, filter_enable added to
numira_vco and wired to cp_enable) was read cycle by cycle against the RTL, with stand-in
decks on the schematic. No logic rule changed.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "30", "A single-pfet pbias bypass does not conduct at ss, −40 °C, 1.71 V, and an nfet alone
   fails on vmid.", "serious", "lvt transmission gates on pbias and vmid.", "Ring bias checks,
   cold_start at ss and ff."
   "31", "While run is low the I0 units leave saturation and their channel charge steps the line
   at restart.", "serious", "A park switch carries the source current while the ring is
   stopped and bypassed.", "Ring bias checks. standby_exit."
   "32", "A bypass switch large enough to settle the line moves I0 when it opens.", "serious", "Switches
   sized at ss, −40 °C, with half-size dummies.", "Ring bias checks, bypass_step."
   "33", "A fault that holds the bypass closed still leaves a corner, so the jitter may stay
   under 12 ps.", "serious", "The fault is kept and its figure recorded.", "Fault
   vco_filter_bypass fails jitter at every corner (CI 6027347)."
   "34", "A 100 kHz corner alone leaves the source near 7 ps with noisy lines.", "minor", "Quieter
   lines by area and current, lower corners.", "jitter by source."
   "35", "A pfet_01v8 capacitor on pbias sits in depletion and varies 1.8 times.", "minor", "lvt
   MOS capacitors in inversion, MIM on vmid.", "Model bench ``.noise``."
   "36", "The bias core overshoots at enable.", "minor", "The start-up kick is mirrored from the
   pull-up and fades as the core comes up.", "``dev/bias_start``. cold_start."
   "37", """About 2.5 times the ring current"" was ambiguous.", "note", "About 750 µA at vmid
   and tt.", "vco bench."
   "38", "A locked supply step and the injection check are too long for CI.", "note", "Both run
   outside CI.", "``make ring_checks``, ``make noise_check``."

Review of the bandgap for vmid
------------------------------

vmid moved to a current-mode bandgap inside numira_bias while the core keeps making every
current. The reviewer ran kit pnps around an ideal amplifier and the old bias on the
schematic. These findings are numbered R1 to R10 within this review.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "R1", "Mismatch of the amplifier and mirrors uses up the 0.99 to 1.04 V window. The branch
   mirrors set most of it.", "serious", "Not mended. A trim of Rmid or a far larger mirror is
   needed.", "Open: ``review-vmid-mismatch``."
   "R2", "The kit ties the pnp's spread to the resistor corner and declares an unused xti
   statistic.", "serious", "Equal pnp units, so the ratio is an area ratio. The crossed corners
   were run.", "Scratch DC deck on 7ceda88."
   "R3", "The amplifier's input common mode fails at one end.", "serious", "Does not apply to
   the built lvt nfet pair, whose tail keeps its headroom.", "Operating points at every corner
   and extreme."
   "R4", "The bandgap can rest with no current.", "serious", "A start-up kick while vmid is low.
   It starts from every initial guess and a supply ramp.", "Scratch DC and transient decks on
   ac727b2."
   "R5", "1 mV inside the bias step cannot be met with a 100 kΩ output.", "minor", "Rmid of 42.6
   kΩ.", "Ring bias checks, cold_start at ss."
   "R6", "band_drift can go negative at ss with a flat vmid.", "serious", "The core's mirror was
   widened so the core keeps its current.", "band_drift at every corner and crossing."
   "R7", "0.99 to 1.04 V is necessary but not sufficient for the window.", "minor", "Accepted on
   the window bench at all 21 points.", "cal_fail window bench on 7ceda88."
   "R8", "Noise.", "minor", "The bandgap adds under 0.5 ps in power.", "``make noise_split``."
   "R9", "The ring checks found the core as the only resistor string, and the bandgap adds
   two.", "minor", "The checks take the string at the gate of xvgs.", "Ring check tests."
   "R10", "Supply pushing, standby and the output copy's drain were left out.", "minor", "The
   sweep covers the drain. Standby never restarts the bandgap.", "``make ring_checks``. standby
   bench."

Review of the standby bench at N = 12
-------------------------------------

The move of the standby bench to N = 12 and the idle-core rule for extra runs were read and
run before commit. These findings are numbered R1 to R9 within this review.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "R1", "The bench's comment said N = 12 halves the run. The saving comes mostly from the
   coarser step.", "minor", "Comment corrected.", "Design notes, Sign-off time."
   "R2", "At tt the first lock at N = 24 disturbs the filtered lines about twice as much as at N
   = 12.", "minor", "``standby_n24`` runs the bench at N = 24 outside CI. Run it before a
   release.", "Reviewer's run at N = 24 on 19d47ee."
   "R3", "The comment's 0.1 mV for the acquisition ceiling held at N = 24 only.", "minor", "The
   comment names N = 24.", "Reviewer's run at N = 12."
   "R4", "The README gave the old ceiling and CPU.", "minor", "Corrected.", "Reading."
   "R5", "Nothing checked that the divider got N.", "minor", "The bench reads M at the pins
   before the loop first closes and refuses an invalid N.", "``test_figures_of_a_known_standby_cycle``."
   "R6", "The N write lands before PRESET, so search_pending stays set until the override
   finishes.", "note", "None.", "Reviewer's wrapper testbench."
   "R7", "A lagging load line could start every waiting run on one idle core.", "note", "At most
   one extra run a poll.", "``test_one_start_a_poll``."
   "R8", "At ``-j 2`` the drawn blocks' configuration took 11 minutes.", "minor", "It runs at
   ``-j 3``.", "Clean-clone run of aad1faa."
   "R9", "A niced PFD and pump run on a busy 2-core machine.", "note", "None, within the
   30-minute limit.", "Reviewer's run."

Review of the documents, crossings, set-up and shared code
----------------------------------------------------------

A clean-clone CI was rerun after three landings on the filtered ring bias, and the ring, the
PFD and pump, the logic and the truth of the documents were read side by side. X5, X6, X7 and
X11 are answered. The others stand open, each under its own row of the pending list.

.. csv-table::
   :header: "Finding", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 7, 35, 8, 27, 23

   "X1", "vmid's mismatch spread breaks the cal_fail window, and a band searched at one
   temperature extreme can lose lock at the other with no way out of RUN.", "serious", "Open.
   Lock timeout with a band retry, and pfet_01v8 bandgap mirrors of four times the area.", "Open:
   ``review-vmid-mismatch``."
   "X2", "The jitter rows hold only on a quiet supply, because the ring's pbias chain is
   uncascoded.", "serious", "Open. Cascode the pbias chain and give the estimate a supply
   line.", "Open: ``review-supply-rejection``."
   "X3", "The lock window's short end is set from the up and dn overlap, not from the longest
   sense pulse that reaches the lock detector.", "serious", "Open. The pfdcp bench prints the
   longest sense pulses, and the window is set from them.", "Open: ``review-sense-pulse``."
   "X4", "A lost reference leaves lock high while the pump drives vctrl to the floor.", "serious", "Open.
   A feedback-clocked watchdog that clears lock and raises lol.", "Open: ``review-lost-reference``."
   "X5", "The documents' figures were stale and contradicted CI and each other, because one
   figure sat in four or five files.", "serious", "``doc/characteristics.py`` writes one
   characteristics table from one run, which the README and datasheet include. Hand-copied
   tables and history are gone from the datasheet.", "``tests/test_characteristics.py``. ``make
   check`` regenerates the tables from CI's run and prints the difference (none in the
   clean-clone run of aadcd9c)."
   "X6", "The crossings were not rerun after the bandgap, while the README said every figure was
   met there.", "minor", "``make crossings`` reruns every block's bench and writes the crossings
   tables.", "The generated Crossings document, from the ``make crossings`` run of b5b59cb, with every
   block's bench including the divider."
   "X7", "``requirements.txt`` allowed numpy 1.24, but ``np.trapezoid`` needs 2.0, and the
   README never named the install.", "minor", "numpy 2.0 or later. ``make`` and ``make check``
   install the requirements through a stamp.", "``make`` and ``.ci/run`` on clean clones of 4624291 and aadcd9c
   with an empty HOME."
   "X8", "The lock error's 16 cycles are judged inside the settling tail.", "minor", "Open. Judge
   the cycles after a settling criterion.", "Open: ``review-lock-error-tail``."
   "X9", "The pfdcp bench keeps its operating-point offset within 100 ps of pump charge of the
   enable run.", "minor", "Open. A tolerance near 5 ps.", "Open: ``review-pfdcp-tolerance``."
   "X10", "The noise mapping check ran on earlier circuits, at one node and with four
   seeds.", "minor", "Open. Rerun on the present circuits with a stage injection and more
   seeds.", "Open: ``review-noise-mapping``."
   "X11", "``environment()`` and ``run_ngspice()`` were copied in three files, and dead code and
   abandoned dev/ files remained.", "minor", "One module under ``numira/``, dead code and unused
   dev/ files removed.", "``tests/test_batch.py``, and the model, drift, loop and standby
   benches at tt before and after, with the same figures."
