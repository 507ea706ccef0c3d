Dead zone at the slow corner
============================

The own row dead_zone asks that, at 10 ps either side of each sample's own zero-charge delay,
the net charge a cycle lies within 10 % of that sample's own pump current times 10 ps. On the
schematic as first built it missed at ss_125C_1v71, where 3 of 30 samples passed 10 % (worst
10.89 %, 9.40 % without mismatch). Every figure below is from the pfdcp bench's deck
(``signoff sim signoff/numira.toml pfdcp``) on the schematic at ss_125C_1v71 unless another
corner is named.

Cause
-----

A longer reset does not cure the dead zone by itself, because with equal currents the charge
moves by the pump current times the delay however the reset moves. Edge times and node
voltages at ss, 1.25 V, with the feedback at 0 and ±10 ps showed three causes:

- Both down switches were off at each change. Their sources sit near 0.88 V, and dn and dnb
  crossed at mid-supply, so down_common fell by 0.15 V at every pulse and the out switch drew
  that charge back from out for the rest of the pulse.
- The reset-to-output delay depended on the flop's age. A flop that fired later had its
  trigger node less settled at reset and ended its pulse sooner, so 10 ps of input delay moved
  the two widths by 10.5 ps in all.
- The static phase spread followed the main-to-replica current ratio (correlation 0.95 over 30
  samples), so any change that widens the reset first needs that spread cut.

Attempts
--------

.. csv-table::
   :header: "#", "Change", "Dead zone, no mismatch", "Reset", "Outcome"
   :widths: 6, 44, 14, 12, 24

   "0", "The PFD as built", "9.40 %", "254 ps", "3 of 30 samples over 10 %"
   "1", "Reset pull-ups narrowed to 1 µm", "4.9 %", "305 ps", "not kept, because the offset
   spread grows with the reset and static_phase was at 57.9 of 60 ps"
   "2", "Every reset driver device at 1 µm", "6.3 %", "288 ps", "not kept, for the same reason"
   "3", "Slow falls on dn and dnb (driver nfets 1.5 to 0.75 µm), trigger pull-down stacks 2.5 to
   4 µm, down sinks and replicas 6 × 4/1 to 6 × 5.5/2", "6.30 %", "277 ps", "kept, worst of 30
   samples 7.08 % and static_phase 50.0 ps"

Attempts 1 and 2 ran without mismatch only, because scaling the measured spread by the longer
reset put static_phase near 65 to 70 ps. Attempt 3 was built in steps: the slow falls alone
gave 9.15 % worst and 61.9 ps, adding the 5.5/2 sinks 9.10 % and 49.9 ps, and adding the 4 µm
stacks 7.08 % and 50.0 ps. Sinks of 8/2 cut the spread further but drew 45 % more current, and
16/2 up sources made it worse. Weak pull-ups on up and upb as well moved the offsets at the
two ends of the control range 7 ps apart.

With attempt 3, a separate PFD enable in the bench and longer armed-node keepers, the row was
met at every corner and left the pending list. The drawn PFD and pump changed the figures
again (Attempts, Static phase of the drawn PFD and pump), and the present figure is in the
row dead_zone of the characteristics table.
