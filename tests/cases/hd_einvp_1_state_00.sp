* hd einvp_1 state 00 at tt, 25 C, 1.8 V: TE low, Z left floating, one plain operating point
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-18 abstol=1e-15 reltol=1e-6
.temp 25

X1 A TE VGND VNB VPB VPWR Z sky130_fd_sc_hd__einvp_1
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA A 0 0
VTE TE 0 0

.control
op
* power of every source
let p = -(v(vpwr)*i(vpwr) + v(vpb)*i(vpb) + v(a)*i(va) + v(te)*i(vte))
print p v(z)
.endc
.end
