* hd nand3_1 pin A at side x11, tt, 25 C, 1.8 V: small-signal capacitance averaged over the swing
.lib "${models}" tt
.include "${netlist}"
.option gmin=1e-18 abstol=1e-15 reltol=1e-6
.temp 25

X1 A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3_1
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA A 0 dc 0 ac 1
VB B 0 1.8
VC C 0 1.8

.control
* low enough that every inner node follows
let frequency = 100
let levels = 37
let step = 1.8 / (levels - 1)
let area = 0
let previous = 0
let n = 0
while n < levels
  let level = n * step
  alter va dc = $$&level
  ac lin 1 $$&frequency $$&frequency
  let capacitance = -imag(i(va)) / (2 * pi * frequency)
  set value = "$$&capacitance"
  destroy all
  if n > 0
    let area = area + ($$value + previous) / 2 * step
  end
  let previous = $$value
  let n = n + 1
end

* charge over swing
let c = area / 1.8
print n c
.endc
.end
