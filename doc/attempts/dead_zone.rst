Dead zone at the slow corner
============================

The dead_zone row asks that, at 10 ps either side of each sample's own zero-charge delay, the
net charge a cycle lies within 10 % of that sample's own pump current times 10 ps. On the
schematic as first built it held at tt (worst sample 8.1 %) and ff (7.1 %) but missed at
ss_125C_1v71, where 3 of 30 samples exceeded 10 % (worst 10.89 %, 9.40 % without
mismatch). Every figure below comes from the pfdcp bench's deck (``signoff sim
signoff/numira.toml pfdcp``) on the schematic, at ss_125C_1v71 unless it names another corner.

Cause
-----

The first reading (attempts 1 and 2) took the cause to be the reset, which follows the later
input by 105 ps at zero separation and by 97 ps at 30 ps. That is not enough by itself: with
equal currents the charge moves by the pump current times the delay however the reset moves.
Edge times and node voltages from the bench's deck at ss, side 1.25 V, without mismatch, with
the feedback at 0 and ±10 ps, showed three causes instead:

- **Both down switches off at each change.** The down switches are nfets whose sources sit
  near 0.88 V, so each needs its gate above about 1.3 V to conduct. dn and dnb crossed at
  mid-supply, and dnb fell 12 ps before dn rose, so down_common fell from 0.88 to 0.73 V at
  the start of every pulse. The out switch then drew that charge back from out for the rest of
  the pulse: the net current during the overlap of both pulses was -15 uA where the currents
  give -2 uA, and the down current at the end of the pulse was still 13 uA above its DC value.
- **Reset-to-output delay that depends on the flop's age.** Just before reset, the down
  flop's trigger node stood at 22 mV with the feedback on time and at 30 mV with it 10 ps
  late: a flop that fired later has not yet settled as far, reaches its threshold sooner once
  reset lets it rise, and ends its pulse sooner. 10 ps of input delay therefore moved the two
  pulse widths by 10.5 to 10.6 ps in all.
- **Pump current mismatch.** Separately from the dead zone, the static phase spread (15.2 ps
  sigma at ss) followed the main-to-replica current ratio with a correlation of 0.95 over 30
  samples; the ratio's sigma was 2.3 %. Any change that widens the reset or slows a pulse edge
  therefore needs this spread cut first.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 8 40 16 16 20

   * - #
     - Change
     - Dead zone, no mismatch
     - Reset width
     - Outcome
   * - 0
     - The PFD as built
     - 9.40 %
     - 254 ps
     - 3 of 30 samples over 10 %
   * - 1
     - Reset pull-ups shortened in width to 1 um
     - 4.9 %
     - 305 ps
     - not kept: the offset spread grows with the reset width, and static_phase is already
       at 57.9 of 60 ps at ss
   * - 2
     - Every reset driver device at 1 um
     - 6.3 %
     - 288 ps
     - not kept, for the same reason
   * - 3
     - Slow falling edges on dn and dnb (their driver nfets 1.5 to 0.75 um), trigger
       pull-down stacks 2.5 to 4 um, and the down sinks and their replicas 6 x 4/1 to
       6 x 5.5/2
     - 6.30 %
     - 277 ps
     - kept: worst sample 7.19 % at ss, 6.53 % at tt, 5.32 % at ff; static_phase 50.0,
       37.9 and 27.1 ps (6.72, 6.14 and 7.01 %, 43.4, 34.1 and 26.1 ps as committed, see
       below)

Attempts 1 and 2 were run without mismatch only. Scaling the measured spread at ss (15.2 ps
sigma at a 254 ps reset) by the longer reset gives about 65 to 70 ps for static_phase, so
neither was run with 30 samples.

Attempt 3 was built in three steps, each run on a copy of the bench's deck with the circuit
edited, without mismatch at the three corners and with the bench's 30 samples at ss:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step
     - Dead zone at ss, no mismatch
     - Worst of 30 at ss
     - static_phase at ss
     - Pump current at tt
   * - Before (as built)
     - 9.40 %
     - 10.89 %
     - 57.8 ps
     - 57.1 uA
   * - dn and dnb fall slowly
     - 6.87 %
     - 9.15 %
     - 61.9 ps
     - 57.1 uA
   * - and sinks of 5.5/2
     - 7.98 %
     - 9.10 %
     - 49.9 ps
     - 55.5 uA
   * - and trigger stacks of 4 um
     - 6.30 %
     - 7.08 %
     - 50.0 ps
     - 55.5 uA

Sinks of 8/2 (the bias unit's W/L at twice its length) gave a spread of 10.5 ps sigma but
45 % more pump current, because a 2 um device carries more than a 1 um one at the same W/L and
gate voltage; 5.5/2 keeps the current within 3 % of the 4/1 units at tt (+0.7 % at ss, -4.7 %
at ff). Larger up sources (16/2) made the spread worse, 29.4 ps sigma, and were not kept. Weak
pull-ups on up and upb as well as slow falls on dn and dnb gave 6.39 % but moved the offsets of
the two ends of the control range 7 ps apart, and were not kept.

The figures of the kept design (last row of the first table) are from
``signoff sim signoff/numira.toml pfdcp`` at the three corners with 30 samples, on the
schematic. Two later changes moved them. The bench now gives the PFD an enable net of its
own, as the loop does, which removed a coupling of the PFD's reset into the pump's enable
devices, and the PFD's armed-node keepers are twice as long (doc/crossings.rst). With both,
the same command gives a worst sample of 6.72 % at ss, 6.14 % at tt and 7.01 % at ff, and
static_phase 43.4, 34.1 and 26.1 ps. The row is met and has left the pending list.
