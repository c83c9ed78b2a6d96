* three hd nand3_1 nfets (w 0.65, l 0.15) in series, every gate at 0 V, at tt, 125 C, 1.8 V
.lib "${models}" tt
.option gmin=1e-18 abstol=1e-15 reltol=1e-6
.temp 125

Xtop D 0 M1 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xmiddle M1 0 M2 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xbottom M2 0 S 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
VD D 0 1.8
VS S 0 0

.control
op
* channel current, out at the bottom source
let i_stack = i(vs)
print i_stack
print v(m1) v(m2)
.endc
.end
