* Numira batch runner case, a control line that reads a missing vector
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
op
let ratio = v(nowhere)
echo done
.endc
.end
