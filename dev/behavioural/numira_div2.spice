* Numira divide-by-2, behavioural
.subckt numira_div2 vdd vss clk out outb
aclk [clk] [clkd] div2_adc
ahigh high div2_high
atff high clkd low low q qb div2_tff
alow low div2_low
aout [q qb] [out outb] div2_dac
.model div2_adc adc_bridge(in_low=0.9 in_high=0.9)
.model div2_high d_pullup
.model div2_low d_pulldown
.model div2_tff d_tff(clk_delay=30p rise_delay=30p fall_delay=30p)
.model div2_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends numira_div2
