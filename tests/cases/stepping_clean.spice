* operating point of a diode string, solved by Newton's method alone
V1 a 0 1.8
R1 a b 10k
D1 b c dmod
D2 c 0 dmod
.model dmod d is=1e-14
.control
op
print v(b)
op
print v(c)
.endc
.end
