cd @ROOT@/build/signoff/numira/spec/vco/ff_n40C_1v89 && stdbuf -oL ngspice -b @ROOT@/build/signoff/numira/spec/vco/ff_n40C_1v89/run.sp
