* parallel RLC tank, Q 30 at 25 MHz, driven by a VCCS
Vin in 0 DC 0 AC 1
G1 0 out in 0 1m
R1 out 0 19.09859k
L1 out 0 4.052847u
C1 out 0 10p
.control
set num_threads=1
ac lin 401 20meg 30meg
let h = v(out) / v(in)
set wr_singlescale
set wr_vecnames
wrdata trim_ac.data h
.endc
.end
