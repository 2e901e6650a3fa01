* hand resonator for the supply figures, hierarchical
.subckt slice inp inn outp outn vtail enable vdd vss
XMpair_p outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMpair_n outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMtail tail vtail vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 mult=1 m=1
XMpark tail enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
.ends

.subckt gyrator inp inn outp outn vtail gcode[1] gcode[0] vdd vss
xslice0 inp inn outp outn vtail gcode[0] vdd vss slice
xslice1 inp inn outp outn vtail gcode[1] vdd vss slice
.ends

.subckt input_stage inp inn outp outn vtail vss
XMpair_p1 outp inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
XMpair_p2 outp inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
XMpair_n1 outn inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
XMpair_n2 outn inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
* a dummy finger, drain and source on one output
XMdummy outp inp outp vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=1
XMtail tail vtail vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends

.subckt cross_pair outp outn qbias vss
XMpair_p outp outn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMpair_n outn outp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMtail tail qbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
.ends

.subckt resonator inp inn outp outn gcode[1] gcode[0] vtg vti qb vdd vss
xfwd outp outn bn bp vtg gcode[1] gcode[0] vdd vss gyrator
xfb bp bn outp outn vtg gcode[1] gcode[0] vdd vss gyrator
xin inp inn outp outn vti vss input_stage
xnc outp outn qb vss cross_pair
Ccouple bp bn 10f
.ends
