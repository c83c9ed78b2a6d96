* hd nand3_1 state 111 at tt, 25 C, 1.8 V: one plain operating point
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-18 abstol=1e-15 reltol=1e-6
.temp 25

X1 A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA A 0 1.8
VB B 0 1.8
VC C 0 1.8

.control
op
* power of every source
let p = -(v(vpwr)*i(vpwr) + v(vpb)*i(vpb) + v(a)*i(va) + v(b)*i(vb) + v(c)*i(vc))
print p
.endc
.end
