# Numira

Numira is a clock generator IP for the core clusters of a many-core accelerator. It is an
integer-N charge-pump PLL on SKY130 that makes 300 to 600 MHz, in 50 MHz steps, from a 50 MHz
reference, at 1.8 V ±5 % from −40 to 125 °C. A three-stage current-starved ring runs at 600 to
1200 MHz in 16 bands, a TSPC divide-by-2 makes the output clock, and a programmable divide-by-M
(M = 6 to 12) closes the loop, so N = 2M runs from 12 to 24. The phase detector drives a
current-steering charge pump whose up and down currents are matched by a replica branch held at
the output voltage by a small amplifier, which keeps the static phase offset low. Control logic
at the reference rate starts the loop, searches the band, detects lock and parks the loop in
standby with its band and control voltage kept.

Every part of the specification is built. Every analog block is a transistor circuit, and the
PFD and charge pump are laid out by Magic Tcl scripts from the kit's device generators. Their
extracted netlists replace their schematics in every bench. The control logic goes through the
stock OpenROAD flow for sky130hd, its lock window is timed on the routed netlist, and standby
exit is shown on transistors with the logic running in ngspice's d_cosim. The ring's bias is
built for noise: the fixed part of the ring current comes from long, cascoded pfet units on a
filtered pbias line, the control pair sits on filtered nbias and vmid lines, and each filter is
bypassed whenever the loop is not running, so start-up, search and standby exit see settled
lines. Every row of the specification is met at every corner. No release is cut, because the
items in Release below stand open. They stand with their reasons in `signoff/pending`, which CI prints. The user guide is the datasheet (`doc/datasheet.rst`).

```
ref ──►┌─────┐ up,dn ┌──────────┐ vctrl  ┌──────────┐ 0.6-1.2 GHz ┌──────┐ 0.3-0.6 GHz ┌────────┐
       │ PFD ├──────►│ pump and ├───┬───►│ ring VCO ├────────────►│ TSPC ├──────┬─────►│ buffer ├──► spine, 1 pF
  ┌───►│     │       │ replica  │   │    │ 4-bit    │             │  /2  │      │      └────────┘
  │ fb └─────┘       └──────────┘ R1,C1,C2 bank    │             └──────┘      │
  │      │ up_sense, dn_sense            └──────────┘                          │
  └──────┼───────────────────── divide by M = 6 to 12 ◄──────────────────────────┘
         ▼
  logic at 50 MHz: sequencer, band search, lock detect, standby, registers
bias: pump current, ring current, vmid
```

## Results

The figures come from the clean-clone run of `.ci/run` on aad1faa (2026-12-24, `signoff run
signoff/numira.toml` and `signoff/numira_pfdcp.toml`, CI aad1faa), whose spec check passed 39
of 39 rows, with every planted fault caught and SIGNOFF PASS on both configurations. The
standby rows come from the standby bench at N = 12, and every other figure equals that of the
run on b505d3c, which the other documents cite. Corners are tt_025C_1v80 (tt), ss_125C_1v71
(ss) and ff_n40C_1v89 (ff). The Source column says where each
figure comes from. "Layout" means the extracted PFD and pump (capacitance only) with the other
blocks as schematics, "schematic" means transistors with junction areas, and "model" means the
model fitted at the corner to blocks simulated in the same way. `signoff` prints "on the
schematic" beside a row whenever any cell of its bench has no layout, and its closing note
names those cells. Every bench of `signoff/numira.toml` holds schematic blocks beside the
drawn PFD and pump, so every row there carries that label, and the Source column says which
blocks were extracted. "Routed logic" means static timing of the logic after
the OpenROAD flow, with its extracted parasitics, at the library corners ss_100C_1v60 (slow)
and ff_n40C_1v95 (fast). The flow rows have no corner of the PLL, so their figure stands in
the tt column.

<!-- characteristics: begin -->
| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest ring frequency (osc_low) | ≤ 600 MHz | 385.3 | 295.9 | 539.8 | vco | schematic |
| Highest ring frequency (osc_high) | ≥ 1200 MHz | 1639.2 | 1304.8 | 2145.2 | vco | schematic |
| Least band overlap (osc_overlap) | ≥ 10 % | 51.5 | 41.0 | 58.1 | vco | schematic |
| Highest frequency at ss, −40 °C, 1.71 V (osc_high_cold, own) | ≥ 1200 MHz |  | 1318.4 |  | vco | schematic |
| Lowest frequency at ff, 125 °C, 1.71 V (osc_low_hot, own) | ≤ 600 MHz |  |  | 551.3 | vco | schematic |
| Band reach after drift (band_drift, own) | ≥ 0 % | 3.29 | 2.21 | 4.68 | drift | schematic |
| Loop bandwidth, least (loop_bw_low) | ≥ 1.2 MHz | 2.341 | 2.087 | 2.472 | model | model of layout |
| Loop bandwidth, greatest (loop_bw_high) | ≤ 4 MHz | 3.092 | 2.712 | 3.293 | model | model of layout |
| Phase margin, least (loop_pm) | ≥ 50° | 55.7 | 54.4 | 56.5 | model | model of layout |
| Static phase error, \|mean\| + 3σ (static_phase) | ±60 ps | 44.3 | 50.1 | 37.8 | pfdcp, 30 samples | layout |
| Static phase error before mismatch (static_phase_nominal, own) | ±60 ps | +10.4 | +10.3 | +10.3 | pfdcp | layout |
| Dead zone, worst sample (dead_zone, own) | ≤ 10 % | 6.1 | 7.8 | 8.5 | pfdcp, 30 samples | layout |
| Duty cycle, mean ± 3σ (duty) | 47 to 53 % | 48.76 to 51.01 | 48.18 to 51.73 | 49.07 to 50.53 | duty, 30 samples | schematic |
| Duty cycle before mismatch (duty_nominal, own) | 47 to 53 % | 49.90 | 49.98 | 49.80 | duty | schematic |
| Divider periods in error, M = 6 to 12 (divn_errors, own) | 0 | 0 | 0 | 0 | divn | schematic |
| Preset settle from 0 V (preset_settle, own) | ≤ 500 ns | 156 | 200 | 132 | preset | layout |
| Reference spur (ref_spur) | ≤ −32 dBc | −68.1 | −64.3 | −77.6 | loop | layout |
| Power at 1.2 GHz into 1 pF (power) | ≤ 14 mW | 6.41 |  |  | loop | layout |
| Lock error, last 16 cycles (lock_typical, lock_corners) | ≤ 100 ps | 29.3 | 64.0 | 8.8 | loop | layout |
| Model against transistors on the phase step (model_agreement) | ≤ 20 % | 4.8 | 5.7 | 4.4 | loop | model and layout |
| Integrated jitter, 10 kHz to 25 MHz (jitter) | ≤ 12 ps | 4.21 | 5.26 | 3.50 | model | model of layout, estimate |
| Integrated jitter, stretch (jitter_stretch) | ≤ 9 ps | 4.21 | 5.26 | 3.50 | model | model of layout, estimate |
| Relock after 20 µs of standby at 125 °C (relock) | ≤ 4 µs | 1.65 | 1.63 | 1.63 | model | model of layout |
| Cold lock, worst N (cold_lock) | ≤ 25 µs | 11.97 | 11.93 | 11.93 | model | model of layout |
| Standby exit on transistors (standby_exit) | ≤ 4 µs | 1.611 |  |  | standby | layout and RTL |
| Band pins changed across standby (standby_band_kept, own) | 0 | 0 |  |  | standby | layout and RTL |
| vctrl droop over 20 µs of standby (standby_droop, own) | ≤ 5 mV | 0.009 |  |  | standby | layout and RTL |
| Band search cases (search_cases, own) | 0 | 0 | 0 | 0 | model | model of layout |
| Logic bench failures (logic_bench) | 0 | 0 |  |  | logic | model of layout and RTL |
| Logic bench cases (logic_cases) | ≥ 7 | 21 |  |  | logic | model of layout and RTL |
| Unknown output bits after reset (logic_reset) | 0 | 0 |  |  | logic | RTL |
| Setup slack, slow library, 5 % derate (flow_setup_slow) | ≥ 0 ns | 2.156 |  |  | flow | routed logic |
| Hold slack, slow library, 5 % derate (flow_hold_slow) | ≥ 0 ns | 0.309 |  |  | flow | routed logic |
| Setup slack, fast library, 5 % derate (flow_setup_fast) | ≥ 0 ns | 3.642 |  |  | flow | routed logic |
| Hold slack, fast library, 5 % derate (flow_hold_fast) | ≥ 0 ns | 0.122 |  |  | flow | routed logic |
| Derate, early and late (flow_derate) | ≥ 5 % | 5.00 |  |  | flow | routed logic |
| Detailed route violations (flow_route) | 0 | 0 |  |  | flow | routed logic |
| Lock window, fast library, short end (lock_window_fast, own) | ≥ 0.433 ns | 0.4346 |  |  | flow | routed logic |
| Lock window, slow library, long end (lock_window_slow, own) | ≤ 2 ns | 1.6117 |  |  | flow | routed logic |
| Static phase error of the drawn blocks (numira_pfdcp static_phase) | ≤ 60 ps | 44.3 | 50.1 | 37.8 | pfdcp, 30 samples | layout |
<!-- characteristics: end -->

Figures in bold miss their limit and stand in the pending list. The jitter is an estimate from
simulated sensitivities and device noise with the reference taken as noiseless, and it is not
the jitter of a noiseless run. By source at ss it reads 2.7 ps from the ring stages, 4.1 ps
from the ring's source and bias devices, 1.1 ps from the bias filters' resistors, 1.2 ps from
the pump and 1.0 ps from R1 (model bench, CI b505d3c), against 54.0 ps before the ring's bias
was filtered. The relock figures are from the model bench run at 125 °C at each corner's
process and supply. The standby rows run the transistor loop with the control logic in
ngspice's d_cosim (see `doc/logic.rst`). The lock window must lie between the longest PFD
pulse in lock, 367 ps of reset plus 66 ps of offset at the slow, cold crossing, and 2 ns. The
stretch rows hold for the jitter (9 ps) and miss for the static phase (30 ps) at every corner.
Every block's bench also ran at the four crossings of temperature, supply and RC
(`doc/crossings.rst`), where every figure is met.

The PFD and pump were designed down for static phase. Only about half of the spread was
main-to-replica current mismatch, and the rest was charge sharing on the switches' common
nodes. The up sources, sinks and dump follower loads have more area, the down switches are
wider, and the PFD's up and upb rise more slowly so that the up switches make before they
break (`doc/attempts/static_phase.rst`). Both blocks were redrawn.

The drawn block has a configuration of its own, `signoff/numira_pfdcp.toml`, which runs DRC
(Magic's full rules and the kit's KLayout deck), LVS, extraction, and the static phase row on
the extracted PFD and pump at the three corners.

## Release

No release is cut, and v1.0 is not tagged. `signoff run --release` was not run on this change,
because the rows below stand open. The static phase error over the whole operating range, the
lock window's margin, the crossings of every block and the release follow next.

| Open item | Best figure | Reason |
|---|---|---|
| review-vmid-mismatch (own) | vmid sigma 13.6 to 19.6 mV | vmid from the bandgap holds 1.01 to 1.03 V at every corner and crossing, but mismatch of its branch mirrors spreads it past 0.99 to 1.04 V at three sigma. The mend is a trim of Rmid or a larger mirror |
| review-lock-window-margin, review-standby-last-count (own) | see `signoff/pending` | Review findings that the next piece of work answers |

## Getting started

You need the tools of this machine's chip image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Magic and Netgen, Icarus Verilog 13 with ngspice's d_cosim bridge (`ivlng.so`), Yosys,
OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with NumPy and pytest
(`make plots` also needs matplotlib, and KLayout's Python module in `$PYTHON_EXE`), and the
project's sign-off command `signoff`. `signoff` judges every bench
against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in the pending list.

| Command | What it does |
|---|---|
| `make` | builds the layouts, then runs the transistor loop and its model comparison at the typical corner |
| `make check` | runs the tests, builds the layouts, then runs `signoff run` on each configuration in `signoff/` |
| `make layout` | builds `build/layout/numira_pfd.gds` and `build/layout/numira_cp.gds` from their Magic scripts |
| `make model`, `make standby`, `make vco`, `make drift`, `make pfdcp`, `make preset`, `make duty`, `make divn` | runs that bench once, without mismatch (`CORNER=ss_125C_1v71` to change the corner), after building the layouts that it simulates |
| `make logic` | runs the logic bench and the reset test at the typical corner |
| `make synth` | maps the control logic to sky130_fd_sc_hd with Yosys |
| `make flow` | places and routes the control logic with the stock OpenROAD flow, times it and rewrites `flow/lock_window.txt` |
| `make crossings` | runs the blocks' shortest benches at the corner crossings (`dev/crossings.toml`) |
| `make noise_split` | prints the ring source's noise by device at the three corners and the four crossings, outside CI (`doc/noise.rst`) |
| `make noise_check` | checks the jitter estimate's mapping with injected noise in a free-running ring at tt, outside CI, about 20 minutes |
| `make plots` | redraws the plots in `doc/img/` from the last sign-off run (`RESULTS=DIR` for another) and the layouts |
| `.ci/run` | installs what is missing, prints the pending list and runs `make check` |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`. `circuits/numira_pll.spice` is
the loop top that the loop bench includes. The PFD and the pump are also drawn, each by one
Magic Tcl script in `layout/` (see Layout below).

| Block | Ports | Design |
|---|---|---|
| numira_bias | vdd vss enable nbias_cp nbias_ring pbias_ring vmid | Vgs/R reference on res_high_po with start-up; 10 µA into the pump's 4/1 diode, 40 µA into the ring's nfet diode and a copy into its long pfet diode; vmid from a current-mode bandgap of its own (1 : 24 pnp_05v5, res_high_po ratios), 1.01 to 1.03 V at every corner, RC setting and extreme of temperature and supply |
| numira_pfd | vdd vss enable ref fb up upb dn dnb up_sense dn_sense | two fast resettable dynamic flops, NAND reset, matched true and complementary outputs; up_sense and dn_sense from buffers of their own, with equal dummies on upb and dnb; reset pulse 268, 335 and 208 ps at tt, ss and ff as drawn (offset bench, mean of 30 samples) |
| numira_cp | vdd vss enable up upb dn dnb nbias_cp preset vmid out | 58 µA current-steering pump (tt), dump node held by a follower, replica branch held at out by an NMOS-input amplifier; a follower of vmid drives out while preset is high. In the loop it runs from the PLL's enable, and the PFD's reset tristates it |
| numira_filter | vctrl vss | R1 = 11 kΩ res_high_po in series with C1 = 12 × 2 pF, C2 = 2 pF across, cap_mim_m3_1 |
| numira_vco | vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out | three-stage ring, I = I0 + Gm (vctrl − vmid): I0 from cascoded pfet units on the filtered pbias line, Gm from a split-tail degenerated nfet_01v8_lvt pair on the filtered nbias line and filtered vmid, through a wide-swing cascode mirror; RC filters near 20 kHz on the three bias lines, bypassed while filter_enable (cp_enable in the loop) is low; a park switch carries the source current while run is low; binary MIM bank on each stage, off plates tied to their own node |
| numira_div2 | vdd vss clk out outb | two complementary TSPC toggles merged by a cross-coupled inverter pair |
| numira_divn | vdd vss clk rstb m0 m1 m2 m3 out | static 4-bit synchronous down counter with reload of M |
| numira_outbuf | vdd vss in out | four tapered inverters into 1 pF |

### Top-level pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference |
| enable | in | starts the bias and the pump's currents (active high) |
| cp_enable | in | closes the loop; low holds the PFD in reset, so both pump currents flow to the dump node and the output is tristated, and bypasses the ring's bias filters |
| preset | in | drives vctrl to vmid through the pump's preset follower |
| run | in | starts the ring; low stops it in a known state |
| rstb | in | releases the divider, on a reference edge |
| band0 to band3 | in | band code; a higher code adds capacitance and lowers the frequency |
| m0 to m3 | in | M in binary, 6 to 12 |
| clkout | out | 300 to 600 MHz into the cluster spine |
| fb | out | divided clock at the PFD's feedback input |
| up_sense, dn_sense | out | buffered copies of the PFD's up and down pulses for the lock detector |
| vctrl | analog | control voltage, 0.80 to 1.25 V |

## Layout

The PFD and the charge pump set the static phase error, so they are drawn for matching first
and area second. Each is one Magic Tcl script that places the kit's device generators and draws
its wiring as explicit paths. `make layout` writes the GDS into `build/layout/`, and nothing
drawn or extracted is committed.

| Block | Size | Area | Wiring capacitance | Devices | DRC and LVS |
|---|---|---|---|---|---|
| numira_pfd | 21.8 × 49.6 µm | 1081 µm² | 165 fF | 62 | clean |
| numira_cp | 92.1 × 108.5 µm | 9991 µm² | 916 fF | 78, with 4 shorted dummies | clean |

Area and wiring capacitance are signoff's `area_um2` and `wiring_fF` (`signoff run
signoff/numira_pfdcp.toml` in the clean-clone `.ci/run` on 8fdeaa3). The PFD's figure includes
75 fF between vdd and vss, and the pump's about 200 fF of MIM plate parasitics.

* In the pump, the up sources and their replica copies share one pfet row, and the down sinks
  and their replica copies one nfet row, each in the order d abba abba abba d about one
  centroid axis, so a linear gradient moves main and replica alike. The steering switches to
  out and to dump sit side by side at the left edge, facing the PFD. The three MIM capacitors
  sit in a band above the pfets, away from the switch lines, each 2 pF capacitor as two
  30 × 16.5 µm units.
* In the PFD, the dn half is the mirror image of the up half about the centre row, which holds
  the both-set detector and the reset driver, so reset reaches each half over equal wires. up and upb
  leave on neighbouring tracks of equal length, as do dn and dnb, whose extracted loads are 4.8
  and 4.9 fF, and 4.6 and 4.7 fF.
* Every port is labelled on metal in the top cell. Supplies run on straps of 1.2 µm (PFD) and
  2 µm (pump) with taps beside every row.

The drawn wiring moved the PFD's reset pulse and the offset. The first clean PFD stretched the
reset pulse at ss from 264 to 435 ps and the static phase to 61.7 ps, so the reset pull-up and
the disarm devices are twice as wide as before and the true inverters sit beside their pass
gates. Without mismatch the offset moved from −3.3, −6.8 and +3.5 ps on the schematics of the
last release to +11.5, +8.1 and +15.5 ps as drawn, mostly through the capacitance of the PFD's
pass nodes and int nodes (2.1 and 8.3 fF). With mismatch, static_phase went from 34.1, 43.4
and 26.1 ps on those schematics to 48.8, 51.5 and 43.2 ps as drawn, because the offset spread
grows with the reset pulse. The design notes give the runs.

![PFD layout](doc/img/numira_pfd_layout.png)

![Charge pump layout](doc/img/numira_cp_layout.png)

## Control logic and loop model

The control logic (`rtl/`) is synthesisable SystemVerilog for sky130_fd_sc_hd, clocked by the
reference. After reset it starts the bias, presets vctrl to vmid, searches the band over four
bits with feedback counts of 64 reference cycles, closes the loop and flags lock after 32
cycles of narrow pulses with the count within 64 ± 1. Its pins, states, registers and bench
cases are in the control logic guide (`doc/logic.rst`).

The stock OpenROAD flow for sky130hd places and routes the logic (`flow/`), repairs timing at
the slow and fast library corners with a 5 % derate early and late, and keeps the two delay
chains of the lock detector untouched. The flow bench times the routed netlist one corner at a
time (CI bd145da).

| Figure | Slow (ss_100C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| Worst setup slack | 2.156 ns | 3.642 ns |
| Worst hold slack | 0.309 ns | 0.122 ns |
| Lock window, up and dn, short end | 1.262 and 1.265 ns | 0.435 and 0.436 ns |
| Lock window, up and dn, long end | 1.609 and 1.612 ns | 0.567 and 0.568 ns |

The routed logic has 911 cells besides taps and fill, in 10,061 µm², with no routing
violations, and the flow takes about 3 minutes on three threads. The model and logic benches
take the window from `flow/lock_window.txt`, which `make flow` writes and the flow bench
compares with its own timing. The fast window clears the longest pulse in lock by 1.6 ps under
the derate, a thin margin that a placement change can take away. On one die pulse and window
share a process, and there the margin is about 180 ps at ff (pulse 208 ps of reset plus up to
43 ps at ff).

Standby exit is shown on transistors by the standby bench. It runs the whole loop at N = 12,
with the extracted PFD and pump, and the control RTL in ngspice's d_cosim under Icarus. The
logic runs its own start-up with N and the band override written during the bias step, from a
filter that starts at vmid and a preset step cut to twice its fitted settle, locks, enters
standby on the pin, holds 20 µs with the ring stopped, and relocks. The step is held at 50
points a ring cycle (33.3 ps) while the ring runs and opened to 5 ns while it is stopped
(`doc/logic.rst`). `signoff sim dev/standby_steps.toml standby_n24` runs the same at N = 24,
as the loop bench does.

The loop model (`model/`) is a set of real-number SystemVerilog block models around that
logic, run in Icarus. `model/fit.py` takes every parameter from block simulations at the
corner that signoff gives, and `model/budget.py` gives the loop bandwidth and phase margin
from the exact filter and the sampled loop. `model/noise.py` gives the jitter estimate from
the ring's impulse sensitivity and `.noise` spectra and the pump's and R1's noise, through the
loop's transfer functions, with the reference taken as noiseless. The loop model guide
(`doc/model.rst`) describes each block model and the estimate's lines, and the noise guide
(`doc/noise.rst`) gives the source's split by device and the check of the estimate on
transistors.

## Datasheet

### Loop

| Parameter | Value |
|---|---|
| Reference | 50 MHz |
| N | 12 to 24 in steps of 2 |
| Pump current | 58 µA at tt, 49 µA at ss and 68 µA at ff, from the bias |
| R1, C1, C2 | 11 kΩ, 24 pF, 2 pF |
| Control range | 0.80 to 1.25 V, vmid about 1.02 V |
| Kvco/f | 0.51 to 0.65 /V over corners and crossings, within ±3 % across the bands at each |
| Loop bandwidth | 2.1 to 3.3 MHz over every N and band, phase margin at least 54° (model bench at each corner) |

The ring's gain is about 0.58 /V at typical, above the 0.45 /V first planned, because the
band reach after temperature and supply drift needed it. The pump current and filter were
kept, so the bandwidth at typical rose from about 2.2 MHz to 2.4 to 3.0 MHz, inside the 1.2 to 4 MHz
row at every corner.

The model's fit at each corner gives the block parameters below (the loop bench's fit in the clean-clone `.ci/run` on 8fdeaa3, with the PFD and pump extracted).

| Corner | vmid | R1 | C1 | C2 | Icp at 1.0 V | Pump leakage, idle, at 1.0 V | PFD reset | Bias and preset settle | Band 0 | Band 15 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.023 V | 11.00 kΩ | 24.07 pF | 2.02 pF | 57.7 µA | 1.4 pA | 289 ps | 0.15 and 0.19 µs | 1208 to 1567 MHz | 386 to 505 MHz |
| ss | 1.005 V | 13.18 kΩ | 27.00 pF | 2.27 pF | 49.3 µA | −15.4 pA | 363 ps | 0.20 and 0.24 µs | 1013 to 1286 MHz | 288 to 370 MHz |
| ff | 1.029 V | 9.20 kΩ | 21.30 pF | 1.79 pF | 67.7 µA | 1.7 pA | 229 ps | 0.11 and 0.15 µs | 1501 to 1964 MHz | 544 to 717 MHz |

### Lock run on transistors

The loop bench fits the model at its corner, picks the band whose N = 24 lock point lies
nearest vmid, presets the filter there, and starts the ring and the bias. The loop closes only
after twice the fitted bias settle time (at least 300 ns), so the lock run is a clean phase
step of 1.6 to 1.8 ns. It then runs 1.2 µs on transistors and the model runs from the same
start. The reference enters through a two-inverter driver on its own supply, so the power is
that of the PLL alone, output spine included.

| Corner | Band | Preset vctrl | First phase error | vctrl over the last 16 cycles | Fit CPU | Transistor run CPU, time points |
|---|---|---|---|---|---|---|
| tt | 1 | 0.977 V | 1764 ps | 0.978 to 0.979 V | 100 s | 769 s, 92,833 |
| ss | 0 | 1.102 V | 1578 ps | 1.101 to 1.103 V | 95 s | 691 s, 98,786 |
| ff | 4 | 1.037 V | 1701 ps | 1.037 to 1.038 V | 115 s | 724 s, 91,897 |

The run is 1.2 µs after the step at a 16.7 ps maximum step (50 points a cycle at 1.2 GHz).
The figures come from the clean-clone `.ci/run` on 8fdeaa3 on an 8-core machine, with the
extracted PFD and pump. On the
project's CI machine, an earlier run took 1802 to 1922 s for the same transistor runs. The bench checks that the pump's replica node lies within 20 mV of vctrl
1 ns before the loop closes (−2.3, −1.1 and −2.4 mV).

### Sign-off time

Each bench runs one single-threaded ngspice or Icarus process a corner (or a sample). The
fit's seven decks and the model's cold-start and relock cases start side by side, up to four
at once, but each extra run only while a core is idle, so on a full machine they run one after
another. The figures below come from the clean-clone run of `.ci/run` on aad1faa (CI aad1faa).
The command benches print their own CPU time. The deck rows give the sum of each run's wall
time, from its run folder.

| Bench | tt | ss | ff | Runs in one sign-off |
|---|---|---|---|---|
| vco | 53 s | 89 s with its crossing | 102 s with its crossing | one a corner, and the two crossings |
| drift | 90 s | 84 s | 98 s | one a corner |
| model (fit, model runs, noise) | 110, 27, 24 s | 107, 28, 24 s | 132, 35, 25 s | one a corner, again at 125 °C for relock, again for each of the two ring faults |
| loop (fit, transistor run) | 116, 898 s | 103, 909 s | 128, 958 s | one a corner |
| standby (fit, transistor run) | 111, 955 s | | | one, at tt and N = 12 |
| flow (three threads) | 348 s of CPU, 242 s of wall time | | | one, with no corner |
| logic (fit, bench) | 112, 33 s | | | one, again for the band search fault |
| pfdcp, 30 samples and the nominal run | 493 s | 502 s | 505 s | 93 runs, 90 more in the drawn blocks' configuration, and 3 for the replica fault |
| duty, 30 samples and the nominal run | 182 s | 145 s | 156 s | 93 runs |
| divn | 278 s | 300 s | 248 s | one a corner |
| preset | 5 s | 4 s | 5 s | one a corner |

That run, with an empty HOME and nothing else on the 8-core machine, took 27 min 41 s of wall
time and 193.5 min of CPU (11,462 s user and 150 s system), and exited 0 with SIGNOFF PASS on
both configurations. Its spec check took 24.4 minutes, led by the standby and loop benches
together, and the planted faults 3.2 minutes. On a 2-core machine that CPU time needs about 97
minutes. A second clean-clone run, of 782bbc7 (tests and documents after aad1faa), took
25 min 23 s of wall time and 174.3 min of CPU (10,312 s user and 146 s system) with the same
figures and SIGNOFF PASS on both configurations. The machine's speed varied by about a third
over the day of those runs: the PFD and
pump deck alone took 13 to 21 s of CPU, and the standby bench's transistor run 865 s with two
other runs beside it and 955 s in that run. Two earlier
runs of the same day, before the standby bench moved to N = 12, took 33 min 34 s and
33 min 35 s, the first with the fit's extra runs started on a full machine (design note
"Side-by-side runs on a full machine").

## Plots

`doc/plots.py` draws the tuning curves at tt, ss and ff, the lock transient and, with
`--standby`, the standby exit from a sign-off results folder. `doc/plot_noise.py` draws the
phase noise by source from the model bench, and `doc/plot_layout.py` draws the layouts from
the GDS that `make layout` builds. The images below were drawn from the clean-clone run on
6027347, and the standby exit from that on aad1faa. They are committed as generated files. The datasheet shows the rest.

![Ring tuning by band at typical](doc/img/tuning_tt.png)

![Transistor loop locking at typical](doc/img/lock_tt.png)

![Phase noise by source at typical, an estimate](doc/img/phase_noise_tt.png)

![Standby entry, hold and exit on transistors at typical](doc/img/standby_tt.png)

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | the blocks and the loop top |
| `benches/` | the sign-off benches: decks, their post scripts, the loop and model script, the logic bench, the standby bench and its logic wrapper |
| `rtl/` | the control logic |
| `tb/` | the logic testbench, the reset test and the delay cells' simulation models |
| `model/` | the real-number block models, the fit, the loop budget and the noise estimate |
| `layout/` | the Magic Tcl layout scripts of the PFD and the pump |
| `numira/` | measurement code for phase error, duty cycle, divider periods, reference spur and power, and a runner for ngspice's shared library |
| `tests/` | pytest tests of the measurement, model, noise and standby bench code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `dev/` | the behavioural blocks, the development loop, the plate-settling run, the crossing corners, the noise split and mapping check, and the standby bench's step comparison, kept out of sign-off |
| `doc/` | design review, design notes, crossings, attempts at missed rows, the logic and model guides, plots |
