* Numira PFD, behavioural
.subckt numira_pfd vdd vss enable ref fb up upb dn dnb up_sense dn_sense
aref [ref fb enable] [refd fbd end] pfd_adc
ahigh high pfd_high
aupff high refd nset rst upq upqb pfd_ff
adnff high fbd nset rst dnq dnqb pfd_ff
anset nset pfd_low
aboth [upq dnq] both pfd_and
aoff end endb pfd_inv
arst [both endb] rst pfd_or
aout [upq upqb dnq dnqb upq dnq] [up upb dn dnb up_sense dn_sense] pfd_dac
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model pfd_and d_and(rise_delay=150p fall_delay=20p)
.model pfd_inv d_inverter(rise_delay=20p fall_delay=20p)
.model pfd_or d_or(rise_delay=20p fall_delay=20p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends numira_pfd
