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
     - Not built yet: the band search logic, its bench and the model's cold_lock row are pending
       (``numira_band_search``, ``numira:spec:cold_lock``).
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
     - vco bench at every corner (both ends of the range on every band). The pump's range at
       both ends belongs to the pfdcp bench, which is pending (``numira:spec:static_phase``).
   * - 4
     - At lock the feedback edge coincides with the reference edge, so a Gray count sampled on
       that edge reads 63, 64 or 65, withholding lock or flagging loss of lock while locked.
     - serious
     - Sample the count on the falling reference edge, lock on 64 ± 1, and flag loss of lock
       at an error of 2 or more.
     - Not built yet: lock detector cases in the logic bench (``numira_lock_detect``,
       ``numira:spec:logic_bench``).
   * - 5
     - A TSPC toggle's output falls one stage after the clock and rises two stages after, so
       its duty cycle is 50 % − d/T, about 46 to 47 % at the slow corner before any mismatch.
     - serious
     - The divide-by-2 merges its true and complementary outputs with a cross-coupled inverter
       pair, so both output edges pass the same stages.
     - Not built yet: the duty bench with 30 mismatch samples (``numira:spec:duty``). The
       block's own duty at each corner was simulated during design (see the design notes).
   * - 6
     - The asymptotic unity-gain formula ignores C2 and the zero and overstates the crossover
       by about 7 %. With R1 C1 35 % higher at the slow corner, a gain window of ×0.55 gave
       1.17 MHz, below loop_bw_low.
     - minor
     - The budget computes the crossover and phase margin from the exact filter, the sampled
       loop and each corner's R1 and C1, with a gain window of ×0.7 to ×1.5.
     - Not built yet: model rows loop_bw_low, loop_bw_high and loop_pm (pending).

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
     - Still open (``review-band-drift``). Ring runs at a fixed band confirm the case: a fast
       part searched at 125 °C and 1.71 V needs about 1.265 V at −40 °C (design notes). The
       model cases wait for the model.
   * - 8
     - A write of a new N after the first lock leaves the old band in place. Nothing starts a
       search, so the ring cannot reach the new frequency, vctrl rails and the loop never
       locks, while cal_fail stays low.
     - serious
     - A changed N clears lock and starts a band search, at once when running, or on standby
       exit.
     - Not built yet (``review-n-change``): two cases in the logic bench.
   * - 9
     - The lock detector tells pulses shorter than about 1 ns from longer ones, which needs a
       physical delay. Synthesis drops an RTL delay and can remove a buffer chain, so a routed
       window below the 200 ps reset pulse never flags lock, and one above 2 ns flags it early.
       Every RTL-level run passes.
     - serious
     - Build the window from instantiated library cells that the flow preserves, measure the
       routed window at slow and fast corners, require it between the longest reset pulse and
       2 ns, and use the measured values in the model.
     - Not built yet (``review-lock-window``).
