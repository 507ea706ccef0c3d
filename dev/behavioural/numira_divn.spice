* Numira divide-by-M, behavioural, M = 12 only
.subckt numira_divn vdd vss clk rstb m0 m1 m2 m3 out
ain [clk rstb] [clkd rstd] divn_adc
agate [clkd rstd] clkg divn_and
adiv clkg outd divn_fdiv
aout [outd] [out] divn_dac
.model divn_adc adc_bridge(in_low=0.9 in_high=0.9)
.model divn_and d_and(rise_delay=20p fall_delay=20p)
.model divn_fdiv d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=50p fall_delay=50p)
.model divn_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends numira_divn
