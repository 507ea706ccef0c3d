# Numira

Numira is a clock generator IP for the core clusters of a many-core accelerator. It is an
integer-N charge-pump PLL on SKY130 that makes 300 to 600 MHz, in 50 MHz steps, from a 50 MHz
reference, at 1.8 V ±5 % from −40 to 125 °C. A three-stage current-starved ring runs at 600 to
1200 MHz in 16 bands, a TSPC divide-by-2 makes the output clock, and a programmable divide-by-M
(M = 6 to 12) closes the loop, so N = 2M runs from 12 to 24. The phase detector drives a
current-steering charge pump whose up and down currents are matched by a replica branch, which
keeps the static phase error low. The ring's bias lines are filtered for noise and bypassed
whenever the loop is open. Control logic at the reference rate starts the loop, searches the
band, detects lock and parks the loop in standby with its band and control voltage kept.

Every analog block is a transistor circuit. The PFD and charge pump are laid out by Magic Tcl
scripts from the kit's device generators, and their extracted netlists replace their
schematics in every bench. The control logic goes through the stock OpenROAD flow for
sky130hd, its lock window is timed on the routed netlist, and standby exit is shown on
transistors with the logic running in ngspice's d_cosim. The user guide is the
[datasheet](doc/datasheet.rst).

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

The table between the markers below is written by `doc/characteristics.py` (`make
characteristics`) from one sign-off run, which it names, so don't edit it by hand. Corners are
tt_025C_1v80 (tt), ss_125C_1v71 (ss) and ff_n40C_1v89 (ff). The full table, with each row's
description, status and bench, and the fitted block parameters at each corner are in the
datasheet's Characteristics section, which also says what each source means.

<!-- characteristics: begin -->
| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| osc_low | at most 600 MHz | 385.3 | 295.9 | 539.8 | schematic | met |
| osc_high | at least 1200 MHz | 1639 | 1305 | 2145 | schematic | met |
| osc_overlap | at least 10 % | 51.49 | 41.05 | 58.06 | schematic | met |
| loop_bw_low | at least 1.2 MHz | 2.341 | 2.087 | 2.472 | model | met |
| loop_bw_high | at most 4 MHz | 3.092 | 2.712 | 3.293 | model | met |
| loop_pm | at least 50 deg | 55.68 | 54.42 | 56.49 | model | met |
| static_phase (mean ± 3 sigma of 30 samples) | -60 to 60 ps | -27.29 to 44.33 | -33.54 to 50.11 | -20.99 to 37.76 | schematic, PFD and pump extracted | met |
| static_phase_stretch (mean ± 3 sigma of 30 samples) | -30 to 30 ps | -27.29 to 44.33 | -33.54 to 50.11 | -20.99 to 37.76 | schematic, PFD and pump extracted | missed (stretch) |
| duty (mean ± 3 sigma of 30 samples) | 47 to 53 % | 48.76 to 51.01 | 48.18 to 51.73 | 49.07 to 50.53 | schematic | met |
| ref_spur | at most -32 dBc | -68.09 | -64.3 | -77.6 | schematic, PFD and pump extracted | met |
| power | at most 14 mW | 6.409 |  |  | schematic, PFD and pump extracted | met |
| lock_typical | at most 100 ps | 29.31 |  |  | schematic, PFD and pump extracted | met |
| lock_corners | at most 100 ps | 29.31 | 64.04 | 8.84 | schematic, PFD and pump extracted | met |
| model_agreement | at most 20 % | 4.82 | 5.68 | 4.37 | schematic, PFD and pump extracted | met |
| standby_exit | at most 4 us | 1.611 |  |  | schematic, PFD and pump extracted | met |
| jitter | at most 12 ps | 4.208 | 5.262 | 3.495 | model | met |
| jitter_stretch | at most 9 ps | 4.208 | 5.262 | 3.495 | model | met (stretch) |
| relock (at 125 C) | at most 4 us | 1.65 | 1.63 | 1.63 | model | met |
| cold_lock | at most 25 us | 11.97 | 11.93 | 11.93 | model | met |
| logic_bench | at most 0 | 0 |  |  | RTL on the model | met |
| logic_cases | at least 7 | 21 |  |  | RTL on the model | met |
| logic_reset | at most 0 | 0 |  |  | RTL on the model | met |
| flow_setup_slow | at least 0 ns | 2.156 |  |  | routed logic | met |
| flow_hold_slow | at least 0 ns | 0.3088 |  |  | routed logic | met |
| flow_setup_fast | at least 0 ns | 3.642 |  |  | routed logic | met |
| flow_hold_fast | at least 0 ns | 0.1216 |  |  | routed logic | met |
| flow_derate | at least 5 % | 5 |  |  | routed logic | met |
| flow_route | at most 0 | 0 |  |  | routed logic | met |
| lock_window_fast | at least 0.433 ns | 0.4346 |  |  | routed logic | met |
| lock_window_slow | at most 2 ns | 1.612 |  |  | routed logic | met |
| osc_high_cold (at -40 C) | at least 1200 MHz |  | 1318 |  | schematic | met |
| osc_low_hot (at 125 C and 1.71 V) | at most 600 MHz |  |  | 551.3 | schematic | met |
| band_drift | at least 0 % | 3.294 | 2.211 | 4.682 | schematic | met |
| dead_zone (worst of 30 samples) | at most 10 % | 6.084 | 7.783 | 8.465 | schematic, PFD and pump extracted | met |
| preset_settle | at most 500 ns | 156.3 | 199.7 | 132.3 | schematic, pump extracted | met |
| static_phase_nominal | -60 to 60 ps | 10.37 | 10.30 | 10.30 | schematic, PFD and pump extracted | met |
| duty_nominal | 47 to 53 % | 49.90 | 49.98 | 49.80 | schematic | met |
| divn_errors | at most 0 | 0 | 0 | 0 | schematic | met |
| search_cases | at most 0 | 0 | 0 | 0 | model | met |
| standby_band_kept | at most 0 | 0 |  |  | schematic, PFD and pump extracted | met |
| standby_droop | at most 5 mV | 0.009 |  |  | schematic, PFD and pump extracted | met |
| static_phase (numira_pfdcp, mean ± 3 sigma of 30 samples) | -60 to 60 ps | -27.29 to 44.33 | -33.54 to 50.11 | -20.99 to 37.76 | schematic, PFD and pump extracted | met |
| static_phase_stretch (numira_pfdcp, mean ± 3 sigma of 30 samples) | -30 to 30 ps | -27.29 to 44.33 | -33.54 to 50.11 | -20.99 to 37.76 | schematic, PFD and pump extracted | missed (stretch) |

Generated by `doc/characteristics.py` from the sign-off run of commit aadcd9c, with the verdicts PASS (numira) and PASS (numira_pfdcp), at tt_025C_1v80 (tt), ss_125C_1v71 (ss) and ff_n40C_1v89 (ff).
<!-- characteristics: end -->

## Release status

No release is cut, and v1.0 is not tagged, because the items below stand open. Each stands with
its reason in `signoff/pending`, which CI prints before it runs. `signoff run --release` admits
no open item.

| Pending row | What is open |
|---|---|
| `review-vmid-mismatch` | Mismatch of the bandgap's branch mirrors spreads vmid past the range that the cal_fail window needs. The mend is a trim of Rmid or a far larger mirror. |
| `review-lock-window-margin` | The lock window's short end clears the longest PFD pulse in lock by a thin margin and is timed rise to rise. |
| `review-standby-last-count` | After a write of N, standby raised just before the search's last count ends clears the search-pending bit and changes the band pins after parking. |
| `review-supply-rejection` | The jitter rows hold only on a quiet supply, because the ring's pbias chain is uncascoded. |
| `review-lost-reference` | A reference that stops while locked leaves lock high. |
| `review-sense-pulse` | The lock window's short limit comes from the up and dn overlap, not from the sense pulse that the lock detector sees. |
| `review-lock-error-tail`, `review-pfdcp-tolerance`, `review-noise-mapping` | Bench methods still to be mended: the lock error's judged cycles, the pfdcp cross-check's tolerance, and a stale noise mapping check. |
| `stretch-static-phase` | The static phase stretch goal is not met. It gates nothing. |

The results table comes from a clean-clone `.ci/run` of aadcd9c with an empty HOME on an 8-core
machine. That run took 27 min 25 s of wall time and 180.9 min of CPU (10,704 s user and 153 s
system), with SIGNOFF PASS on both configurations.

## Getting started

The project needs the tools of this machine's chip image:

- ngspice 45 with the d_cosim code model and its Icarus bridge (`ivlng.so`)
- Icarus Verilog (`iverilog`, `vvp`)
- the SKY130 PDK under `$PDK_ROOT`
- Magic and Netgen
- Yosys, OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME`
- KLayout, for the kit's DRC deck, with its Python module in `$PYTHON_EXE` for `make plots`
- `signoff`, the project's sign-off command (`signoff help`)
- Python 3 with numpy 2.0 or later and pytest (`requirements.txt`), and matplotlib for
  `make plots` (`requirements-plots.txt`)

`.ci/run` installs make, python3, pip, patch, git and Icarus Verilog with apt when they are missing,
stops if another program above, ngspice's `ivlng.so` or `$FLOW_HOME` is missing, prints the
pending list and runs `make check`.

Two commands do the rest. Each installs the Python requirements first through a stamp in
`build/`, so a fresh clone needs nothing more.

| Command | What it does |
|---|---|
| `make` | installs the Python requirements, builds the drawn layouts and runs the loop bench at tt |
| `make check` | runs the tests, builds the layouts, runs `signoff run` on every configuration in `signoff/`, then regenerates the characteristics tables from that run and prints their difference from the committed ones |

`signoff` judges every bench against the specification's limits and the project's own rows.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in the pending list, and `SIGNOFF FAIL` that something else
failed. A check that can't run fails.

## Commands

| Command | What it does |
|---|---|
| `make layout` | builds `build/layout/numira_pfd.gds` and `build/layout/numira_cp.gds` from their Magic scripts |
| `make loop`, `make model`, `make standby`, `make vco`, `make drift`, `make pfdcp`, `make preset`, `make duty`, `make divn` | runs that bench once without mismatch at `CORNER` (default tt_025C_1v80), after building the layouts it simulates |
| `make logic` | runs the logic bench and the reset test at tt |
| `make synth` | maps the control logic to sky130_fd_sc_hd with Yosys |
| `make flow` | places and routes the control logic, times it and rewrites `flow/lock_window.txt` |
| `make test` | runs the pytest tests |
| `make signoff` | runs `signoff run` on every configuration in `signoff/`, the drawn blocks' configuration niced beside the main one |
| `make characteristics` | writes `doc/characteristics.rst` and the README's results table from `build/signoff` (`RUN=DIR` for another run) |
| `make crossings` | runs every block's bench at the four crossings of `dev/crossings.toml` and writes `doc/crossings.rst`, from a tree with nothing uncommitted |
| `make noise_split` | splits the ring source's noise by device at the corners and crossings, outside CI |
| `make noise_check` | checks the jitter estimate's mapping with injected noise in a free-running ring, outside CI |
| `make ring_checks` | runs the ring bias checks on transistors (`RING_CHECKS` passes options such as `-j 2`), outside CI |
| `make plots` | installs matplotlib and redraws `doc/img/` from the last sign-off run (`RESULTS=DIR` for another) and the layouts |
| `signoff sim dev/standby_steps.toml standby_n24 --corner tt_025C_1v80` | runs the standby bench at N = 24, and the other benches of that file compare its step control |
| `signoff sim dev/calfail_window.toml calfail --corner C` | scores cal_fail windows against every band's count around vmid (`calfail_own` at ff_n40C_1v89_rchigh) |
| `signoff sim dev/bias_start/bias_start.toml start --corner C` | starts the bias from enable low and from a supply ramp |
| `dev/plate_settling.sh HEADER [BAND] [VCTRL] [TAG]` | runs the ring at a fixed band and vctrl for 2.1 µs and prints its frequency over windows of 50 cycles |
| `dev/ring_step.sh HEADER [BAND] [VCTRL] [STEP] [REVISION] [TAG]` | steps vctrl on the ring with its bias and divide-by-2 and prints how fast the frequency follows |

`signoff sim signoff/numira.toml BENCH --corner C --samples 0` runs any bench once while you
design, and `signoff extract signoff/numira_pfdcp.toml CELL` extracts and matches a drawn block
in seconds.

## Documents

| Document | Contents |
|---|---|
| [Datasheet](doc/datasheet.rst) | operating conditions, characteristics, pins, registers, programming, blocks, layout, known limitations |
| [Control logic](doc/logic.rst) | the logic's states, band search, lock detector, timing constraints and exceptions, logic bench cases, the standby bench |
| [Loop model](doc/model.rst) | the block models, the fit, the loop equations and the jitter estimate |
| [Design notes](doc/design_notes.rst) | the reasons behind each block and every design failure with its cause and fix, the noise checks and the ring bias checks |
| [Design review](doc/design_review.rst) | every review finding with its fix or pending row, and the test that covers it |
| [Crossings](doc/crossings.rst) | every block's bench at the four crossings, generated |
| [Attempts](doc/attempts/) | the attempts at the dead zone, jitter and static phase rows |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | the blocks and the loop top, one SPICE subcircuit each |
| `layout/` | the Magic Tcl layout scripts of the PFD and the pump |
| `rtl/` | the control logic and its Yosys script |
| `flow/` | the OpenROAD flow set-up, constraints and the measured lock window |
| `benches/` | the sign-off benches: decks, their post scripts, the loop and model script, the logic, standby and noise benches |
| `model/` | the real-number block models, the fit, the loop budget and the jitter estimate |
| `numira/` | shared Python: measurements, the search rule, the lock window, core use and ngspice runners |
| `tb/` | the logic testbench, the reset test and the delay cells' simulation models |
| `tests/` | pytest tests with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `dev/` | the crossings, noise, ring check, standby step, cal_fail window and bias start-up configurations, and two ring scripts, all outside sign-off |
| `doc/` | the documents above, the characteristics generator, the plot scripts and `doc/img/` |
