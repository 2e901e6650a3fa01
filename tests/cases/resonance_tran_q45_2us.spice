* ring-down of a parallel RLC tank, Q 45 at 25 MHz, 2 us after the kick, with an RC common mode
R1 out 0 28.64789k
L1 out 0 4.052847u
C1 out 0 10p
Ikick 0 out PULSE(0 1m 100n 0.1n 0.1n 1n)
Rcm cm 0 10k
Ccm cm 0 50p
Icm 0 cm PULSE(0 1m 100n 0.1n 0.1n 1n)
.control
set num_threads=1
tran 1n 2.1u 0 1n
let vd = v(out)
let vc = v(cm)
set wr_singlescale
set wr_vecnames
wrdata trim_tran.data vd vc
.endc
.end
