* hd mux2i_1 state 100 at tt, 25 C, 1.8 V: one plain operating point
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-18 abstol=1e-15 reltol=1e-6
.temp 25

X1 A0 A1 S VGND VNB VPB VPWR Y sky130_fd_sc_hd__mux2i_1
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA0 A0 0 1.8
VA1 A1 0 0
VS S 0 0

.control
op
* power of every source
let p = -(v(vpwr)*i(vpwr) + v(vpb)*i(vpb) + v(a0)*i(va0) + v(a1)*i(va1) + v(s)*i(vs))
print p
.endc
.end
