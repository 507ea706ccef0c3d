* Numira output buffer, behavioural
.subckt numira_outbuf vdd vss in out
bdrive drive vss v = 0.9*(1+tanh(10*(v(in)-0.9)))
rdrive drive out 50
.ends numira_outbuf
