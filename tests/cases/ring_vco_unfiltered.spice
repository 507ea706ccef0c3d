* Ring filter case
.subckt numira_vco vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid out
xrp pbias_ring pmid vss sky130_fd_pr__res_high_po w=0.35 l=50
xrp2 pmid pfilt vss sky130_fd_pr__res_high_po w=0.35 l=50
cwpmid pmid vss 1f
xcp vdd pfilt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
xswp pbias_ring filter_enable pfilt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xrn nbias_ring nfilt vss sky130_fd_pr__res_high_po w=0.35 l=100
xcn vss nfilt vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10
xcm mfilt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xfix fixcas pfilt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5
xfixcas ringtop pcas fixcas vdd sky130_fd_pr__pfet_01v8_lvt w=35
+ l=0.5
xtail src nfilt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xgm psum vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
xgmb vdd mfilt src vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
xsrccas ringtop pcas srccas vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 $ cascode
xp1 n1 n3 ringtop vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp2 n2 n1 ringtop vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp3 n3 n2 ringtop vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
cwtop ringtop vss 5f
.ends numira_vco
