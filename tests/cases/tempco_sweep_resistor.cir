temperature sweeps up and down from 25 C and a wake at 27 C of ideal resistors
I1 0 out dc 1m
R1 out 0 1.2k tc1=1e-5 tc2=2e-7
C1 out 0 1n
I2 0 mid dc 1m
R2 mid 0 1k tc1=1e-3

.control
set num_threads=1
set filetype=binary
dc temp 25 125 5
let vref = v(out)
let d1_d2 = v(out) - v(mid)
write tempco_up.raw vref d1_d2
dc temp 25 -40 -5
let vref = v(out)
let d1_d2 = v(out) - v(mid)
write tempco_down.raw vref d1_d2
option temp = 27
tran 1u 20u
let vref = v(out)
write tempco_wake.raw vref
.endc
.end
