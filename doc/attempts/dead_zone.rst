Dead zone at the slow corner
============================

The dead_zone row asks that, at 10 ps either side of each sample's own zero-charge delay, the
net charge a cycle lies within 10 % of that sample's own pump current times 10 ps. On the
schematic it holds at tt (worst sample 8.1 %) and ff (7.1 %) but misses at ss_125C_1v71,
where 3 of 30 samples exceed 10 % (worst 10.89 %, 9.40 % without mismatch). Every figure
below comes from the pfdcp bench (``signoff sim signoff/numira.toml pfdcp``) at
ss_125C_1v71 on the schematic.

Cause
-----

When the feedback edge moves 10 ps later, the up pulse grows by 7.4 ps and the down pulse
shrinks by only 3.1 ps, because the reset follows the later input by 105 ps at zero separation
and by 97 ps at 30 ps. The charge therefore grows faster than the pump current times the
delay, by 5 to 10 %, worst on the up side at 1.25 V.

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

Attempts 1 and 2 were run without mismatch only. Scaling the measured spread at ss (15.2 ps
sigma at a 254 ps reset) by the longer reset gives about 65 to 70 ps for static_phase, so
neither was run with 30 samples. A third attempt, a reset whose delay tracks the input
separation, has not been made, and the row stands in the pending list with its best figure.
