* hd nand3_1 state 011 at tt, 125 C, 1.8 V, from the netlist file given: one plain operating point
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-18 abstol=1e-15 reltol=1e-6 itl1=500
.temp 125

X1 A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA A 0 0
VB B 0 1.8
VC C 0 1.8

.control
op
* total supply current, VPWR and VPB
let i_supply = -(i(vpwr) + i(vpb))
print i_supply
.endc
.end
