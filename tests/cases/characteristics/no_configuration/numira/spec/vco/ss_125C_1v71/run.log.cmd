cd @ROOT@/build/signoff/numira/spec/vco/ss_125C_1v71 && stdbuf -oL ngspice -b @ROOT@/build/signoff/numira/spec/vco/ss_125C_1v71/run.sp
