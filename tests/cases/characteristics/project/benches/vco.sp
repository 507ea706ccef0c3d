* ring oscillator test deck
vsup vdd 0 {vdd}
xbias vdd 0 vdd nbias_cp nbias_ring pbias_ring vmid numira_bias
xvco vdd 0 run 0 vctrl nbias_ring pbias_ring vmid band0 band1 band2 band3 out numira_vco
.end
