# Numira

Numira is a clock generator IP for the core clusters of a many-core accelerator. It is an
integer-N charge-pump PLL on SKY130 that makes 300 to 600 MHz, in 50 MHz steps, from a 50 MHz
reference, at 1.8 V ±5 % from −40 to 125 °C. A three-stage current-starved ring runs at 600 to
1200 MHz in 16 bands, a TSPC divide-by-2 makes the output clock, and a programmable divide-by-M
(M = 6 to 12) closes the loop, so N = 2M runs from 12 to 24. The phase detector drives a
current-steering charge pump whose up and down currents are matched by a replica branch held at
the output voltage by a small amplifier, which keeps the static phase offset low.

This is release v0.1: every analog block is a first-cut transistor circuit, and the whole loop
locks on transistors at the typical corner in an ngspice run started near lock. The control
logic, the loop model and the layout come in later releases.

```
ref ──►┌─────┐ up,dn ┌──────────┐ vctrl  ┌──────────┐ 0.6-1.2 GHz ┌──────┐ 0.3-0.6 GHz ┌────────┐
       │ PFD ├──────►│ pump and ├───┬───►│ ring VCO ├────────────►│ TSPC ├──────┬─────►│ buffer ├──► spine, 1 pF
  ┌───►│     │       │ replica  │   │    │ 4-bit    │             │  /2  │      │      └────────┘
  │ fb └─────┘       └──────────┘ R1,C1,C2 bank    │             └──────┘      │
  │                                      └──────────┘                          │
  └────────────────────────── divide by M = 6 to 12 ◄──────────────────────────┘
bias: pump current, ring current, vmid
```

## Results

RESULTS_TABLE

Every figure above comes from a schematic simulation (transistors with junction areas and
estimated wire loads), by the bench and at the corner named. No figure comes from a model or
an extracted layout yet. The rows of the specification that are not met or not built yet are
listed, each with its reason, in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine's chip image: ngspice 45, the SKY130 kit under `$PDK_ROOT`,
Python 3 and the project's sign-off command `signoff`. `signoff` judges every bench against
the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in the pending list.

| Command | What it does |
|---|---|
| `make` | runs the transistor loop at the typical corner and prints its figures |
| `make check` | runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make vco` | runs the ring's tuning bench at one corner (`CORNER=ss_125C_1v71` to change it) |
| `make plots` | redraws the plots in `doc/img/` from the last `make` run |
| `.ci/run` | installs the Python packages, prints the pending list and runs `make check` |

The Python packages are listed in `requirements.txt` (NumPy and pytest; `make plots` also
needs matplotlib).

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`. `circuits/numira_pll.spice` is
the loop top that the loop bench includes.

| Block | Ports | Design |
|---|---|---|
| numira_bias | vdd vss enable nbias_cp nbias_ring vmid | Vgs/R reference on res_high_po with start-up; 10 µA into each diode-connected 4/1 output device; vmid = 1.02 V |
| numira_pfd | vdd vss enable ref fb up upb dn dnb | two fast resettable dynamic flops, NAND reset, matched true and complementary outputs |
| numira_cp | vdd vss enable up upb dn dnb nbias_cp preset vmid out | 60 µA current-steering pump, dump node held by a follower, replica branch held at out by an NMOS-input amplifier |
| numira_filter | vctrl vss | R1 = 11 kΩ res_high_po in series with C1 = 12 × 2 pF, C2 = 2 pF across, cap_mim_m3_1 |
| numira_vco | vdd vss run vctrl nbias_ring band0 band1 band2 band3 out | three-stage ring fed by one current source, I = I0 + Gm (vctrl − vmid) from a degenerated nfet_01v8_lvt, binary MIM bank on each stage |
| numira_div2 | vdd vss clk out outb | two complementary TSPC toggles merged by a cross-coupled inverter pair |
| numira_divn | vdd vss clk rstb m0 m1 m2 m3 out | static 4-bit synchronous down counter with reload of M |
| numira_outbuf | vdd vss in out | four tapered inverters into 1 pF |

### Top-level pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference |
| enable | in | starts the bias (active high) |
| cp_enable | in | enables the PFD and the pump; low tristates the pump |
| preset | in | ties vctrl to vmid |
| run | in | starts the ring; low stops it in a known state |
| rstb | in | releases the divider, on a reference edge |
| band0 to band3 | in | band code; a higher code adds capacitance and lowers the frequency |
| m0 to m3 | in | M in binary, 6 to 12 |
| clkout | out | 300 to 600 MHz into the cluster spine |
| fb | out | divided clock at the PFD's feedback input |
| vctrl | analog | control voltage, 0.80 to 1.25 V |

## Datasheet

### Loop

| Parameter | Value |
|---|---|
| Reference | 50 MHz |
| N | 12 to 24 in steps of 2 |
| Pump current | 60 µA from the bias |
| R1, C1, C2 | 11 kΩ, 24 pF, 2 pF |
| Control range | 0.80 to 1.25 V |

LOOP_DATASHEET

### Ring and band plan

RING_DATASHEET

## Plots

The plots are drawn by `doc/plots.py` from the last `make` run and committed as generated
files.

![Ring tuning by band at typical](doc/img/tuning_tt.png)

![Transistor loop locking at typical](doc/img/lock_tt.png)

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | the blocks and the loop top |
| `benches/` | `vco.sp`, the ring's tuning deck, and `loop.py`, the loop bench |
| `numira/` | measurement code for phase error, reference spur and power |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `dev/` | the behavioural blocks and the development loop, kept out of sign-off |
| `doc/` | design review, design notes, plots |

`dev/run_loop.sh` runs the loop bench outside sign-off with any mix of behavioural and
transistor blocks, which is how the loop was first closed and then moved to transistors one
block at a time.
