# Numira control logic synthesis check
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read the library cells as black boxes
read_liberty -lib $liberty
read_verilog -sv {*}[lsort [glob rtl/numira_*.sv]]

# Synthesise and map
synth -top numira_ctrl -flatten
select -assert-none {t:$_DLATCH_*} {t:$dlatch} {t:$_SR_*}
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Check for latches and the kept delay cells
select -assert-none t:sky130_fd_sc_hd__dlxtp_* t:sky130_fd_sc_hd__dlxtn_* t:sky130_fd_sc_hd__dlxbp_*
select -assert-count 2 t:sky130_fd_sc_hd__dlygate4sd3_1
select -assert-count 2 t:sky130_fd_sc_hd__dlygate4sd2_1
check -assert
stat -liberty $liberty
