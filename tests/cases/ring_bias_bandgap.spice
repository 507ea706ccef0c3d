* Ring bias case with a bandgap for vmid
.subckt numira_bias vdd vss enable nbias_cp nbias_ring pbias_ring vmid
xvgs drive reference vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=2
xrref1 reference ref1 vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xrref2 ref1 vss vss sky130_fd_pr__res_high_po w=0.69 l=26.3
xbg_q1 vss vss bg_a sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q24_1 vss vss bg_e sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_r2 bg_b bg_e vss sky130_fd_pr__res_high_po w=0.69 l=80
xbg_r1a1 bg_a bg_a1 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1a2 bg_a1 vss vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1b1 bg_b bg_b1 vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_r1b2 bg_b1 vss vss sky130_fd_pr__res_high_po w=0.69 l=107
xbg_rmid1 vmid bg_mid1 vss sky130_fd_pr__res_high_po w=0.69 l=44.2
xbg_rmid2 bg_mid1 vss vss sky130_fd_pr__res_high_po w=0.69 l=44.2
cwreference reference vss 5f
.ends
