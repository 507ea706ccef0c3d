* Numira ring VCO
.subckt numira_vco vdd vss run vctrl nbias_ring band0 band1 band2 band3 out

* fixed ring current
xfix1 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the bias mirror, 7 x 10 uA
xfix2 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix3 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix4 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix5 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix6 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix7 psum nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control transconductor
* The degeneration sets Gm near 75 uS, or Gm/I near 0.7 /V. The frequency follows about the
* 0.7 power of the current, so Kvco/f comes out near 0.5 /V.
xgm1 psum vctrl gmsrc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, near weak inversion, still on at 0.80 V ff -40 C
xgm2 psum vctrl gmsrc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdeg gmsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=19 $ about 9 kohm

* sum and ring current source
xsum1 psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide lvt diode, low Vsg keeps xgm saturated at 1.25 V ss 1.71 V
xsum2 psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsum3 psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsum4 psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc1 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.75 x the sum, long channel for flicker noise
xsrc2 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc3 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc4 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc5 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc6 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc7 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc8 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc9 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc10 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrc11 ringtop psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ring current sink
xleg1 nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of the sum
xleg2 nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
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

* band capacitors
* Each stage node carries the same binary bank of 1.98 x 1.98 um units (about 8.9 fF).
* Switch widths scale with the bit so that every bit has the same RC.
* bank of stage 1
xc1_0_1 n1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw1_0 bank1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 um per unit, RC near 12 ps
xc1_1_1 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_1_2 n1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw1_1 bank1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xc1_2_1 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_2_2 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_2_3 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_2_4 n1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw1_2 bank1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xc1_3_1 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_2 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_3 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_4 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_5 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_6 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_7 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc1_3_8 n1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw1_3_1 bank1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 0.9 um per unit, RC near 12 ps
xsw1_3_2 bank1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* bank of stage 2
xc2_0_1 n2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw2_0 bank2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 um per unit, RC near 12 ps
xc2_1_1 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_1_2 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw2_1 bank2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xc2_2_1 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_2_2 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_2_3 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_2_4 n2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw2_2 bank2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xc2_3_1 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_2 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_3 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_4 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_5 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_6 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_7 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc2_3_8 n2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw2_3_1 bank2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 0.9 um per unit, RC near 12 ps
xsw2_3_2 bank2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* bank of stage 3
xc3_0_1 n3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw3_0 bank3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 um per unit, RC near 12 ps
xc3_1_1 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_1_2 n3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw3_1 bank3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xc3_2_1 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_2_2 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_2_3 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_2_4 n3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw3_2 bank3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xc3_3_1 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_2 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_3 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_4 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_5 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_6 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_7 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xc3_3_8 n3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xsw3_3_1 bank3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 0.9 um per unit, RC near 12 ps
xsw3_3_2 bank3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78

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
cwtop ringtop vss 3f $ 30 um of met1 to the three stages
cwbot ringbot vss 3f $ 30 um of met1 to the three stages
cwout out vss 2f $ 20 um of met1 to the divider

.ends numira_vco
