cd @ROOT@/build/signoff/numira_pfdcp/spec/pfdcp/ff_n40C_1v89 && stdbuf -oL ngspice -b @ROOT@/build/signoff/numira_pfdcp/spec/pfdcp/ff_n40C_1v89/run.sp
