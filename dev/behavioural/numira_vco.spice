* Numira ring VCO, behavioural
.subckt numira_vco vdd vss run filter_enable vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out
bcode code vss v = (v(band0)>0.9) + 2*(v(band1)>0.9) + 4*(v(band2)>0.9) + 8*(v(band3)>0.9)
bfreq vss phase i = 1.8e9/(1+0.2*v(code))*(1+0.45*(v(vctrl)-v(vmid)))*(v(run)>0.9)
cphase phase vss 1
bout out vss v = 0.9*(1+tanh(20*sin(2*pi*v(phase))))
.ic v(phase)=0
* the filtered bias nodes that the fit's start-up bench reads
rpfilt pbias_ring pfilt 1k
rnfilt nbias_ring nfilt 1k
rmfilt vmid mfilt 1k
.ends numira_vco
