* hd nand2_1 at tt, 25 C, 1.8 V, 20 fF on Y: one single-input edge and one zero-skew two-input edge, written
* apart from the MIS template and measured by .meas
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-18 abstol=1e-15 reltol=1e-6 itl1=500
.temp 25

* A FALLS ALONE WITH B HIGH: 53.1329 ps between 20 and 80%, so 88.5548 ps from rail to rail
X1 A1 B1 0 0 PB1 PWR1 Y1 sky130_fd_sc_hd__nand2_1
VPWR1 PWR1 0 1.8
VPB1 PB1 0 1.8
VA1 A1 0 pwl(0 1.8 100p 1.8 188.5548p 0)
VB1 B1 0 1.8
C1 Y1 0 20f

* A AND B FALL TOGETHER
X2 A2 B2 0 0 PB2 PWR2 Y2 sky130_fd_sc_hd__nand2_1
VPWR2 PWR2 0 1.8
VPB2 PB2 0 1.8
VA2 A2 0 pwl(0 1.8 100p 1.8 188.5548p 0)
VB2 B2 0 pwl(0 1.8 100p 1.8 188.5548p 0)
C2 Y2 0 20f

.tran 1p 3n 0 1p
.meas tran single_delay TRIG v(A1) VAL=0.9 FALL=1 TARG v(Y1) VAL=0.9 RISE=1
.meas tran mis_delay TRIG v(A2) VAL=0.9 FALL=1 TARG v(Y2) VAL=0.9 RISE=1
.meas tran single_slew TRIG v(Y1) VAL=0.36 RISE=1 TARG v(Y1) VAL=1.44 RISE=1
.end
