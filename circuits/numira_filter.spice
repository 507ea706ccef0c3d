* Numira loop filter
.subckt numira_filter vctrl vss

* R1
* 1.41/46.6: 11.0 kohm at tt, wide strip for matching and low 1/f noise
xr1 vctrl nzero vss sky130_fd_pr__res_high_po w=1.41 l=46.6

* C1, twelve 2 pF units
* 31.5 x 31.5: 2.0 pF a unit, the same unit as C2 so that C2 = C1/12 tracks
xc1a nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1b nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1c nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1d nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1e nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1f nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1g nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1h nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1i nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1j nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1k nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1l nzero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* C2, one unit
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads
* 150 um of met2 from the pump and to the ring, 0.1 fF/um
cwvctrl vctrl vss 15f
* 300 um of met3 strap along the C1 array, 0.1 fF/um
cwzero nzero vss 30f
.ends numira_filter
