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

The search keeps the nearer of two adjacent bands. With band steps of at most 16.95 %, a band
between 1 and 14 is kept only with a reading of 59 to 69, and band 0 or band 15 is kept
outside that only when the target lies beyond its frequency at vmid. The window's low end is
therefore judged against band 0's count at 1.25 V, and its high end against band 15's count
at 0.80 V. A count reads either whole number next to its exact value, so a reading of 71 can
come from any exact count between 70 and 72. Near each end of the reach there is a zone two
counts wide (about 3 % of the target) in which every window gives some wrong verdicts. The
window's ends only choose which kind falls there, a flagged part that can lock or a passed part
that cannot. The second kind is the worse, because the sequencer then runs the loop and
neither lock nor cal_fail is ever asserted.

``dev/calfail_window.py`` measures every band at 0.80, 0.85, 0.90, 1.10, 1.175 and 1.25 V and
at vmid, with numira_bias and numira_div2 as in the drift bench, at the four extremes of
temperature and supply, and at the corner's own point where that is not one of them. It then
applies the search rule of ``numira/search.py`` to N = 12 to 24 and to targets in 0.1 % steps
from 10 % below band 15's floor to 10 % above band 0's ceiling. For each window it counts the
outcomes that lock but are flagged and those that pass but cannot lock, split into targets of
600 to 1200 MHz (the range of the specification's N) and targets outside it. A target inside
that range but between two N stands for the same N on a ring slightly faster or slower than the
corner's.

The figures below are from the schematic ring and bias of commit 5be2a08 (filtered ring bias).
They were printed by the bench of commit c4d69d1 with ``signoff sim dev/calfail_window.toml
calfail --corner C`` at tt_025C_1v80, ss_125C_1v71, ss_125C_1v71_rclow and ff_n40C_1v89, and
with the bench ``calfail_own`` at ff_n40C_1v89_rchigh. ss, −40 °C, 1.71 V and ff, 125 °C,
1.71 V are the crossings ss_n40C_1v71 and ff_125C_1v71. Each ``calfail`` run took 692 to
876 s of CPU, and ``calfail_own`` 202 s. A band's count at a vctrl is the count that the
search reads for a target equal to the band's frequency there, which is 64 f(vmid)/f(vctrl).

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 13 13 12 12

   * - Process, temperature, supply
     - vmid
     - Kvco/f
     - Band 0, count at 1.25 V
     - Band 15, count at 0.80 V
     - Readings kept, N = 12 to 24
     - vctrl at lock, N = 12 to 24
   * - tt, −40 °C, 1.71 V
     - 1.016 V
     - 0.62 to 0.63 /V
     - 56.32
     - 74.84
     - 62 to 67
     - 0.964 to 1.043 V
   * - tt, −40 °C, 1.89 V
     - 1.035 V
     - 0.62 /V
     - 56.78
     - 75.37
     - 60 to 68
     - 0.940 to 1.143 V
   * - tt, 25 °C, 1.80 V
     - 1.023 V
     - 0.57 to 0.59 /V
     - 56.87
     - 74.06
     - 64 to 68
     - 0.937 to 1.015 V
   * - tt, 125 °C, 1.71 V
     - 0.999 V
     - 0.51 to 0.53 /V
     - 57.00
     - 71.98
     - 63 to 67
     - 0.936 to 1.015 V
   * - tt, 125 °C, 1.89 V
     - 1.014 V
     - 0.51 to 0.53 /V
     - 57.29
     - 72.53
     - 62 to 68
     - 0.917 to 1.095 V
   * - ss, −40 °C, 1.71 V
     - 1.018 V
     - 0.64 to 0.65 /V
     - 56.20
     - 75.65
     - 61 to 67
     - 0.952 to 1.095 V
   * - ss, −40 °C, 1.89 V
     - 1.046 V
     - 0.64 /V
     - 56.95
     - 76.48
     - 59 to 69
     - 0.929 to 1.174 V
   * - ss, 125 °C, 1.71 V
     - 1.005 V
     - 0.53 to 0.55 /V
     - 56.93
     - 72.57
     - 61 to 68
     - 0.914 to 1.075 V
   * - ss, 125 °C, 1.89 V
     - 1.020 V
     - 0.53 to 0.55 /V
     - 57.23
     - 73.18
     - 60 to 69
     - 0.899 to 1.179 V
   * - ss, low RC, −40 °C, 1.71 V
     - 0.992 V
     - 0.59 to 0.61 /V
     - 56.23
     - 74.09
     - 62 to 66
     - 0.946 to 1.042 V
   * - ss, low RC, −40 °C, 1.89 V
     - 1.104 V
     - 0.59 to 0.60 /V
     - 59.29
     - 78.76
     - 62 to 67
     - 1.048 to 1.166 V
   * - ss, low RC, 125 °C, 1.71 V
     - 1.072 V
     - 0.45 to 0.47 /V
     - 59.65
     - 74.11
     - 61 to 67
     - 0.960 to 1.195 V
   * - ss, low RC, 125 °C, 1.89 V
     - 1.112 V
     - 0.47 to 0.49 /V
     - 60.33
     - 75.82
     - 62 to 66
     - 1.023 to 1.160 V
   * - ff, −40 °C, 1.71 V
     - 1.011 V
     - 0.58 to 0.60 /V
     - 56.50
     - 73.86
     - 62 to 66
     - 0.967 to 1.065 V
   * - ff, −40 °C, 1.89 V
     - 1.029 V
     - 0.58 to 0.59 /V
     - 56.96
     - 74.44
     - 62 to 66
     - 0.962 to 1.077 V
   * - ff, 125 °C, 1.71 V
     - 1.002 V
     - 0.48 to 0.50 /V
     - 57.50
     - 71.65
     - 62 to 66
     - 0.927 to 1.043 V
   * - ff, 125 °C, 1.89 V
     - 1.019 V
     - 0.48 to 0.51 /V
     - 57.80
     - 72.24
     - 62 to 67
     - 0.939 to 1.077 V
   * - ff, high RC, −40 °C, 1.89 V
     - 0.974 V
     - 0.63 to 0.64 /V
     - 54.77
     - 72.47
     - 60 to 69
     - 0.883 to 1.102 V

The specification's N keep readings of 59 to 69 at every point and lock at 0.883 to 1.195 V.
Both ends come from N = 22 at ss, −40 °C, 1.89 V, which keeps band 0 at an exact count of
69.21 (reading 69, 0.929 V) or band 1 at 59.30 (reading 59 or 60, 1.174 V). N = 22 also keeps
69 at ss, 125 °C, 1.89 V and at ff with high RC. The drift bench (``signoff sim
signoff/numira.toml drift``) reads the same counts at ss_125C_1v71 from its own runs, and the
model bench at ss_125C_1v71 runs the RTL search on the fitted model and ends on the bands of
the row for ss, 125 °C, 1.71 V at every N (bands 6, 4, 3, 2, 1, 0 and 0) without cal_fail.

The table below adds up the sweep over all 17 points. Outcomes are counted for every reading
that the search can make, so one target can count twice. The nearest wrong verdicts are given
as the distance below 600 MHz or above 1200 MHz on the ring of the point named. Steps held is
the largest step between the two bands of the final pair for which every reading that the
search can keep lies inside the window, from the search rule alone.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 14 14 16 16 10

   * - Window
     - Margin of the specification's N, low and high end
     - Flagged at N = 12 to 24
     - Flagged that lock, 600 to 1200 MHz and outside
     - Passed that cannot lock, 600 to 1200 MHz and outside
     - Nearest flagged target that locks
     - Nearest passed target that cannot lock
     - Steps held
   * - 58 to 71
     - 1 and 2
     - 0
     - 0 and 1712
     - 0 and 275
     - −6.8 % (ff), +5.7 % (ss)
     - −9.1 % (ff), +9.8 % (ss)
     - 22.5 %
   * - 58 to 70
     - 1 and 1
     - 0
     - 0 and 2215
     - 0 and 270
     - −5.5 % (ff), +5.7 % (ss)
     - +9.8 % (ss)
     - 20.7 %
   * - 59 to 71
     - 0 and 2
     - 0
     - 0 and 2196
     - 0 and 140
     - −6.8 % (ff), +4.0 % (ss)
     - −9.1 % (ff), +17.1 % (ss, low RC)
     - 18.7 %
   * - 59 to 70
     - 0 and 1
     - 0
     - 0 and 2699
     - 0 and 135
     - −5.5 % (ff), +4.0 % (ss)
     - +17.1 % (ss, low RC)
     - 18.7 %
   * - 58 to 69
     - 1 and 0
     - 0
     - 0 and 2730
     - 0 and 270
     - −4.1 % (ff), +5.7 % (ss)
     - +9.8 % (ss)
     - 17.0 %
   * - 60 to 70
     - −1 and 1
     - 1
     - 47 and 3242
     - 0 and 51
     - inside the range (ss)
     - +17.1 % (ss, low RC)
     - 15.1 %
   * - 61 to 70
     - −2 and 1
     - 5
     - 430 and 4039
     - 0 and 12
     - inside the range (tt, ss, ff with high RC)
     - +17.1 % (ss, low RC)
     - 11.5 %

No window from 58 to 71 down to 59 to 70 gives a wrong verdict for any target of 600 to
1200 MHz at any point, so the choice among them rests on the margins and on the targets just
outside the range. A low end of 60 flags N = 22 at ss, −40 °C, 1.89 V, and 61 also flags
N = 22 at ss, 125 °C, 1.89 V, N = 24 at tt, −40 °C, 1.89 V and N = 22 at ff with high RC, all
of which lock.

At the high end, band 15's count at 0.80 V is lowest at ff, 125 °C, 1.71 V. It is 71.65 there
(Kvco/f 0.48 to 0.50 /V), as on the ring of commit 1f60900. Every reading of 70 or less is an
exact count under 71 and locks at every point. A reading of 71 can come from 71.65 to 72 and
then needs 0.793 to 0.799 V, which happens for targets of 543.1 to 545.3 MHz (9.1 % below
N = 12). A window ending at 70 flags those, and moves the nearest flagged target that locks
from 559.0 to 566.9 MHz (ff, 125 °C, 1.89 V, 6.8 and 5.5 % below N = 12). A band between 1 and
14 is kept with a reading of 70 only when the step between the final pair exceeds 17.0 %, and
with 71 only above 20.7 %. The largest step measured is 16.95 % (ff with high RC).

At the low end, band 0's count at 1.25 V is at most 57.80 (ff, 125 °C, 1.89 V) at every point
but ss with low RC. A reading of 59 or more therefore locks at those points, while a reading
of 58 can come from 57 to 57.80 and fail. That happens for 31 outcomes, the nearest at
1317.5 MHz (ss, 125 °C, 1.89 V, 9.8 % above N = 24), and at tt and ff only 34 % and more above
it. A low end of 59 passes none of them, but it leaves the reading of 59 at N = 22 on the edge
of the window, and it flags interior readings of 58 that lock once a step exceeds 18.7 %,
against 22.5 % for readings of 57 with the low end at 58.

At ss with low RC no window helps. vmid is 0.992 V at −40 °C and 1.71 V but 1.072 to 1.112 V
at the other three extremes, so every band reaches only 59.2 to 60.5 counts at 1.25 V. Band-0
readings of 58 to 61 then pass without lock, and on this ring so do readings of 61 on bands 1
and 2 (239 outcomes with the window 58 to 71). The nearest is at 125 °C and 1.89 V, where
band 2 is kept with a reading of 61 at 1404.9 MHz (17.1 % above N = 24) and needs 1.252 V,
although band 1 would lock at 1.015 V. A low end of 62 would pass no such case, but it would
flag N = 22 and N = 24 at 125 °C and 1.71 V, which keep a reading of 61 and lock at 1.195 and
1.151 V. The mend lies in vmid, as before, and the item stays in the pending list.

At ff with high RC the bench ``calfail`` stops, because it reads no frequency for bands 0 to 2
at vmid, 125 °C and 1.89 V, so ``calfail_own`` covers −40 °C and 1.89 V alone. Transients of
60 to 400 ns of the deck that the stopped run wrote, one band at a time at vmid (0.931 V),
show why. The ring runs (1.33 GHz on band 0), but its node n3 tops out at 1.04 V against
1.12 V at −40 °C, and the first output inverter barely switches. numira_vco's out then carries
narrow pulses that peak at 0.71, 0.83, 0.96, 1.11, 1.26 and 1.42 V on bands 0 to 5, and
numira_div2 toggles only from band 5 on. At −40 °C out swings from rail to rail on every band.
The drift bench stops at this crossing for the same reason (Crossings, Results). It is a fault
of the ring's output stage, not of the window.

A window of 58 to 70 was proposed from these figures and reviewed before it was built. The
review ran the ring, numira_bias and numira_div2 from the stored netlists of the runs above at
the three extremes of ff with high RC that the bench did not cover, timing the ring on its own
node n3 (its decks were scratch files and are not kept). At −40 °C and 1.71 V, vmid is 0.961 V
and band 15's count at 0.80 V is 71.9. At 125 °C, vmid falls to 0.921 V (1.71 V) and 0.931 V
(1.89 V), and every band's count at 0.80 V is only 68.78 to 68.99 and 69.14 to 69.36. Readings
of 69 and 70 there pass and can never lock, and a reading of 68 can fail too. A high end of 67
would flag N = 22 at ss, −40 °C, 1.89 V, which reads 69 and locks at 0.929 V, so no window
closes this end.

The specification's N keep readings of 60 to 67 at those two points and lock. Targets between
them can fail silently. At 125 °C and 1.71 V the search keeps band 1 with a reading of 68 for
targets of 1044.4 to 1046.5 MHz (N = 22 on a ring 5 % slower), and band 1 runs at 1046.6 MHz at
0.80 V, so vctrl rails and neither lock nor cal_fail is asserted. N = 24 keeps band 1 (exact
count 60.04) over band 0 (69.92) there by a margin of 0.11 % of ring frequency. A ring 0.11 %
slower can read 69 and 59, which the tie rule settles on band 0, whose floor at 0.80 V is
1219.9 MHz. With the ring's output stage mended (e8ab5c7), the drift bench reads band 1 at
about 59.8 there, so the tie happens at N = 24 itself and band_drift reads −2.57 % at
ff_n40C_1v89_rchigh (Crossings).

Both ends therefore fail for one cause. vmid is a fixed resistor ratio (about 1.36) times an
lvt gate-source voltage, and over the points run it moves from 0.921 to 1.112 V while the
control range stays 0.80 to 1.25 V, so the band's reach in counts moves with it. A reading of
70 locks only where every band falls by 9.9 % from vmid to 0.80 V, which at the measured gain
of about 0.5 /V needs vmid of about 0.99 V or more. A reading of 59 locks only where every band
rises by 10.3 % from vmid to 1.25 V, which needs vmid of about 1.04 V or less.

The window stays 58 to 71, as the plan has it. It flags no outcome of the specification's N
at any of the 21 points, and 58 to 70 would close none of the silent outcomes that the review
found. The mend lies in vmid, which must hold about 0.99 to 1.04 V at every corner, crossing
and extreme of temperature and supply, and ``review-calfail-window`` stays in the pending list
until then. The review also found that no test pinned either end of the window, so the logic
bench's cases reach_high_inside, reach_high_outside, reach_low_inside and reach_low_outside now hold the
kept band's count half a count inside and outside each end (Logic, Cases).

The review's findings:

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ff with high RC, 125 °C, 1.71 V every band counts 68.8 to 69.0 at 0.80 V, so
       readings of 69 and 70 pass and cannot lock. Targets of 1044.4 to 1046.5 MHz keep band 1
       with a reading of 68 and vctrl rails at 0.80 V without lock or cal_fail. At N = 24 the
       search can tie and keep band 0, whose floor lies above the target.
     - serious
     - The window stays 58 to 71, because no window closes this end. vmid must be held at
       about 0.99 to 1.04 V at every corner, crossing and extreme.
     - The cal_fail window bench at every extreme of each corner, rerun on the bandgap's vmid
       (Review of the bandgap for vmid), where the window 58 to 71 closes both ends without
       mismatch. ``review-vmid-mismatch`` in the pending list for vmid's spread with mismatch.
   * - W2
     - No test pinned either end of the window. The logic bench's readings lay at 46 to 68,
       so REACH_HIGH could be anything from 69 up and REACH_LOW anything from 48 to 63.
     - minor
     - Four logic bench cases half a count inside and outside each end. The drift and standby
       benches read the window from the RTL.
     - Logic bench at tt (21 cases, no failures), and on copies with the ends moved out to 56
       and 73 (7 failures) and in to 60 and 69 (6 failures).

On the ring of commit 5748e06, N = 24 at ss, −40 °C, 1.71 V kept band 0 with a reading of 58,
which then held the low end. On the present ring it keeps 61 or 62. The figures above are from
the schematic. The extracted ring, the four extremes at ff with high RC and mismatch were not
run.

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
     - dead_zone and static_phase at every corner. On the redrawn PFD and pump they read 6.3,
       6.4 and 8.7 % and 44.4, 51.6 and 36.0 ps at tt, ss and ff (CI 9cb01aa).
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
       twice the fitted settle, and runs at N = 12 with 50 points a ring cycle (review R1 to
       R9 below). The loop bench holds its fine step only while the ring runs. The fit's and
       model's extra runs start on idle cores, and the drawn blocks' configuration runs niced
       on three cores beside the loop's.
     - The clean-clone ``.ci/run`` of aad1faa: 27 min 41 s of wall time and 193.5 min of CPU
       on 8 cores, and of 782bbc7: 25 min 23 s and 174.3 min, each with SIGNOFF PASS on both
       configurations and every row kept (README, Sign-off time).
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
     - jitter by source at every corner. After the filters were resized (b5c6f4c) the line
       reads 0.86 to 1.19 ps against its 1.5 ps budget at the corners and crossings
       (``make noise_split``).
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

Review of the bandgap for vmid
------------------------------

vmid now comes from a current-mode bandgap inside numira_bias, while the threshold-referenced
core keeps making every current. The plan change was reviewed while the bandgap was being
prototyped. The reviewer ran kit pnps around an ideal amplifier and the old bias on the
schematic, and its findings keep their own numbers (R1 to R10).

The bandgap has two branches of 6 µA, each a pnp_05v5 (one unit against 24) with R1 (4 × 51 kΩ)
across it and R2 (38 kΩ) in the large side. An amplifier with an lvt nfet input forces the two
emitters equal. Four mirror units copy the branch current into Rmid (2 × 21 kΩ), and a start-up
of its own pulls the mirror gate down while vmid is low. The block draws 161 µA at tt against
121 µA before, and the pump's and ring's lines carry 1.3 % and 1.1 % more than before (10.00
and 40.25 µA) because the core is now regulated at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 34

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Run
   * - vmid over every RC setting and extreme (V)
     - 1.0159 to 1.0233
     - 1.0161 to 1.0253
     - 1.0105 to 1.0221
     - scratch DC deck on 7ceda88 at −40, 25 and 125 °C, 1.71 and 1.89 V, with low and high RC
   * - vmid within 1 mV of DC after enable (µs)
     - 1.00
     - 0.99 to 1.25
     - 0.80 to 0.98
     - scratch transient on ac727b2, 3.6 pF on vmid, −40 and 125 °C, 1.71 and 1.89 V
   * - output noise at 10 kHz, 100 kHz, 1 MHz (nV/√Hz)
     - 367, 307, 302
     - 459, 402, 400
     - 308, 246, 239
     - scratch ``.noise`` on 7ceda88, vmid loaded by its 3.5 MΩ and 3.4 pF filter
   * - the same for the old vmid at 09cf125 (nV/√Hz)
     - 387, 211, 177
     - 424, 253, 220
     - 353, 180, 146
     - same deck

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mismatch of the amplifier and the mirrors uses up the 0.99 to 1.04 V window.
     - serious
     - Not mended. The kit's mismatch gives vmid a sigma of 13.6 to 19.6 mV over the corners
       and extremes, so three sigma reaches 0.959 and 1.077 V. The two branch mirrors set
       most of it (1 % between them moves vmid by 14 mV). Source degeneration of 25 kΩ on
       every mirror unit and a 40/4 input pair cut the sigma at tt to 11.6 mV in a trial, which
       is still too wide. A trim of Rmid from numira_regs, or a far larger mirror, is needed
       and stands in the pending list as ``review-vmid-mismatch``.
     - Monte Carlo of the bandgap alone, 30 samples at each corner and RC setting, at −40 and
       125 °C, 1.71 and 1.89 V (scratch deck on 7ceda88, the kit's mismatch switch on).
   * - R2
     - The kit ties the pnp's spread to other corners and declares an xti statistic that no
       model uses.
     - serious
     - Both pnps are 0.68 µm units, so the ratio is an area ratio. In the kit's combined
       models the pnp's saturation current follows the resistor corner. Crossing it with the
       other resistor corner at tt, ss and ff gives vmid 1.0011 to 1.0347 V. The kit's
       saturation-current and gain mismatch of the 0.68 µm unit is wired and sits in R1's
       sigma. The kit declares no xti statistic for this unit. If the large unit's declared
       sigma of 0.3 held, Q1 would move 2.8 mV at 125 °C (1.6 mV at −40 °C), which the
       bandgap's gain of 5.5 turns into 15 mV and 9 mV of vmid at one sigma. That adds to R1.
     - Scratch DC deck with the pnp's saturation current of the opposite resistor corner, and
       a series source on Q1 for the gain (5.5 mV of vmid a mV).
   * - R3
     - The amplifier's input common mode fails at one end whatever the input type.
     - serious
     - Does not apply to the built amplifier. Its 20/2 lvt nfet pair runs at 3 µA a side from a
       tail of 12/1, so the tail keeps 0.161 V against 0.100 V of saturation voltage at ss, low
       R, 125 °C, 1.71 V (0.174 and 0.092 V at ss, high R) and the inputs keep 0.75 V. The
       nfet loads are unneeded, because the branches run at 6 µA and the pnp emitters sit at
       0.57 to 0.87 V.
     - Operating point of the tail and input pair at every corner and extreme (scratch deck).
   * - R4
     - The bandgap also rests with no current, and a start-up that leaks moves vmid.
     - serious
     - The start-up pulls the mirror gate down through a 0.42/8 kick while vmid is below
       about 0.7 V. From either initial guess the operating point is the normal one. With
       ±9 mV of amplifier offset at ss and ff, −40 and 125 °C, vmid starts every time and
       settles within 1 mV in 0.76 to 1.28 µs. Enable low for 50 ns, 1 µs and 20 µs then high
       again settles it in 0.97 to 1.08 µs. A 10 µs supply ramp with enable high starts it
       (7ceda88). The kick's residual current is at most 0.02 nA (ff, 125 °C, 1.71 V).
     - Scratch DC and transient decks on ac727b2.
   * - R5
     - 1 mV inside the 2 µs bias step cannot be met with a 100 kΩ output.
     - minor
     - Rmid is 42.6 kΩ with 24 µA, so vmid settles within 1 mV in 1.25 µs or less at ss and ff
       with the bypassed filter on it. In the cold start the filtered vmid is within 1 mV
       after 2.53 µs at ss and 2.29 µs at ff, and 0.019 and 0.020 mV from DC as the loop
       closes. The old 0.9 mV offset between the run and the operating point is
       gone (0.019 mV at ss), so it came from the old vmid's copy of the core current.
     - Cold start (ring bias checks) at ss and ff on ac727b2. The ring current is within
       0.047 and 0.0016 % over the first count, and no line passes its final value before run
       rises. vmid's only peaks (16.7 and 20.6 mV) follow the preset's load step at 2.04 µs.
   * - R6
     - band_drift moves by up to 4.5 % with a flat vmid and can go negative at ss.
     - serious
     - The first build read −2.62 % at ss_125C_1v71_rclow. The cause was the core, whose
       current fell 11 % at ss, −40 °C, 1.71 V with low R (Design notes, Bias). The old vmid
       fell with it and hid the drop. With the core regulated, a flat vmid meets band_drift at
       every corner and crossing. The temperature coefficient is kept near zero.
     - drift bench on 7ceda88: 3.294, 2.209 and 4.683 % at tt, ss and ff, and 2.209, 4.683,
       1.251 and 2.705 % at ss_n40C_1v71, ff_125C_1v71, ss_125C_1v71_rclow and
       ff_n40C_1v89_rchigh.
   * - R7
     - 0.99 to 1.04 V is necessary but not sufficient for the cal_fail window.
     - minor
     - Accepted on the cal_fail window bench at all 21 points, including the four extremes of
       ff_n40C_1v89_rchigh (see the window below). vmid lies at 1.0105 to 1.0253 V there, and the
       least per-band Kvco/f is 0.43 /V (ss with low RC, 125 °C, 1.71 V).
     - cal_fail window bench at tt, ss, ff, ss_125C_1v71_rclow and ff_n40C_1v89_rchigh on
       7ceda88.
   * - R8
     - Noise is no issue by measurement.
     - minor
     - Agreed. The bandgap's white output noise is 240 to 400 nV/√Hz against 150 to 220 before,
       and at the review's 1.1 ps per µV/√Hz that is under 0.5 ps, which adds to the
       estimate in power. The noise split and the vco_filter_bypass fault are rerun with the
       loop benches after this change.
     - ``make noise_split`` and the fault at every corner, not run here.
   * - R9
     - The ring checks find the core as the only resistor string from vss to an inner node,
       and the bandgap adds two.
     - minor
     - The checks take the string at the gate of xvgs. A case with the bandgap's strings and
       one without xvgs were added.
     - Ring check tests; the cold start ran on the new bias.
   * - R10
     - Supply pushing, standby and the output copy's drain voltage were left out of the plan.
     - minor
     - The copy's drain sits 0.2 to 0.5 V from the branches', which the corner sweep covers
       (spread 1.0105 to 1.0253 V). The sequencer holds its state through standby and enable
       follows every state but OFF, so an exit does not restart the bandgap. Supply pushing and
       standby are rerun with the loop benches.
     - ``make ring_checks`` (supply_pushing) and the standby bench, not run here.

The cold start found vmid 80 mV above its final value 0.11 µs after enable at ff on 7ceda88, a
kick of the start-up. The kick device went from 0.42/4 to 0.42/8 (ac727b2), after which vmid
no longer passes its final value before run rises at ss or ff. The change leaves every
operating point as it was (the vco bench at tt reads the same to the last digit), so the
cal_fail window and drift runs on 7ceda88 stand for ac727b2.

The cal_fail window stays 58 to 71. At every one of the 21 points vmid lies at 1.0105 to
1.0253 V, bands 1 to 14 lock for every kept count of 59 to 69 and for no other, and the window
therefore flags no search that locks and passes none that cannot lock for any target of 600 to
1200 MHz or any of the specification's N. The only wrong verdicts lie outside that range: band 0
reads 55 to 57 and band 15 reads 72 to 76 for targets they can reach, and band 0 reads 58
(59 at ss with low RC and 125 °C) for targets 8.8 % and more above 1200 MHz that it cannot
reach. 59 to 70 and 59 to 71 hold as well
in range. 60 to 70 flags locking searches in range at ss and 61 to 70 at tt, ss and
ff_n40C_1v89_rchigh. The logic keeps its window and its four edge cases.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Corner
     - −40 °C, 1.71 V
     - −40 °C, 1.89 V
     - 125 °C, 1.71 V
     - 125 °C, 1.89 V
     - Bands 1 to 14 lock for counts
   * - tt_025C_1v80 (1.0210 V at 25 °C, 1.80 V)
     - 1.0163 V
     - 1.0171 V
     - 1.0168 V
     - 1.0185 V
     - 60 to 68
   * - ss_125C_1v71
     - 1.0168 V
     - 1.0175 V
     - 1.0161 V
     - 1.0176 V
     - 59 to 69
   * - ff_n40C_1v89
     - 1.0161 V
     - 1.0170 V
     - 1.0173 V
     - 1.0195 V
     - 60 to 68
   * - ss_125C_1v71_rclow
     - 1.0182 V
     - 1.0191 V
     - 1.0232 V
     - 1.0253 V
     - 60 to 68
   * - ff_n40C_1v89_rchigh
     - 1.0149 V
     - 1.0157 V
     - 1.0105 V
     - 1.0121 V
     - 59 to 69

Review of the standby bench at N = 12
-------------------------------------

To bring sign-off under 30 minutes, the standby bench moved from N = 24 to N = 12 with 50
points a ring cycle, the fit's and model's extra runs start on idle cores, and the drawn
blocks' configuration runs niced beside the loop's. A fresh reviewer read the change before it
was committed, ran the standby bench at N = 12 with the 16.7 ps ceiling and at N = 24 on two
cores, a testbench of the wrapper and the RTL, the gate on the real load line, and the drawn
blocks' configuration against two busy processes. Its findings keep their own numbers (R1 to
R9).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bench's comment said N = 12 halves the run. The transistor run took 865 s of CPU
       against 1231 s at N = 24, and N = 12 with the 16.7 ps ceiling took 1142 s, so the
       saving comes from the coarser step.
     - minor
     - The comment gives about 30 %. The pending row ci-wall was removed only once a
       clean-clone run showed the wall time.
     - Design note "Standby bench at N = 24"; the clean-clone run in the V11 row.
   * - R2
     - At tt the band of N = 24 lies 97 mV below vmid and that of N = 12 47 mV, so the first
       lock at N = 24 disturbs the filtered lines about twice as much before standby (vmid
       −1.21 against −0.58 mV at entry). Band bit 3 is set at N = 12. Both pass, and
       standby_exit can't tell them apart, because 1.61 µs is the restart and one count window.
     - minor
     - ``--n 24`` runs the bench as before, and ``standby_n24`` in ``dev/standby_steps.toml``
       runs it outside CI. Run it before a release. The own rows' descriptions name N = 12.
     - The reviewer's run at N = 24 on 19d47ee: relock 1.610 µs, droop 0.008 mV,
       band 1 kept.
   * - R3
     - At N = 12 the 33.3 ps ceiling gave relock 1.611 against 1.610 µs and droop 0.009 mV at
       both ceilings, but vctrl at standby entry 0.97180 against 0.97084 V, ten times the
       0.1 mV that the bench's comment gave for the acquisition ceiling at N = 24.
     - minor
     - The comment names N = 24 as the run behind the 0.1 mV.
     - The reviewer's run at N = 12 and 16.7 ps.
   * - R4
     - The README still gave the 16.7 ps ceiling and the old standby CPU.
     - minor
     - The README gives the N = 12 bench and the clean-clone run's times.
     - README, Sign-off time.
   * - R5
     - Nothing checked that the divider got N. A write of 13 is ignored, and a write at the
       first cycle after reset is lost, so a wrong N would show only as no lock after 8 µs.
     - minor
     - The bench saves m0 to m3, fails unless M = N/2 at the first loop close, and refuses an
       N outside the even values 12 to 24.
     - ``test_figures_of_a_known_standby_cycle`` and
       ``test_logic_closes_the_loop_after_the_shortened_preset`` (M = 6 at the pins).
   * - R6
     - The N write lands as the sequencer leaves OFF, before PRESET, so it starts no search,
       search_pending stays set until the override finishes, and lol stays low.
     - note
     - None.
     - The reviewer's wrapper testbench at three phases of reset release.
   * - R7
     - With a load line that lags the starts, every waiting run could start at once on one
       idle core.
     - note
     - The gate starts at most one extra run a poll.
     - ``test_one_start_a_poll``.
   * - R8
     - At ``-j 2`` the drawn blocks' configuration took 11 min 18 s on two idle cores, and
       niced it gets little CPU until the loop's configuration frees cores.
     - minor
     - It runs at ``-j 3``.
     - The clean-clone run in the V11 row.
   * - R9
     - A niced PFD and pump run on a 2-core machine with two busy processes took 3 min 46 s for
       22 s of CPU, inside the 30-minute limit of a run.
     - note
     - None.
     - The reviewer's run.
