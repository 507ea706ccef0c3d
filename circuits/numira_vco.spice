* Numira ring VCO
.subckt numira_vco vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out

* filter enable complement
xfilter_p filter_b filter_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic sizes, drives the bypass gates only
xfilter_n filter_b filter_enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias line filters
* Each line the ring current uses is low-passed at about 6 to 13 kHz at the devices it feeds, far below
* the loop bandwidth. The resistors and capacitors are sized from the resistors' own noise.
* While filter_enable is low a switch shorts each resistor, so the lines settle within the bias
* step and a restart after standby sees no slow tail. The pfet line's capacitor returns to vdd
* and the nfet lines' to vss, so a supply step moves gate and source together.
xrpbias pbias_ring pfilt vss sky130_fd_pr__res_high_po w=0.35 l=1200 $ about 1.2 Mohm, 26 us with the line's 22 pF, three times the old length because this line's resistor set most of the filters' jitter
xcpbias vdd pfilt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=20 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ MOS capacitor, about 15 pF beside the 7 pF of the fixed units' gates, small enough to settle in the bias step
xbypass_p pbias_ring filter_enable pfilt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, with its dummies opens with under 100 ppm of frequency step
xdummy_p pfilt filter_b pfilt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy, takes up the switch's charge on the filtered side
* The line sits near mid-supply at ss and -40 C, where a lone pfet barely conducts, so the
* bypass is an lvt transmission gate.
xbypass_pn pbias_ring filter_b pfilt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gate with the pfet, 5.4 kohm together at ss and -40 C
xdummy_pn pfilt filter_enable pfilt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
xrnbias nbias_ring nfilt vss sky130_fd_pr__res_high_po w=0.35 l=270 $ about 270 kohm, 12 us with the line's 44 pF
xcnbias vss nfilt vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58 $ MOS capacitor, about 29 pF beside the tails' 14 pF, lvt so it stays inverted at 0.7 V
xbypass_n nbias_ring filter_b nfilt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.5 kohm at ss and -40 C, so the 44 pF line settles within the bias step
xdummy_n nfilt filter_enable nfilt vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half-size dummy
* vmid is a 43 kohm node from the bias's bandgap, so its filter is a small capacitor behind a
* large resistor, with the nbias line's time constant.
xrvmid vmid mfilt vss sky130_fd_pr__res_high_po w=0.35 l=3500 $ about 3.5 Mohm, 12 us with the 3.4 pF at mfilt
xcvmid mfilt vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ about 2.9 pF beside the pair's 0.5 pF, so the swing of vctrl couples less into mfilt through the pair
xbypass_mn vmid filter_b mfilt vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt transmission gate, on at 1.02 V at every corner
xbypass_mp vmid filter_enable mfilt vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdummy_mn mfilt filter_enable mfilt vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummies
xdummy_mp mfilt filter_b mfilt vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed ring current
* I0 comes from the filtered pbias line through one mirror step, straight into ringtop.
xfix fixcas pfilt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=467 l=0.7 ad=135.43 as=135.43 pd=934.58 ps=934.58 $ 12 x the pbias diode, about 480 uA, twice the minimum length, small gate charge
xfixcas ringtop pcas fixcas vdd sky130_fd_pr__pfet_01v8_lvt w=350 l=0.5 ad=101.5 as=101.5 pd=700.58 ps=700.58 $ cascode, density of the source's cascode

* control transconductor
* The pair compares vctrl with the filtered vmid, so the lvt threshold cancels and the current at
* vmid is the tail's, set by the bias alone. Each side has its own tail, so the degeneration
* carries no current at balance and costs no headroom at 0.80 V.
xtaila srca nfilt vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 5 x the nbias diode's W/L, 200 uA a side, L = 4 for flicker noise
xtailb srcb nfilt vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.58 ps=640.58
xgma psum vctrl srca vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ wide lvt, near weak inversion, large area for flicker noise
xgmb vdd mfilt srcb vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xrdeg srca srcb vss sky130_fd_pr__res_high_po w=1.38 l=5.67 $ about 1.6 kohm, Kvco/f 0.5 to 0.6 /V

* current sum
* The sum and the ring source are wide-swing cascode mirrors. The cascodes hold both mirror
* devices at the same drain voltage, so the ring current does not follow the supply or the
* ring swing through the mirror's output resistance.
xsum sumcas psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=219 l=1 ad=63.51 as=63.51 pd=438.58 ps=438.58 $ wide lvt, stays saturated up to the 320 uA that the pair gives at 1.25 V
xsumcas psum pcas sumcas vdd sky130_fd_pr__pfet_01v8_lvt w=146 l=0.5 ad=42.34 as=42.34 pd=292.58 ps=292.58 $ cascode, density of the source's cascode at balance

* cascode bias
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ leaves the mirror devices about 0.28 V, for the sum at the top of the range
* The bias sink holds pcas against the ring's start, which pulls it through the cascodes'
* gate-drain capacitance, so the ring current settles within a few ns.
xpcasn pcas nfilt vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 200 uA from the filtered line, so the bias core's noise stays off the cascodes

* ring current source
xsrc srccas psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ 1.37 x the sum, a low ratio keeps the sum's and the pair's noise small
xsrccas ringtop pcas srccas vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* ring current sink
* The sink copies both parts of the source and runs 2.5 times it, so that the source alone
* sets the current. The sink only centres the ring between the rails.
xlegfix nsum pfilt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=93 l=0.7 ad=26.97 as=26.97 pd=186.58 ps=186.58 $ a fifth of the fixed unit
xlegsum nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a fifth of the source
xnsum nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ diode, about 0.2 V overdrive, long for flicker noise
xsink ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=600 l=1 ad=174 as=174 pd=1200.58 ps=1200.58 $ 12.5 x the diode, about 2.5 x the source, so ringbot stays low at ff and 125 C
xcbot ringbot vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds ringbot against the stages' current pulses

* ring park
* While the ring is stopped with its filters bypassed, the park switch carries the source
* current, so the fixed and source units stay saturated and a restart does not step the pbias
* line through their gate charge. The chip stops the ring only with filter_enable low.
xparkp1 parkmid run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic sizes, a NOR of run and filter_enable
xparkp2 park_on filter_enable parkmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkn1 park_on run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkn2 park_on filter_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark ringtop park_on ringbot vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds ringtop well under its running level at every corner

* ring stages
* Stage 1 is a NAND with run. Stages 2 and 3 carry the same devices tied on or off
* to keep the three stages loaded alike.
* stage 1
xp1 n1 n3 ringtop vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ minimum length for speed
xn1 n1 n3 nrun1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for speed at ss 1.71 V
xr1 nrun1 run ringbot vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series run switch, wide to add little delay
xpu1 n1 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stage high while stopped
* stage 2
xp2 n2 n1 ringtop vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn2 n2 n1 nrun2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr2 nrun2 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpu2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3
xp3 n3 n2 ringtop vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn3 n3 n2 nrun3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr3 nrun3 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpu3 n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bit complements
* minimum logic sizes, they drive only the plate keepers
xbandp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbandn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbandp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbandn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbandp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbandn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbandp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbandn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band capacitors
* Each stage node carries the same binary bank. Bit 0 is one 3.35 x 3.35 um unit (about 25 fF),
* and each higher bit one capacitor of twice the area, drawn as a common pattern of units.
* Switch widths scale with the bit so that every bit has the same RC.
* While a bit is off, a minimum keeper ties its bottom plate to the ring node. The plate then
* follows the node with no DC across the capacitor, so it can neither float nor be pumped up
* by the switch junction, and the keeper adds only its junction to the node.
* fixed node loads
xcfix1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ fixed load, sets band 0 with the narrower stages
xcfix2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfix3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* bank of stage 1
xc1_0 n1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=3.354 l=3.354 $ one unit
xsw1_0 bank1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um per unit, RC near 12 ps
xkeep1_0 bank1_0 bandb0 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds DC only
xc1_1 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=3.354 l=6.858 $ 2 units
xsw1_1 bank1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xkeep1_1 bank1_1 bandb1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_2 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=6.858 l=6.858 $ 4 units
xsw1_2 bank1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkeep1_2 bank1_2 bandb2 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_3 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=6.858 l=13.866 $ 8 units
xsw1_3 bank1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xkeep1_3 bank1_3 bandb3 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank of stage 2
xc2_0 n2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=3.354 l=3.354
xsw2_0 bank2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xkeep2_0 bank2_0 bandb0 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_1 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=3.354 l=6.858
xsw2_1 bank2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xkeep2_1 bank2_1 bandb1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_2 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=6.858 l=6.858
xsw2_2 bank2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkeep2_2 bank2_2 bandb2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_3 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=6.858 l=13.866
xsw2_3 bank2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xkeep2_3 bank2_3 bandb3 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank of stage 3
xc3_0 n3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=3.354 l=3.354
xsw3_0 bank3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xkeep3_0 bank3_0 bandb0 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_1 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=3.354 l=6.858
xsw3_1 bank3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xkeep3_1 bank3_1 bandb1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_2 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=6.858 l=6.858
xsw3_2 bank3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkeep3_2 bank3_2 bandb2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_3 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=6.858 l=13.866
xsw3_3 bank3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xkeep3_3 bank3_3 bandb3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* The ring swings from ringbot (near 0.05 V) to ringtop, which falls to 1.0 V at ff, 125 C and
* high RC, so the first inverter is skewed to switch near 0.7 V rather than at half of vdd.
* Its gates load each ring node no more than the old balanced inverter did. The first inverter is
* repeated on n1 and n2 as a dummy load.
xbufp1 buf1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, still lifts buf3 above 1.6 V on the fastest band
xbufn1 buf1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at 2.4 x the pfet's width, threshold 0.67 to 0.76 V at every corner
xbufp2 buf2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn2 buf2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp3 buf3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn3 buf3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp out buf3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edges into the 10 fF divider input
xoutn out buf3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwn1 n1 vss 8f $ 80 um of met1 and met2 across the bank at 0.1 fF/um
cwn2 n2 vss 8f $ 80 um of met1 and met2 across the bank at 0.1 fF/um
cwn3 n3 vss 8f $ 80 um of met1 and met2 across the bank at 0.1 fF/um
cwsum psum vss 10f $ 100 um of met1 along the mirror gates
cwcas pcas vss 15f $ 150 um of met1 along the cascode gates
cwtop ringtop vss 5f $ 50 um of met1 to the three stages
cwbot ringbot vss 5f $ 50 um of met1 to the three stages
cwpfilt pfilt vss 10f $ 100 um of met1 along the fixed unit's gate
cwnfilt nfilt vss 4f $ 40 um of met1 to the tails
cwmfilt mfilt vss 2f $ 20 um of met1 to the pair
cwout out vss 2f $ 20 um of met1 to the divider

.ends numira_vco
