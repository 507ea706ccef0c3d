Static phase of the drawn PFD and pump
======================================

The locked row static_phase asks for \|mean\| + 3σ within 60 ps over 30 fixed-seed mismatch
samples at the three corners, on the extracted PFD and pump (pfdcp bench, worse end of out =
0.80 to 1.25 V). The release candidate read 62.6 ps at ss on a new draw, and the own crossing
row static_phase_cold read −66.2 ps at ss, −40 °C, 1.71 V (review finding V5). The aim was
40 ps or less at the corners and the four crossings with dead_zone still met. Every figure
below is from ``signoff sim`` on the extracted blocks unless it says otherwise, and side 0 and
side 1 are out = 0.80 V and 1.25 V.

Where the spread comes from
---------------------------

The kit's mismatch model is a threshold shift, σ = A/√(WL). A scratch copy of the bench's
deck put a source in series with every gate of the extracted blocks, shifted each by 5 mV in
turn, and read the offset per millivolt. Times each device's σ and summed in power, this gives
the budget at ss (σ of offset in ps, side 0 / side 1):

.. csv-table::
   :header: "Devices", "Size before", "Before", "After"
   :widths: 46, 18, 18, 18

   "down switches to out and dump (nfet lvt)", "2/0.15", "3.9 / 7.4", "4.6 / 9.0"
   "up sources, main and replica", "8/1", "7.5 / 6.5", "4.2 / 3.8"
   "down sinks, main and replica", "5.5/2", "5.7 / 5.1", "3.2 / 2.9"
   "dump follower input pair (nfet lvt)", "4/1", "4.4 / 3.8", "5.3 / 4.8"
   "dump follower loads (pfet lvt)", "8/1", "4.3 / 3.7", "2.6 / 2.2"
   "up switches (pfet lvt)", "4/0.35", "3.8 / 1.3", "4.3 / 1.4"
   "the whole PFD", "", "3.7 / 3.5", "2.9 / 3.3"
   "total, one side", "", "13.1 / 12.9", "10.6 / 12.2"

The budget accounts for most of the measured spread. Only about half of it is current
mismatch of the sources and sinks. The rest is charge sharing: the switches' common nodes sit
at one voltage while their current goes to dump and at another while it goes to out whenever
the two switches' thresholds differ or the dump follower's offset moves dump off out. The
replica amplifier's own offset hardly matters.

Attempts
--------

Figures are \|mean\| + 3σ of the worse end over 30 samples, with mean and σ in brackets.

.. csv-table::
   :header: "#", "Change", "Outcome"
   :widths: 5, 45, 50

   "0", "Release candidate as drawn", "ss 62.6 (+7.3, 18.5), dead zone 8.7 %"
   "1", "Sources 16/2, sinks 9.25/4, follower loads 16/2, down switches 4/0.3, follower pair 8/2
   (schematic pump, nominal only)", "Nominal dead zone at ff 8.6 % against 4.3 %. Each change
   adds dead zone. Not kept."
   "2", "As 1 without the larger down switches and follower pair", "Nominal dead zone at ff 5.4
   %, about 8.7 % once drawn."
   "3", "As 2, with trigger pull-down stacks of 8 µm and trigger pfets of 5 µm, both blocks
   redrawn", "ss 126 ps. One sample's replica node was still 0.18 V off 500 ns after enable,
   slew-limited at the amplifier's 5 µA over 2 pF."
   "4", "As 3 with the amplifier's capacitor at 1 pF", "Settles in 0.19 µs, but the pulses move
   pgate: ss 74.3 ps. Not kept."
   "5", "As 3 with a tail of two bias units and a 4/1 fold mirror", "Kept. ss 58.3 (+17.2,
   13.7), one dead-zone sample 11.2 %."
   "6", "As 5 with the dn true inverter's nfet 0.6 µm", "Offsets down 4 to 10 ps but both signs
   at ss (57.1), dead zone 10.1 %. Not kept."
   "7", "As 5 with the main sources and sinks grouped between the replicas and down_drain moved
   off the vss track", "Less wiring, but the new device order redrew every sample: ss 62.7. Kept
   as the layout for 8."
   "8", "As 7 with the PFD's up pfet 1.5 µm and upb pfet 2.1 µm", "ss 56.4, tt 45.9, ff 38.2, ss
   −40 °C 53.4. Dead zone at most 8.5 %."
   "9", "As 8 with the down switches 3/0.15", "Kept. tt 44.4 (+10.2, 11.4), ss 51.6 (+8.7,
   14.3), ff 36.0 (+10.5, 8.5), worst dead-zone sample 8.7 % at ff (9c2ffd9)."

Attempt 8 came from the failing sample of attempt 5. Its sources, sinks and replica agreed
within 0.5 % at DC, but the bench read the up current 0.4 to 0.9 ns into a long pulse, where
the switch to out still carried 48.5 µA against the sources' 45.9 µA. At out = 0.80 V the up
switches' sources sit near 1.0 V while up and upb crossed near mid-supply, so both switches
were off for a moment and up_common rose by about 40 mV. That charge drained into out over
several hundred picoseconds and inflated the up current that the dead zone is referred to.
Slower rising edges put the crossing low enough that one switch is on before the other turns
off. The split of 1.5 and 2.1 µm sets the nominal offset about halfway between ss at 125 °C and
at −40 °C, which stay about 25 ps apart.

Other knobs were tried on the nominal deck only: wider down switches (more dead zone at ff), a
dump follower trimmed low (more dead zone at ff), each group of the pump's wiring removed in
turn, and the dn and dnb nfets at 0.5 or 1.0 µm (61.0 and 55.2 ps at ss on scratch copies).

Result
------

Attempt 9 met the row at every corner and static_phase_cold at every crossing with 8.4 ps of
margin or more (``signoff sim signoff/numira.toml pfdcp`` and the same on
``dev/crossings.toml``, 9c2ffd9). Its reset plus offset at the slow, cold crossing is the
longest PFD pulse in lock that lock_window_fast must clear. The final sizes are:

.. csv-table::
   :header: "Device", "Before", "After"
   :widths: 50, 25, 25

   "up sources and replicas, 6 each (pfet_01v8)", "8/1", "16/2, two 8/2 fingers"
   "down sinks and replicas, 6 each (nfet_01v8)", "5.5/2", "9.25/4"
   "dump follower loads (pfet_01v8_lvt)", "8/1", "16/2, two 8/2 fingers"
   "replica amplifier tail and fold mirror (nfet_01v8)", "4/1 and 2/1", "2 × 4/1 and 4/1"
   "PFD trigger pull-down stacks and trigger pfets", "4/0.15 and 3.5/0.15", "8/0.15 and 5/0.15"
   "PFD up true and upb pfets", "3/0.15 each", "1.5/0.15 and 2.1/0.15"
   "down switches and replica down switch (nfet_01v8_lvt)", "2/0.15", "3/0.15"

The 40 ps aim was not reached. The nominal offset at ss stands about 22 ps above the cold
crossing's for every edge split tried, and what is left of the spread is charge sharing in the
down switches, the dump follower's input pair and the up switches. The stretch row
static_phase_stretch is not met. The present figures are in the rows static_phase,
static_phase_nominal and dead_zone of the characteristics table.
