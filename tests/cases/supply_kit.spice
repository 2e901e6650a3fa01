* kit pairs for the supply raw file, one pair of each group
.subckt resonator inp inn outp outn vtail vdd vss
* forward pair: gates on node A, drains on node B, one listed source first as Magic may write it
XMfwd_p bn outp tf vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMfwd_n tf outn bp vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMfwd_tail tf vtail vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 m=1
* feedback pair: gates on node B, drains on node A
XMfb_p outp bp tb vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMfb_n outn bn tb vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMfb_tail vss vtail tb vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 m=1
* input pair
XMin_p outp inp ti vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
XMin_n outn inn ti vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
XMin_tail ti vtail vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
* cross-coupled pair
XMnc_p outp outn tn vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMnc_n outn outp tn vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMnc_tail tn vtail vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
Rbp vdd bp 100k
Rbn vdd bn 110k
.ends

xdut inp inn outp outn vtail vdd 0 resonator
Vdd vdd 0 1.8
Vtail vtail 0 0.75
Vinp inp 0 1.25
Vinn inn 0 1.15
Rp vdd outp 20k
Rn vdd outn 22k
.option savecurrents
.control
set filetype=ascii
op
let id_fwd = @m.xdut.xmfwd_tail.msky130_fd_pr__nfet_01v8[id]
let id_fb = @m.xdut.xmfb_tail.msky130_fd_pr__nfet_01v8[id]
let id_input = @m.xdut.xmin_tail.msky130_fd_pr__nfet_01v8[id]
let id_nc = @m.xdut.xmnc_tail.msky130_fd_pr__nfet_01v8[id]
let id_fwd_n = @m.xdut.xmfwd_n.msky130_fd_pr__nfet_01v8[id]
let v_fwd = v(xdut.tf)
let v_fb = v(xdut.tb)
let v_input = v(xdut.ti)
let v_nc = v(xdut.tn)
print id_fwd id_fb id_input id_nc id_fwd_n v_fwd v_fb v_input v_nc
* Drop the empty [ib], [ig] and [is] vectors, without which write stops at 'no writable vector found' here
remzerovec
write supply.raw
.endc
.end
