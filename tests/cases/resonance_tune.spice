* tuning sweep of a parallel RLC tank: L by gcode, C by fcode
Vin in 0 DC 0 AC 1
G1 0 out in 0 1m
R1 out 0 28.64789k
L1 out 0 4.052847u
C1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter l1 = 4.052847u
alter c1 = 9p
ac lin 401 15meg 40meg
let gcol = 0 * real(frequency) + 0
let fcol = 0 * real(frequency) + 0
let h = v(out) / v(in)
wrdata tune.data gcol fcol h
set appendwrite
alter l1 = 4.052847u
alter c1 = 10p
ac lin 401 15meg 40meg
let gcol = 0 * real(frequency) + 0
let fcol = 0 * real(frequency) + 1
let h = v(out) / v(in)
wrdata tune.data gcol fcol h
alter l1 = 4.052847u
alter c1 = 16p
ac lin 401 15meg 40meg
let gcol = 0 * real(frequency) + 0
let fcol = 0 * real(frequency) + 2
let h = v(out) / v(in)
wrdata tune.data gcol fcol h
alter l1 = 2.5u
alter c1 = 9p
ac lin 401 15meg 40meg
let gcol = 0 * real(frequency) + 1
let fcol = 0 * real(frequency) + 0
let h = v(out) / v(in)
wrdata tune.data gcol fcol h
alter l1 = 2.5u
alter c1 = 10p
ac lin 401 15meg 40meg
let gcol = 0 * real(frequency) + 1
let fcol = 0 * real(frequency) + 1
let h = v(out) / v(in)
wrdata tune.data gcol fcol h
alter l1 = 2.5u
alter c1 = 16p
ac lin 401 15meg 40meg
let gcol = 0 * real(frequency) + 1
let fcol = 0 * real(frequency) + 2
let h = v(out) / v(in)
wrdata tune.data gcol fcol h
.endc
.end
