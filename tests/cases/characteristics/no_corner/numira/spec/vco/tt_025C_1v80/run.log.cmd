cd @ROOT@/build/signoff/numira/spec/vco/tt_025C_1v80 && stdbuf -oL ngspice -b @ROOT@/build/signoff/numira/spec/vco/tt_025C_1v80/run.sp
