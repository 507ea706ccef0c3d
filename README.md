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

The figures come from one `signoff run signoff/numira.toml` on 2026-12-21, the last before
this release was committed (verdict SIGNOFF OPEN: every unmet row is pending). Corners are
tt_025C_1v80 (tt), ss_125C_1v71 (ss) and ff_n40C_1v89 (ff).

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest ring frequency (osc_low) | ≤ 600 MHz | 390.9 | 294.6 | 555.9 | vco | schematic |
| Highest ring frequency (osc_high) | ≥ 1200 MHz | 1544.0 | 1275.4 | 1957.1 | vco | schematic |
| Least band overlap (osc_overlap) | ≥ 10 % | 43.9 | 28.7 | 54.3 | vco | schematic |
| Lock error, last 16 cycles (lock_typical, lock_corners) | ≤ 100 ps | 6.1 | 25.2 | 5.7 | loop | schematic |
| Reference spur (ref_spur) | ≤ −32 dBc | −73.5 | −68.1 | −74.1 | loop | schematic |
| Power at 1.2 GHz into 1 pF (power) | ≤ 14 mW | 4.12 | | | loop | schematic |

The lock error is the largest phase error at the PFD over the last 16 reference cycles of a
3 µs run at N = 24, started from the preset band and lock voltage with a first phase error of
2.3 to 2.6 ns. The slow corner was still settling at the end of the run (about −25 ps at
3 µs). Static phase error over mismatch, duty cycle, loop bandwidth and phase margin, jitter,
relock and cold lock, standby exit, model agreement and the logic and flow rows are not built
yet. They stand in `signoff/pending`.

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

The transistor loop run at typical (loop bench, the sign-off run named under Results) took
832 s of CPU for 181,993 time points, 3 µs at a 16.7 ps maximum step, with the three corners
running side by side on 8 cores. The slow and fast corners took 822 s and 888 s. The whole
sign-off run took 20 minutes of wall time, and the whole `.ci/run` 22 minutes, on a clean
clone with an empty HOME.

| Corner | Band | Lock voltage (preset) | vctrl over the last 16 cycles | Power |
|---|---|---|---|---|
| tt | 1 | 0.991 V | 0.975 to 0.976 V | 4.12 mW |
| ss | 0 | 1.103 V | 1.073 to 1.075 V | 3.68 mW |
| ff | 4 | 1.034 V | 1.026 to 1.027 V | 4.74 mW |

The loop bench first measures the ring's 16 tuning curves at its corner with the bias block
and the divide-by-2 as load, picks the band whose 1200 MHz point lies nearest vctrl =
1.025 V, and presets the filter to that voltage. The reference enters through a two-inverter
driver on its own supply, so the power is that of the PLL alone, output spine included.

### Ring and band plan

The ring's current is a fixed 70 µA mirrored from the bias plus the current of a
degenerated nfet_01v8_lvt whose gate is vctrl (Gm about 74 µS). Each stage node carries the
same binary bank of cap_mim_m3_1 units (8.9 fF a unit; 1, 2, 4 and 8 units), switched by
nfet_01v8 devices. The bank was sized from the ring's slow and fast factors, measured on its
first schematic as the frequency at the corner over that at typical, same band and vctrl:

| Factor | Code 0 | Code 15 |
|---|---|---|
| Slow (ss_125C_1v71), first schematic, vctrl 1.025 V | 0.87 | 0.78 |
| Fast (ff_n40C_1v89), first schematic, vctrl 1.025 V | 1.20 | 1.36 |
| Slow, final schematic with the bias block, code 0 at 1.25 V and code 15 at 0.80 V | 0.83 | 0.75 |
| Fast, final schematic with the bias block, same points | 1.27 | 1.42 |

The ring is fed from the bias block, which tracks 1/R of res_high_po and so widens the spread
beyond the ring's own. The bank spans about 4:1 at typical, 391 to 1544 MHz, which keeps 7.3 %
of margin below 600 MHz at the fast corner and 6.3 % above 1200 MHz at the slow one. Kvco/f
is about 0.49 /V at typical, the same within 4 % in every band, 0.38 to 0.40 /V at the slow
corner and 0.57 to 0.59 /V at the fast one (ring bench with an ideal reference, before the
last bank change). At typical, 1200 MHz lies in band 1 near vctrl = 0.98 V.

| Corner | Lowest frequency (band 15, 0.80 V) | Highest frequency (band 0, 1.25 V) | Least overlap of adjacent bands |
|---|---|---|---|
| tt | 390.9 MHz | 1544.0 MHz | 43.9 % |
| ss | 294.6 MHz | 1275.4 MHz | 28.7 % |
| ff | 555.9 MHz | 1957.1 MHz | 54.3 % |

These figures come from the `vco` bench (schematic, with the bias block) in the sign-off run
named under Results. The corner crossings ss at −40 °C and ff at 125 °C, both at 1.71 V,
missed at 1198.8 MHz and 614.3 MHz in plain ngspice runs outside CI, before the bank change
and with an ideal reference. They were not run again and stand in the pending list.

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
