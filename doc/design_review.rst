Design review
=============

The plan was reviewed before design work by reading it against the specification. Each
finding below gives the failing case, its severity, the fix taken into the plan, and the test
or run that covers it. Where that test belongs to a later part, the part stands in the
pending list (``signoff/pending``) and the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A successive-approximation band search that keeps a bit while the count exceeds 64 ends
       on the slowest band still faster than the target. At the slow corner and N = 20 that is a
       band whose floor lies above the target, so lock would need vctrl below the control range.
     - serious
     - After the search, count the chosen code and the next higher one and keep the count
       nearer 64. Raise cal_fail when the kept count lies outside 58 to 71. The model asserts
       that vctrl at lock lies in the control range.
     - Logic bench case search_next_band (N = 20, the target 1 % below a band's mid-range
       frequency) at tt. Model bench row search_cases (N = 20 case) and cold_lock at every
       corner.
   * - 2
     - The first band plan had no corner margin. With a ±30 % ring, a plan of 460 to 1600 MHz at
       typical gives 1120 MHz at the slow corner, so osc_high and lock at N = 24 fail.
     - serious
     - The ring's slow and fast factors were measured on its first schematic and the bank was
       sized with at least 5 % margin at each end.
     - vco bench, rows osc_low, osc_high and osc_overlap at every corner.
   * - 3
     - A transconductor whose gate sees vctrl cannot follow 0.45 to 1.25 V at every corner. An
       nfet_01v8_lvt input turns off near 0.46 V at the fast and cold corner.
     - serious
     - Control range 0.80 to 1.25 V with Kvco/f of 0.45 /V, so each band spans about ±10 %.
       The pump's replica amplifier has an NMOS input pair for the same range.
     - vco bench at every corner (both ends of the range on every band). pfdcp bench rows
       static_phase and dead_zone at both ends of 0.80 to 1.25 V at every corner.
   * - 4
     - At lock the feedback edge coincides with the reference edge, so a Gray count sampled on
       that edge reads 63, 64 or 65, withholding lock or flagging loss of lock while locked.
     - serious
     - Sample the count on the falling reference edge, lock on 64 ± 1, and flag loss of lock
       at an error of 2 or more.
     - Logic bench cases cold_n12, cold_n24, feedback_alternate (feedback edge moving by
       ±5 ps), window_slow and window_fast at tt, each of which loses lock within its hold time
       when the count is sampled on the rising edge with lock on exactly 64. feedback_late and
       feedback_early (±100 ps) pass either way, because the zero-delay bench never samples the
       count while it changes.
   * - 5
     - A TSPC toggle's output falls one stage after the clock and rises two stages after, so
       its duty cycle is 50 % − d/T, about 46 to 47 % at the slow corner before any mismatch.
     - serious
     - The divide-by-2 merges its true and complementary outputs with a cross-coupled inverter
       pair, so both output edges pass the same stages.
     - duty bench, row duty with 30 samples and own row duty_nominal without mismatch, at
       every corner.
   * - 6
     - The asymptotic unity-gain formula ignores C2 and the zero and overstates the crossover
       by about 7 %. With R1 C1 35 % higher at the slow corner, a gain window of ×0.55 gave
       1.17 MHz, below loop_bw_low.
     - minor
     - The budget computes the crossover and phase margin from the exact filter, the sampled
       loop and each corner's R1 and C1, with a gain window of ×0.7 to ×1.5.
     - Model bench rows loop_bw_low, loop_bw_high and loop_pm at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - A band chosen at one temperature and supply can sit 7 to 8 % from its centre, leaving
       under 3 % of tuning range. Later heating to 125 °C or a 5 % supply step moves a starved
       ring by about as much, so vctrl leaves 0.80 to 1.25 V and lock is lost. Standby keeps
       the band, so relock fails too.
     - serious
     - The band's reach must cover half the largest band step plus the measured fixed-band
       drift. The model gets cases that search at one temperature and supply extreme and hold
       lock at the other.
     - drift bench, own row band_drift at every corner, over every N and every ordered pair of
       the four extremes of temperature and supply. Model bench row search_cases, whose drift
       case searches at one extreme and holds lock through a drift to another.
   * - 8
     - A write of a new N after the first lock leaves the old band in place. Nothing starts a
       search, so the ring cannot reach the new frequency, vctrl rails and the loop never
       locks, while cal_fail stays low.
     - serious
     - A changed N clears lock and starts a band search, at once when running, or on standby
       exit.
     - Logic bench cases n_change_running and n_change_standby.
   * - 9
     - The lock detector tells pulses shorter than about 1 ns from longer ones, which needs a
       physical delay. Synthesis drops an RTL delay and can remove a buffer chain, so a routed
       window below the 200 ps reset pulse never flags lock, and one above 2 ns flags it early.
       Every RTL-level run passes.
     - serious
     - Build the window from instantiated library cells that the flow preserves, measure the
       routed window at slow and fast corners, require it between the longest reset pulse and
       2 ns, and use the measured values in the model.
     - Own rows lock_window_fast and lock_window_slow on the flow bench, which times the
       routed window at the slow and fast library corners. Logic bench cases window_slow and
       window_fast at those routed lengths, and the model bench with the window of its corner.

Third review
------------

The third review came after the first release. Its first two findings were seen in simulation
of the first release's netlists, and the others were found by reading the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - An off bank plate floats and pumps up over microseconds. At ss_125C_1v71, band 0 and
       vctrl held at 1.1034 V, the ring ran at 1201.6 MHz early and 1214.4 MHz after 1.4 us,
       so 60 ns tuning runs read the ring 1 % slow.
     - serious
     - While a bit is off, a minimum nfet ties its plate to its own ring node.
     - ``dev/plate_settling.sh`` at ss_125C_1v71: 1201.85 to 1201.87 MHz from cycle 100 to
       2350, within 0.002 % after 100 ns. Every ring run of the fit and the drift bench.
   * - 11
     - The loop bench enabled the pump 30 ns after power-up, while the bias was still
       starting, so the lock run was not a clean phase step. A linear model left the
       transistor trajectory by 8 % (tt), 25 % (ff) and 61 % (ss) of the step.
     - serious
     - The fit measures the ring only after the bias and the ring have settled, and the loop
       bench closes the pump after twice the fitted bias settle (at least 300 ns) with the
       ring running at the preset vctrl.
     - Loop bench row model_agreement at every corner: 14.7 % (tt) and 8.0 % (ff), but 70.3 %
       at ss, where the transistor loop corrects the first 150 ns about twice as fast as the
       model. It stands in the pending list.
   * - 12
     - The preset hung the 26 pF filter on vmid, a 105 kohm node, so vmid fell near 0 V at
       cold start and the first search trial ran about 25 % slow (ff, N = 14).
     - serious
     - A follower of vmid inside numira_cp drives out while preset is high. The sequencer's
       preset step is 1 us.
     - preset bench, own row preset_settle (152, 179 and 116 ns from 0 V at tt, ss and ff).
       Model bench row search_cases (cold start from vctrl = 0 V at N = 14) at every corner.
   * - 13
     - A dead-zone test at ±10 ps around zero delay reads the static offset as dead zone.
     - serious
     - Measure around each sample's own zero-charge delay, against its own currents.
     - pfdcp bench, own row dead_zone with 30 samples: worst sample 6.14, 6.72 and 7.01 % at
       tt, ss and ff after the mend of the down switches' edges, the trigger stacks and the
       sinks (``signoff sim signoff/numira.toml pfdcp`` at each corner). The row named no
       corners until finding V3, so CI judged it at tt alone; it now names all three.
   * - 14
     - A drift bench that chooses bands from exact frequencies keeps a band that the logic's
       whole counts do not.
     - serious
     - Choose with whole counts and the logic's tie rule, and evaluate both bands wherever a
       count can read two values.
     - drift bench, own row band_drift at every corner.
   * - 15
     - A search started by a write of N is lost when standby arrives before it ends.
     - serious
     - A search-pending bit, set by reset and by a write of N and cleared only when a search
       finishes, reruns the search on exit from standby.
     - Logic bench cases n_change_standby (N written while parked) and n_change_restart (N
       written during the restart after exit), which fail when the bit no longer sends the
       sequencer back to PRESET. standby_mid_search locks either way, because the band search
       starts its trials afresh whenever the hold ends.
   * - 16
     - Tapping up and dn for the lock detector adds about 13 fF to one side of each switch
       pair, about 30 ps of static phase error.
     - serious
     - up_sense and dn_sense leave the PFD from buffers of their own, with equal dummies on
       upb and dnb.
     - pfdcp bench with 16 fF of pins and route on each sense line, row static_phase at every
       corner.
   * - 17
     - Parameter sets committed for the logic bench go stale when a block changes.
     - minor
     - Every bench that runs the model fits it from block simulations that it runs at its own
       corner.
     - model, loop and logic benches.

Review of the second release's changes
--------------------------------------

The changes of this release were reviewed against the specification before the ring's noise
work was built: the ring's gain of about 0.58 /V with the pump and filter unchanged, the
bank's plate ties, a proposed filter on the ring's bias, the logic's tie rule, sequence and
lock window, and the pump's preset follower.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A 1 Mohm, 10 pF filter on nbias_ring settles in about 60 us from enable. At ss the
       ring's mirrored units carry 1.1 nA when the first count starts (3.16 us) and 0.2 uA
       when the last ends, so every cold start ends in cal_fail. Operating-point starts hide it.
     - serious
     - Any filter on the ring's bias must settle inside the 2 us bias step from enable low, or
       needs a bypass with a pin of its own.
     - Not built: the ring has no filter on its bias in this release.
   * - 19
     - The proposed filters alone leave the jitter estimate near 15 ps at tt. The split tails
       carry about 3.3 units of noise beside the seven fixed units, and a filter resistor's
       noise above its corner scales as 1/(sqrt(R) C).
     - serious
     - Treat the tails together with the fixed units, and size the filter for its own noise.
     - Model bench row jitter, which stands in the pending list.
   * - 20
     - A longer fixed unit alone moves the mirror ratio by 10 to 12 % from −40 to 125 °C,
       which adds drift at fixed band and vctrl.
     - serious
     - Change every unit mirrored from nbias_ring alike, so the ratio stays 1:1.
     - drift bench, row band_drift.
   * - 21
     - vmid is 0.956 V at ff, 125 °C, 1.71 V, where Kvco/f is 0.51 /V. At a 16 % top step a tie
       at counts 68.7 and 59.3 keeps the faster band, which needs 0.822 V. The 58 to 71 window
       accepts counts of 70 and 71, which would need 0.788 and 0.763 V, without cal_fail.
     - serious (cal_fail window minor)
     - The drift bench includes that extreme. The cal_fail window follows the plan and is
       listed for the next release.
     - drift bench (+3.91 % of reach at ff). The window's reach at every corner and crossing,
       below. ``review-calfail-window`` in the pending list for ss with low RC.

The same review worked the bandwidth and phase margin at Kvco/f of 0.51 to 0.65 /V with each
corner's R1 and C1 (2.4 to 3.2 MHz, at least 53.7°), standby exit (about 2.3 us), the tie
rule, the five counts, the lock window against the longest pulse in lock (0.47 ns against
320 ps) and the cold-lock budget (about 17 us), and found them within their limits.

The cal_fail window against the band reach
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The search keeps the nearer of two adjacent bands, and the steps are at most 16.4 %, so a band
between 1 and 14 is kept only with a count of 59 to 69. Only band 15 can be kept above that,
when the target lies near or below its floor, and only band 0 below it. The window's high end
therefore has to be judged against band 15's count at 0.80 V, and its low end against band
0's count at 1.25 V. A count reads one of the two whole numbers around its exact value, so a
reading of 71 means an exact count under 72, and a reading of 58 one above 57.

``dev/calfail_window.py`` measures every band at 0.80, 0.85, 0.90, 1.10, 1.175 and 1.25 V and
at vmid, with numira_bias and numira_div2 as in the drift bench, at the four extremes of
temperature and supply. It then runs the drift bench's model of the search for N = 12 to 24,
and for targets in 0.1 % steps from below band 15's floor to above band 0's ceiling, and
counts the outcomes that lock but are flagged and those that pass but cannot
lock. The figures below were printed by ``signoff sim dev/calfail_window.toml calfail
--corner C`` at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89 and ss_125C_1v71_rclow, and by the
bench ``calfail_own`` at ff_n40C_1v89_rchigh (its own point only, because at 125 °C and
1.89 V with high RC the ring did not start within 80 ns on bands 0 to 2). They are from the
schematic ring of commit 5748e06, which feeds I0 from a filtered pbias line. ss, −40 °C,
1.71 V and ff, 125 °C, 1.71 V are the crossings ss_n40C_1v71 and ff_125C_1v71. A band's count
at a vctrl is the count that the search reads for a target equal to the band's frequency
there, 64 f(vmid)/f(vctrl).

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 13 13 12 12

   * - Process, temperature, supply
     - vmid
     - Kvco/f
     - Band 0, count at 1.25 V
     - Band 15, count at 0.80 V
     - Counts kept, N = 12 to 24
     - vctrl at lock, N = 12 to 24
   * - tt, −40 °C, 1.71 V
     - 1.016 V
     - 0.64 to 0.66 /V
     - 55.95
     - 75.29
     - 61 to 68
     - 0.943 to 1.075 V
   * - tt, −40 °C, 1.89 V
     - 1.035 V
     - 0.64 to 0.66 /V
     - 56.44
     - 75.99
     - 61 to 68
     - 0.952 to 1.113 V
   * - tt, 25 °C, 1.80 V
     - 1.023 V
     - 0.60 to 0.63 /V
     - 56.52
     - 74.71
     - 61 to 68
     - 0.942 to 1.112 V
   * - tt, 125 °C, 1.71 V
     - 0.999 V
     - 0.55 to 0.58 /V
     - 56.55
     - 72.63
     - 61 to 68
     - 0.899 to 1.099 V
   * - tt, 125 °C, 1.89 V
     - 1.014 V
     - 0.55 to 0.58 /V
     - 56.82
     - 73.25
     - 61 to 67
     - 0.913 to 1.087 V
   * - ss, −40 °C, 1.71 V
     - 1.018 V
     - 0.65 to 0.67 /V
     - 55.91
     - 75.84
     - 58 to 68
     - 0.934 to 1.155 V
   * - ss, −40 °C, 1.89 V
     - 1.046 V
     - 0.66 to 0.67 /V
     - 56.68
     - 77.02
     - 60 to 67
     - 0.982 to 1.133 V
   * - ss, 125 °C, 1.71 V
     - 1.005 V
     - 0.56 to 0.59 /V
     - 56.59
     - 73.15
     - 59 to 68
     - 0.892 to 1.147 V
   * - ss, 125 °C, 1.89 V
     - 1.020 V
     - 0.56 to 0.59 /V
     - 56.85
     - 73.80
     - 60 to 67
     - 0.968 to 1.123 V
   * - ss, low RC, −40 °C, 1.71 V
     - 0.992 V
     - 0.62 to 0.64 /V
     - 55.69
     - 74.00
     - 62 to 67
     - 0.941 to 1.054 V
   * - ss, low RC, −40 °C, 1.89 V
     - 1.104 V
     - 0.60 to 0.62 /V
     - 59.06
     - 79.09
     - 62 to 67
     - 1.041 to 1.169 V
   * - ss, low RC, 125 °C, 1.71 V
     - 1.072 V
     - 0.49 to 0.52 /V
     - 59.24
     - 75.05
     - 62 to 66
     - 0.991 to 1.141 V
   * - ss, low RC, 125 °C, 1.89 V
     - 1.112 V
     - 0.50 to 0.52 /V
     - 60.03
     - 76.74
     - 62 to 67
     - 1.029 to 1.209 V
   * - ff, −40 °C, 1.71 V
     - 1.012 V
     - 0.62 to 0.64 /V
     - 56.05
     - 74.54
     - 63 to 66
     - 0.972 to 1.062 V
   * - ff, −40 °C, 1.89 V
     - 1.029 V
     - 0.62 to 0.64 /V
     - 56.53
     - 75.19
     - 62 to 67
     - 0.967 to 1.071 V
   * - ff, 125 °C, 1.71 V
     - 1.002 V
     - 0.52 to 0.55 /V
     - 56.96
     - 72.38
     - 62 to 67
     - 0.931 to 1.064 V
   * - ff, 125 °C, 1.89 V
     - 1.019 V
     - 0.52 to 0.55 /V
     - 57.28
     - 73.03
     - 61 to 67
     - 0.936 to 1.109 V
   * - ff, high RC, −40 °C, 1.89 V
     - 0.974 V
     - 0.67 to 0.69 /V
     - 54.27
     - 73.12
     - 60 to 69
     - 0.882 to 1.053 V

Every search at the specification's N keeps a count of 58 to 69 and locks at 0.882 to
1.209 V, so the window flags no part at these points. The high end holds everywhere. Band
15's count at 0.80 V is at least 72.38 (ff, 125 °C, 1.71 V, where counts of 71 and 72 need
0.830 and 0.808 V), so every reading of 71 or less locks. The high end cannot come down to
68, because N = 24 at ff with high RC keeps a count of 69.

The low end cannot rise, because N = 24 at ss, −40 °C, 1.71 V keeps band 0 with a reading of
58 and locks at 1.155 V. Band 0's count at 1.25 V lies below 57 at every point of tt and ss
and at ff but one, so a reading of 58 locks there. At ff, 125 °C, 1.89 V it is 57.28, where
an exact count between 57 and 57.28 can read 58 and needs up to 1.26 V. At ss with low RC,
vmid is 0.99 V at −40 °C and 1.71 V but 1.07 to 1.11 V at the other three extremes, band 0
reaches only 59.06 to 60.03 counts there, and band-0 readings of 58 to 60 cannot lock (198
outcomes of the sweep, for targets of 1581 to 1706 MHz, at least 31 % above N = 24's). No
window can flag those and still pass the ss case above, so the mend lies in vmid, and the
item stays in the pending list.

On the ring of this release (commit d58fcca) the same bench gave the same vmid at every
point of ff_n40C_1v89 and ss_125C_1v71_rclow, and 1.002 V at ff, 125 °C, 1.71 V rather than
0.956 V. Band 15's count at 0.80 V was 71.90 there, counts of 70 and 71 need 0.844 and
0.820 V, and an exact count between 71.90 and 72 can read 71 and needs 0.798 V (one outcome
of the sweep). N = 12 at 125 °C and 1.89 V keeps band 15 with a count of 70 and locks at
0.859 V, so on that ring the high end cannot come below 70. At ss with low RC band 0 reaches
59.29 to 60.24 counts, and 227 outcomes pass without lock, for targets of 1588 to 1760 MHz.

The ring of commit 1f60900, with Kvco/f back near 0.45 to 0.65 /V, was run with
``calfail_own`` at its three binding crossings only. At ff, 125 °C, 1.71 V band 15's count
at 0.80 V falls to 71.65 (Kvco/f 0.48 to 0.50 /V), so a reading of 71 can need 0.793 to
0.799 V (14 outcomes of the sweep, targets of 543 to 545 MHz), while a window ending at 70
would pass only parts that lock there. At ss, −40 °C, 1.71 V N = 24 now keeps band 0 with a
count of 61 or 62, and at ss with low RC, 125 °C, 1.71 V band 0 reaches 59.67 counts, so
readings of 58 to 60 still pass without lock (75 outcomes, targets of 1692 to 1770 MHz). The
specification's N keep counts of 61 to 67 at these three points.

Review of the pump enable and the pump and PFD sizes
----------------------------------------------------

The pump once took cp_enable, so its replica loop started from off each time the loop closed.
The change gives the pump the PLL's enable and leaves cp_enable to the PFD, whose reset
steers both currents into the dump branch. It was reviewed against the specification before
it was committed, together with the dead-zone sizes, a shared fit between benches and a
divider bench clocked by a driver. The reviewer ran short decks of its own and read the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A divider bench clocked by a 50 % driver hides the ring's duty. The ring's high phase
       is 162 ps of 508 ps at ff (31.8 %), the driver's 251 ps, and the divide-by-2 fails
       below about 95 ps, so the bench ran with 90 ps more margin than the loop has.
     - serious
     - The driver was dropped, because it saved no CPU on this machine (191 s against 180 s
       at ff). The divider bench is clocked by the ring again.
     - divn bench, row divn_errors.
   * - 23
     - The pins table and the logic guide still said that cp_enable enables the pump.
     - minor
     - Both say that the pump runs from enable and cp_enable tristates it through the PFD.
     - Reading.
   * - 24
     - The offset bench's start-up check enabled the PFD and the pump together on one net,
       an order that the chip no longer has.
     - minor
     - The bench gives the PFD an enable of its own and, in the check, raises it 250 ns
       after the pump's. Separate nets also removed a coupling of the PFD's reset into the
       pump's enable devices, which moved static_phase at ss from 50.0 to 43.4 ps.
     - pfdcp bench at every corner, and static_phase_cold at ss, -40 C, 1.71 V.
   * - 25
     - With enable high at DC, the loop bench took the pump's state from the operating point,
       which can be an unstable balance of the replica loop.
     - minor
     - The loop bench reads the replica node against vctrl 1 ns before the loop closes and
       fails beyond 20 mV. A start from enable at 1 ns was tried first. The first phase
       errors then grew to 2.4 ns at tt and 3.2 ns at ss, and the model missed the transistor
       loop by 21.7 % and 17.5 %. That start was not kept, and its cause is not analysed in
       this release.
     - loop bench at every corner.
   * - 26
     - Sharing one fit between benches broke the rule that benches share no results and write
       no cache, and its key left out the PDK files that the header includes.
     - minor
     - Dropped. Every bench fits at its own corner in its own folder.
     - model, loop and logic benches.
   * - 27
     - The pump in standby draws about 133 uA more than when it was off (0.23 mW at ss).
     - note
     - Accepted. No row limits standby power, and the idle pump holds vctrl within 4 uV over
       20 us at 125 C, against a droop of about 1 mV with the pump off at ss.
     - Preset bench's idle leakage at every corner and crossing.
   * - 28
     - The fit's start-up deck held the pump off, unlike the chip.
     - note
     - The pump there now starts with the bias and runs during preset.
     - model fit at every corner.
   * - 29
     - The new PFD and pump sizes were checked at the three corners only.
     - minor
     - The offset bench was rerun at the four crossings. At ss, -40 C, 1.71 V it found the
       armed-node keeper outrunning the precharge, which the keepers at twice the length
       mend (doc/crossings.rst).
     - static_phase_cold in ``dev/crossings.toml`` (54.4 ps with 30 samples).

The reviewer found no fault in the sequencer's order, the lock detector's sense lines, the
planted faults or the model's assertions, and found the slow falls on dn and dnb sound at
both ends of a pulse.

Review of the release candidate
-------------------------------

This review came after the flow, standby and datasheet landed. It reran a clean-clone CI and
read the netlists, benches, logic, flow and noise code, checking each finding in the files or
in a rerun of the project's benches at one corner. Its findings keep their own numbers (V1 to
V17). V5 to V8 belong to the static phase, lock window and logic work that follows this
release, and stand in the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The whole ring current was a 30-fold copy of one 10 uA diode through three mirror
       steps, so that diode's flicker noise reached the ring unfiltered. The jitter estimate
       read 46.6, 54.0 and 41.8 ps at tt, ss and ff.
     - serious
     - RC-filtered bias lines inside numira_vco, bypassed while the loop is not running. I0
       from one long, cascoded pfet mirror step on a pbias line of its own. About 2.5 times
       the ring current by device width.
     - jitter and jitter_stretch at every corner (model bench). The source's ``.noise`` split
       by device at the corners and crossings (``make noise_split``).
   * - V2
     - vmid was an undecoupled 105 kohm node at the pair's gate, so filtering nbias_ring
       alone left vmid's noise uncancelled.
     - serious
     - vmid is filtered at the pair's gate with the nbias line's time constant.
     - jitter at every corner.
   * - V3
     - The own row dead_zone named no corners, so CI judged its 30 samples at tt alone.
     - serious
     - The row names the three corners and shares the static phase row's samples. The
       changed locked file of the drawn PFD and pump was copied, and the project's own copies
       of its static phase row at ss and ff were dropped.
     - dead_zone and static_phase at every corner. On the mismatch draw of the filtered ring
       bias, static_phase reads 62.6 ps at ss and stands in the pending list.
   * - V4
     - The pending row tool-netlist-label called signoff's "on the schematic" label a tool
       fault. signoff gives that label whenever any cell of a bench has no layout.
     - serious
     - The row is deleted and the README says what the label means.
     - The pending list.
   * - V9
     - The table cited cases that pass without their fix (findings 4 and 15).
     - minor
     - The cells of findings 4 and 15 cite the cases that fail without the fix.
     - Logic bench, run at tt with each fix removed on a copy.
   * - V10
     - The estimate read the pump's wideband noise at 1 GHz, where the loop passes 1 to
       10 MHz, so the pump's term was about 3.5 times low in power.
     - minor
     - The level is read over 1 to 10 MHz.
     - jitter by source at every corner.
   * - V11
     - The standby bench was one 33-minute run, and ``.ci/run`` took 48 minutes on 8 cores.
     - minor
     - The standby bench starts its filter at vmid from its own fit, with a preset step of
       twice the fitted settle, and lists first. The loop bench starts its ring 300 ns before
       the loop closes. The drawn blocks' configuration runs beside the loop's.
     - The clean-clone ``.ci/run`` of 6027347 took 32 min 7 s with other runs on the machine.
       The 30-minute aim stands in the pending list.
   * - V12
     - A bypassed filter still carries its capacitor, which a 10 uA line charges too slowly
       for the first band count.
     - serious
     - Each line carries enough current to settle within the bias step, and vmid's filter
       capacitor is small and sits at the pair's gate.
     - Cold start from enable low (``make ring_checks``).
   * - V13
     - The filters' own resistors were missing from the jitter budget.
     - serious
     - They have a line of their own in the estimate and the filters are sized from it.
     - jitter by source at every corner.
   * - V14
     - A restart after standby stepped the filtered I0 line through the units' gate charge.
     - serious
     - The bypass is closed from standby entry until the restart has ended.
     - standby bench with the filters in.
   * - V15
     - A pbias capacitor returned to vss turns a supply step into lost gate drive.
     - serious
     - A pfet line's capacitor and switch return to vdd.
     - Supply pushing by AC and by a 90 mV step (``make ring_checks``).
   * - V16
     - The plan's CPU figures were out of date, and repeated instances would lengthen every
       transistor run.
     - minor
     - The ring grows by width. The plan's CPU figures are current.
     - Wall and CPU time of ``.ci/run``.
   * - V17
     - ``make`` on a clean clone stopped on a missing layout, because the bench targets did not
       build the layouts they simulate.
     - serious
     - Every bench target depends on the layouts it needs.
     - ``make`` and ``make check`` on a clean clone with an empty HOME.

Review of the ring's filtered bias
----------------------------------

The build of the ring's filtered bias (the ports below, the filters inside numira_vco, their
bypass from cp_enable, I0 from a pbias line) was reviewed against the specification before
it was committed. The reviewer read the RTL cycle by cycle and ran small stand-in decks of
its own on the schematic, because the new ring was not yet built.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Ports before
     - Ports after
   * - numira_bias
     - vdd vss enable nbias_cp nbias_ring vmid
     - vdd vss enable nbias_cp nbias_ring pbias_ring vmid
   * - numira_vco
     - vdd vss run vctrl nbias_ring vmid band0 to band3 out
     - vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid band0 to band3 out

The loop top wires filter_enable to the logic's cp_enable. cp_enable is low in every state but
RUN, and from standby entry until one reference edge after the restart ends, so the filters are
bypassed whenever the loop is not running. No logic rule changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - A pbias bypass made of one pfet with its body at vdd does not conduct at ss, −40 °C,
       1.71 V, where pbias is 0.767 V (22 Mohm). The I0 gate is then 14 mV off at the first
       band count, about 12 % of I0. An nfet alone on vmid fails in the same place (9.2 Mohm).
     - serious
     - Transmission gates of lvt devices on pbias and vmid, sized at ss, −40 °C, 1.71 V. The
       nbias line keeps an nfet.
     - Cold start from enable low at ss and ff (``make ring_checks``): the filtered pbias, nbias and
       vmid nodes lie within 0.10, 0.10 and 0.92 mV of their DC values when the loop closes.
   * - 31
     - While run is low the I0 units leave saturation, and at restart their channel charge
       steps the filtered gate line. Even with the bypass closed the kick dies in 0.24 to
       0.47 us, so a restart after standby carries about 1.4 % of I0 into the relock, and
       every short ring run from run low reads the ring about 1.5 % fast.
     - serious
     - While the ring is stopped and its filters are bypassed, I0 is steered into a dummy load
       near ringtop's running voltage, so the units stay saturated.
     - ``make ring_checks``: the ring is back within 100 ppm 20 to 50 ns after run rises at tt, ss
       and ff. Standby bench at tt with the filters in (standby_exit 1.61 us).
   * - 32
     - A line large enough for its resistor's budget (about 45 pF) needs about 40 uA to settle
       within the bias step, and a bypass switch large enough for that moves I0 by up to
       500 ppm when it opens.
     - serious
     - Each line carries enough current, the switches are sized at ss and −40 °C, and
       half-size dummies take back most of the opening charge.
     - ``make ring_checks``: the ring steps +37, +20 and +21 ppm at tt, ss and ff when the bypass
       opens, and the first band count sees the ring current within 0.041 % at ss. The pbias and
       nbias lines carry 40 uA each.
   * - 33
     - A planted fault that holds the bypass closed still leaves a corner at 340 to 660 kHz,
       so its jitter may stay under 12 ps.
     - serious
     - The fault is kept as the slip it names, and its figure is recorded at every corner.
       Where it does not fail the jitter row it stands as a listed miss.
     - Fault ``vco_filter_bypass``: jitter 14.99, 16.65 and 13.81 ps at tt, ss and ff in the
       clean-clone ``.ci/run`` of 6027347, so it fails the jitter row at each corner.
   * - 34
     - A 100 kHz corner alone leaves the ring source near 7 ps if the lines are as noisy as
       release 1.0's.
     - minor
     - The lines' own noise is lowered by area and current, and the corners sit lower.
     - jitter by source at every corner; ``make noise_split``.
   * - 35
     - A pfet_01v8 capacitor on pbias sits in depletion and gives 0.18 to 0.32 pF per
       100 um², varying 1.8 times over the corners.
     - minor
     - MIM or lvt capacitors on pbias.
     - A pfet_01v8_lvt capacitor on pbias and an nfet_01v8_lvt capacitor on nbias, both in
       inversion, and MIM on vmid. The filter corners (24 to 27 kHz) follow from the model
       bench's ``.noise`` at every corner.
   * - 36
     - The bias core overshoots at enable (vmid 13.5 % above its final value at tt, 37 % at
       ff, −40 °C).
     - minor
     - The start-up kick is now mirrored from the 0.7 uA pull-up at three times its current,
       so it stays under the core's current and fades as the core comes up. The core and the
       mirror outputs peak within 0.011 % of their final values at enable at every corner and
       crossing. At the later start of the ring and the preset the lines move by up to 2.2 %
       of vmid, a load step and not an overshoot of the core.
     - Bias start-up runs in ``dev/bias_start/`` at the corners and crossings, and the cold
       start from enable low at ss and ff (``make ring_checks``).
   * - 37
     - "About 2.5 times the ring current" could be read from 300 uA or from the sum's 110 uA.
     - note
     - The target is about 750 uA at vmid and tt.
     - vco bench.
   * - 38
     - A locked 90 mV supply step needs about 8 us after the step, an hour of CPU a corner
       on the loop deck, and each 2 us seed of the injection check about 20 minutes.
     - note
     - The locked step runs short on the loop deck, with the ring and bias alone under the
       same step for the settling. The injection check compares each seed with a noiseless
       run and stays outside CI.
     - ``make ring_checks``, ``make noise_check``.
