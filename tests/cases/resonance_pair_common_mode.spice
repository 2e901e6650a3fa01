* RLC pair, differential 25 MHz Q 30 and common mode 3 MHz Q 5, kicked in common mode
Cp outp 0 10p
Cn outn 0 10p
Lp outp 0 281.4477u
Ln outn 0 281.4477u
Rp outp 0 26.52582k
Rn outn 0 26.52582k
Lx outp outn 8.224122u
Rx outp outn 136.4185k
Ip 0 outp PULSE(0 10m 100n 0.1n 0.1n 1n)
In 0 outn PULSE(0 10m 100n 0.1n 0.1n 1n)
.control
set num_threads=1
tran 1n 3.6u 0 1n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata trim_tran.data vd vc
.endc
.end
