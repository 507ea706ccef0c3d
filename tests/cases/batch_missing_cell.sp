* Numira batch runner case, an instance of a missing subcircuit
v1 a 0 1
x1 a 0 numira_missing
.control
set num_threads=1
op
.endc
.end
