* Numira ring VCO
.subckt numira_vco vdd vss run vctrl nbias_ring vmid band0 band1 band2 band3 out

* fixed ring current
xfix1 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the bias mirror, 7 x 10 uA, long and large for low noise
xfix2 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfix3 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfix4 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfix5 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfix6 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfix7 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* control transconductor
* The pair compares vctrl with vmid, so the lvt threshold cancels and the current at vmid is
* 4 tail units, set by the bias alone. Each side has its own tail, so the degeneration carries no
* current at balance and costs no headroom at 0.80 V.
xtaila1 srca nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 x 10 uA a side
xtaila2 srca nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtaila3 srca nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtaila4 srca nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailb1 srcb nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailb2 srcb nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailb3 srcb nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailb4 srcb nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgma1 psum vctrl srca vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide lvt, near weak inversion, large area for flicker noise
xgma2 psum vctrl srca vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgma3 psum vctrl srca vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgma4 psum vctrl srca vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgmb1 vdd vmid srcb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgmb2 vdd vmid srcb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgmb3 vdd vmid srcb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgmb4 vdd vmid srcb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdeg srca srcb vss sky130_fd_pr__res_high_po w=0.69 l=16 $ about 8 kohm, Kvco/f near 0.58 /V

* current sum
* The sum and the ring source are wide-swing cascode mirrors. The cascodes hold both mirror
* devices at the same drain voltage, so the ring current no longer follows the supply or the
* ring swing through the mirror's output resistance.
xsum1 sumcas1 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide lvt, low Vsg keeps the pair saturated at 1.25 V and 1.71 V
xsumcas1 psum pcas sumcas1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, same width
xsum2 sumcas2 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsumcas2 psum pcas sumcas2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsum3 sumcas3 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsumcas3 psum pcas sumcas3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsum4 sumcas4 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsumcas4 psum pcas sumcas4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
xpcas1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tenth the unit W/L a leg, leaves the mirror devices about 0.25 V
xpcas2 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas3 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Six bias units hold pcas against the ring's start, which pulls it through the cascodes'
* gate-drain capacitance, so the ring current settles within a few ns.
xpcasn1 pcas nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn2 pcas nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn3 pcas nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn4 pcas nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn5 pcas nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn6 pcas nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ring current source
xsrc1 srccas1 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.75 x the sum
xsrccas1 ringtop pcas srccas1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc2 srccas2 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas2 ringtop pcas srccas2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc3 srccas3 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas3 ringtop pcas srccas3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc4 srccas4 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas4 ringtop pcas srccas4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc5 srccas5 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas5 ringtop pcas srccas5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc6 srccas6 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas6 ringtop pcas srccas6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc7 srccas7 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas7 ringtop pcas srccas7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc8 srccas8 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas8 ringtop pcas srccas8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc9 srccas9 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas9 ringtop pcas srccas9 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc10 srccas10 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas10 ringtop pcas srccas10 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrc11 srccas11 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrccas11 ringtop pcas srccas11 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ring current sink
xleg1 nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of the sum
xleg2 nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsum nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode, about 0.25 V overdrive
* Size the sink 1.6 times the source, so that the source alone sets the current.
* The sink only centres the ring between the rails.
xsink1 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4.5 x the sum
xsink2 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink5 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink6 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink7 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink8 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink9 ringbot nsum vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ring stages
* Stage 1 is a NAND with run. Stages 2 and 3 carry the same devices tied on or off
* to keep the three stages loaded alike.
* stage 1
xp1_1 n1 n3 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length for speed
xp1_2 n1 n3 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_3 n1 n3 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_4 n1 n3 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_1 n1 n3 nrun1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for speed at ss 1.71 V
xn1_2 n1 n3 nrun1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_1 nrun1 run ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series run switch, wide to add little delay
xr1_2 nrun1 run ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_3 nrun1 run ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu1 n1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stage high while stopped
* stage 2
xp2_1 n2 n1 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length for speed
xp2_2 n2 n1 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_3 n2 n1 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_4 n2 n1 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_1 n2 n1 nrun2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for speed at ss 1.71 V
xn2_2 n2 n1 nrun2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_1 nrun2 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series run switch, wide to add little delay
xr2_2 nrun2 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_3 nrun2 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stage high while stopped
* stage 3
xp3_1 n3 n2 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length for speed
xp3_2 n3 n2 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_3 n3 n2 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_4 n3 n2 ringtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_1 n3 n2 nrun3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for speed at ss 1.71 V
xn3_2 n3 n2 nrun3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3_1 nrun3 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series run switch, wide to add little delay
xr3_2 nrun3 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3_3 nrun3 vdd ringbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu3 n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stage high while stopped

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
* Each stage node carries the same binary bank of 2.04 x 2.04 um units (about 9.4 fF).
* Switch widths scale with the bit so that every bit has the same RC.
* While a bit is off, a minimum keeper ties its bottom plate to the ring node. The plate then
* follows the node with no DC across the capacitor, so it can neither float nor be pumped up
* by the switch junction, and the keeper adds only its junction to the node.
* bank of stage 1
xc1_0_1 n1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw1_0 bank1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 um per unit, RC near 12 ps
xkeep1_0 bank1_0 bandb0 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds DC only
xc1_1_1 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_1_2 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw1_1 bank1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xkeep1_1 bank1_1 bandb1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_2_1 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_2_2 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_2_3 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_2_4 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw1_2 bank1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkeep1_2 bank1_2 bandb2 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_3_1 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_2 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_3 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_4 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_5 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_6 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_7 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc1_3_8 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw1_3_1 bank1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsw1_3_2 bank1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkeep1_3 bank1_3 bandb3 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank of stage 2
xc2_0_1 n2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw2_0 bank2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xkeep2_0 bank2_0 bandb0 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_1_1 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_1_2 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw2_1 bank2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xkeep2_1 bank2_1 bandb1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_2_1 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_2_2 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_2_3 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_2_4 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw2_2 bank2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkeep2_2 bank2_2 bandb2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_3_1 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_2 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_3 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_4 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_5 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_6 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_7 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc2_3_8 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw2_3_1 bank2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsw2_3_2 bank2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkeep2_3 bank2_3 bandb3 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank of stage 3
xc3_0_1 n3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw3_0 bank3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xkeep3_0 bank3_0 bandb0 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_1_1 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_1_2 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw3_1 bank3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xkeep3_1 bank3_1 bandb1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_2_1 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_2_2 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_2_3 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_2_4 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw3_2 bank3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkeep3_2 bank3_2 bandb2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_3_1 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_2 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_3 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_4 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_5 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_6 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_7 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xc3_3_8 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04
xsw3_3_1 bank3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsw3_3_2 bank3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xkeep3_3 bank3_3 bandb3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* The first inverter is repeated on n1 and n2 as a dummy load.
xbufp1 buf1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the ring
xbufn1 buf1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufp2 buf2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn2 buf2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufp3 buf3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn3 buf3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoutp out buf3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edges into the 10 fF divider input
xoutn out buf3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwn1 n1 vss 5f $ 50 um of met1 and met2 across the bank at 0.1 fF/um
cwn2 n2 vss 5f $ 50 um of met1 and met2 across the bank at 0.1 fF/um
cwn3 n3 vss 5f $ 50 um of met1 and met2 across the bank at 0.1 fF/um
cwsum psum vss 10f $ 100 um of met1 along the mirror gates
cwcas pcas vss 8f $ 80 um of met1 along the cascode gates
cwtop ringtop vss 3f $ 30 um of met1 to the three stages
cwbot ringbot vss 3f $ 30 um of met1 to the three stages
cwout out vss 2f $ 20 um of met1 to the divider

.ends numira_vco
