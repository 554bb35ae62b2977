* made-up netlist around a short ota: one sense device on each output, other uses of the outputs
.subckt load a b vss
XM1 a outp b vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends load

.subckt ota inp inn outp outn code4 code3 code2 code1 code0 tsel vcm bn bp cn cp vdd
+ vss
* outp and outn on a gate only in the two sense devices below
XMIP foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 m=1
XMIN foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 m=1
XMPP outp cp foldp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1 m=1
XMPN outn cp foldn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1 m=1
XSENSEP vdd outp dsp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
+ m=1
XREFP cmd vcm dsp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
M7 dsn OUTN vdd vss sky130_fd_pr__nfet_01v8_lvt l=1 w=1
XREFN cmd vcm dsn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
XR1 outp mid vss sky130_fd_pr__res_high_po_0p35 l=40
C1 outp outn 2f
C2 outn vss 1.5f
XL1 outp outn vss load
.ends ota

.subckt ota_other outp outn vss
XM2 vss outp outn vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ota_other
