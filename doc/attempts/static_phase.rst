Static phase of the drawn PFD and pump
======================================

The locked row static_phase asks for |mean| + 3 sigma within 60 ps over 30 fixed-seed mismatch
samples at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, on the extracted PFD and pump (pfdcp
bench, worse end of out = 0.80 to 1.25 V). The last clean-clone CI read 48.8, 62.6 and 43.2 ps,
and the own crossing row static_phase_cold read -66.2 ps at ss, -40 C, 1.71 V. The review's
finding V5 puts the spread on main-to-replica current mismatch. The aim of this work was 40 ps
or less at the three corners and the four crossings of ``dev/crossings.toml``, with the own
row dead_zone still met.

Every figure below is from ``signoff sim`` on the extracted blocks unless it says otherwise.
A "side" is one end of the control range: side 0 is out = 0.80 V, side 1 is out = 1.25 V.

Where the spread comes from
---------------------------

The kit's mismatch model is a threshold shift alone, sigma = A / sqrt(W L), with A = 3.356,
5.856, 5.456 and 10.89 mV um for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. A
scratch copy of the bench's deck (not committed) put a source in series with every gate of the
extracted PFD and pump, shifted each by 5 mV in turn, and read the change of the net charge at
zero delay, divided by the pump current, as offset per millivolt. Times each device's sigma,
and summed in power, this gives the budget. At ss_125C_1v71, for the blocks as they stood
(sigma of offset in ps, side 0 / side 1; groups summed in power):

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Devices
     - Size
     - ps/mV a device
     - before
     - after
   * - down switches to out and dump (nfet lvt)
     - 2/0.15
     - 0.30 to 0.69
     - 3.9 / 7.4
     - 4.6 / 9.0
   * - up sources, main and replica
     - 8/1, now 16/2
     - 1.0, now 0.6 a finger
     - 7.5 / 6.5
     - 4.2 / 3.8
   * - down sinks, main and replica
     - 5.5/2, now 9.25/4
     - 1.6
     - 5.7 / 5.1
     - 3.2 / 2.9
   * - dump follower input pair (nfet lvt)
     - 4/1
     - 1.1 to 1.4
     - 4.4 / 3.8
     - 5.3 / 4.8
   * - dump follower loads (pfet lvt)
     - 8/1, now 16/2
     - 0.8, now 0.5
     - 4.3 / 3.7
     - 2.6 / 2.2
   * - up switches to out and dump (pfet lvt)
     - 4/0.35
     - 0.1 to 0.34
     - 3.8 / 1.3
     - 4.3 / 1.4
   * - replica amplifier (input pair and mirrors)
     - 4/1 and 8/1
     - 0.1 to 0.3
     - under 0.5
     - 0.6 to 1.4
   * - the whole PFD
     -
     -
     - 3.7 / 3.5
     - 2.9 / 3.3
   * - total, one side
     -
     -
     - 13.1 / 12.9
     - 10.6 / 12.2

The before column is the release candidate; its 30 samples at ss read 14.2 and 16.7 ps sigma
at the two sides and 18.5 ps for the worse end, so the budget accounts for most of the spread.
Only about half of it is the current mismatch of the up sources and sinks. The rest is charge
sharing: the switches' common nodes (up_common, down_common and the sink drains behind the
enable switch) sit at one voltage while their current goes to the dump node and at another
while it goes to out whenever the two switches' thresholds differ or the dump follower's offset
moves dump off out, and each change moves that charge between out and dump. The replica
amplifier's own offset hardly matters, because it moves only the voltage at which the currents
are compared.

Attempts
--------

Figures are |mean| + 3 sigma of the worse end over 30 samples (mean and sigma in brackets),
the worst dead-zone sample, and the reset pulse (mean) where the PFD changed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Change
     - Outcome
   * - 0
     - Release candidate as drawn (rerun here at ss)
     - ss 62.6 ps (+7.3, 18.5); dead zone 8.7 %; reset 336 ps
   * - 1
     - Up sources and replicas 6 x 16/2 (two 8/2 fingers on a shared drain), sinks and
       replicas 6 x 9.25/4, dump follower loads 16/2, down switches 4/0.3, follower input
       pair 8/2 (schematic pump, drawn PFD, nominal only)
     - nominal dead zone at ff 8.6 % against 4.3 % before on the same deck: each change adds
       dead zone (down switches 2.3 %, follower pair 1.0 %, up sources 0.9 %, sinks 0.6 %).
       Not kept.
   * - 2
     - As 1 without the larger down switches and follower pair (schematic pump)
     - nominal dead zone at ff 5.4 %, which drawn would come to about 8.7 % with the worst
       sample over 10 %. Down switches of 3/0.2 or 4/0.15 added 1.2 and 0.9 % more.
   * - 3
     - As 2, and in the PFD trigger pull-down stacks 4 to 8 um (settle the trigger node before
       reset) and trigger pfets 3.5 to 5 um (keep the pulse short); PFD floorplan 4 um taller
       on each half. Both blocks redrawn.
     - tt 53.0 (+20.8, 10.7), ss 126 (+14.8, 37.2), ff 45.1 (+20.9, 8.1), ss -40 C 38.3
       (-1.1, 12.4). Dead zone at most 9.0 %. One ss sample read -170 ps: its replica node
       was still 0.18 V above out 500 ns after enable, so the bench's start-up check took an
       unsettled charge. The larger pgate slows the replica loop from enable (0.33 us
       nominal at ss, slew-limited at the amplifier's 5 uA over 2 pF).
   * - 4
     - As 3 with the replica amplifier's capacitor 2 to 1 pF
     - settles in 0.19 us at ss, but ss read 74.3 ps (+20.8, 17.8) and a dead-zone sample
       14.4 %: with less capacitance from pgate to the replica node the pulses move pgate.
       Not kept.
   * - 5
     - As 3 with the amplifier's tail at two bias units (20 uA) and its fold mirror 4/1,
       capacitor back at 2 pF
     - kept; figures below. Settles within 2 mV in 0.19 us at ss; every sample's start-up
       check agrees with its operating point.
   * - 6
     - As 5 with the dn true inverter's nfet 0.75 to 0.6 um (dn falls later, more down charge)
     - moves every offset down by 4 to 10 ps (nominal), but the worse-end statistic then
       takes both signs: ss 57.1 (+3.5, 17.8), dead-zone sample 10.1 %. The nominal dead zone
       at ff rose from 7.3 to 8.1 % and the cold crossing would move to about -12 ps mean.
       Not kept.

Other knobs tried on the nominal deck only: down switches of 3/0.2 or 4/0.15 (1.2 and 1.4 %
more dead zone at ff, offsets 4 to 5 ps lower), a dump follower trimmed 5 to 9 mV low (offsets
6 to 12 ps lower, dead zone at ff 1.1 to 1.7 % higher), and each group of the pump's wiring
removed in turn from the extracted netlist. The last showed where the means come from: the
wiring on up_common holds side 0 down by 7 ps and costs 2 % of dead zone at tt, and the wiring
on down_common and the sink drains lifts side 1 by 7 ps. The larger devices added 5 fF and
9 fF there, partly the longer rows and partly the drain strips beside the larger gates
(up_common to pgate 3.2 to 8.1 fF).

Results
-------

The kept design (attempt 5) against the release candidate, both drawn and extracted, same
seeds (the new devices change every sample's draw). |mean| + 3 sigma of the worse end, in ps,
with mean and sigma, the worst dead-zone sample of 30, and the offset without mismatch
(static_phase_nominal, worse end):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 13 13

   * - Corner
     - Before
     - After
     - Dead zone after
     - Nominal after
   * - tt_025C_1v80
     - 56.4 (+11.3, 15.0)
     - 50.0 (+17.9, 10.7)
     - 6.2 %
     - +17.6
   * - ss_125C_1v71
     - 62.6 (+7.3, 18.5)
     - 58.3 (+17.2, 13.7)
     - 11.2 %
     - +17.7
   * - ff_n40C_1v89
     - 50.4 (+15.6, 11.6)
     - 40.0 (+19.4, 6.9)
     - 8.8 %
     - +18.9
   * - ss_n40C_1v71
     - 69.9 (-14.7, 18.4)
     - 48.5 (-5.2, 14.4)
     - 9.2 %
     - -6.6
   * - ff_125C_1v71
     - 50.1 (+18.4, 10.6)
     - 46.6 (+22.6, 8.0)
     - 5.9 %
     - +22.7
   * - ss_125C_1v71_rclow
     - 44.6 (+0.6, 14.7)
     - 48.4 (+8.7, 13.2)
     - 8.7 %
     - +9.5
   * - ff_n40C_1v89_rchigh
     - 60.6 (+18.7, 14.0)
     - 44.5 (+21.8, 7.6)
     - 9.0 %
     - +21.7

The spread fell by a quarter to two fifths at every point, and static_phase now holds at the
three corners. The aim of 40 ps is met at ff only: the means rose by 4 to 10 ps at the warm
points, and at ss one sample's dead zone reads 11.2 % (sample 29, side 0: its up and down
currents differ by 9 %, and the bench takes the up current as the reference on the late
side), so the own row dead_zone no longer holds at ss.

The reset pulse (reset_ps, nominal) is 372 ps at ss, -40 C, 1.71 V (367 ps before) and 210 ps
at ff (208 ps); the dn pulse, which starts 25 ps before up, is 416 and 241 ps (411 and 240 ps
before). With the cold crossing at 48.5 ps, reset plus offset is 421 ps, within the 433 ps
that lock_window_fast assumes.

Sizes, area and wiring
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Device
     - Before
     - After
   * - up sources and replicas, 6 each (pfet_01v8)
     - 8/1
     - 16/2, two 8/2 fingers
   * - down sinks and replicas, 6 each (nfet_01v8)
     - 5.5/2
     - 9.25/4
   * - dump follower loads (pfet_01v8_lvt)
     - 8/1
     - 16/2, two 8/2 fingers
   * - replica amplifier tail (nfet_01v8)
     - 1 x 4/1
     - 2 x 4/1 (one 2-finger device)
   * - replica amplifier fold mirror (nfet_01v8)
     - 2/1
     - 4/1
   * - PFD trigger pull-down stacks (nfet_01v8)
     - 4/0.15
     - 8/0.15
   * - PFD trigger pfets
     - 3.5/0.15
     - 5/0.15

The pump's current (DC, out = 0.80 V) moves by +0.1 % at tt (57.4 uA), -4.1 % at ss, +3.3 % at
ff and -7.1 to +8.1 % at the crossings, because the 9.25/4 sinks follow the 4/1 bias units less
closely than 5.5/2 did. The up current stays flat within 0.6 % from out = 0.70 to 1.35 V at ss
and at ss, -40 C, 1.71 V. A 20 mV step on out overshoots the replica node by at most 17 % (ff,
1.25 V), 10 % at tt and 6 % at ss, -40 C: about 50 degrees of margin at the worst point.

Area: numira_cp 9990.7 to 10336 um2, numira_pfd 1081.3 to 1255.7 um2. Extracted wiring on
out 32.8 to 35.3 fF, pgate 122.5 to 160.0 fF, replica 125.4 to 126.2 fF (most of it the
capacitor's bottom plate), up_common 24.2 to 29.5 fF, sink drains 21.4 to 30.0 fF.

The whole loop
--------------

The loop bench at tt (``signoff sim signoff/numira.toml loop --corner tt_025C_1v80 --samples 0``,
965 s of CPU) with both blocks drawn and extracted: lock error over the last 16 cycles 31.5 ps
(20.5 ps in the README's table), reference spur -71.8 dBc (-76.4), power 6.33 mW (6.28),
model agreement 6.0 % (8.0). The replica node stood 2.6 mV from vctrl before the loop closed.

What stays open
---------------

- dead_zone at ss: one of 30 samples at 11.2 %.
- The 40 ps aim at tt, ss and all crossings but ff. What is left is charge sharing: the
  down switches (2/0.15 lvt, 9 ps of the 12 ps sigma at side 1), the dump follower's input
  pair (4/1 lvt, 5 ps) and the up switches (4/0.35 lvt, 4 ps at side 0). Larger switches and
  a larger follower pair each cost dead zone at ff, which has about 1 % left, so the next step
  needs common nodes with less capacitance or a dead-zone margin from elsewhere first.
- The means of +18 to +23 ps at the warm points come from the wiring on the switches' common
  nodes (above). Centring them alone does not help the worse-end statistic (attempt 6).
