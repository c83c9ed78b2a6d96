* hd einvp_1 pin Z at side 00x (TE low, driver off), tt, 25 C, 1.8 V: small-signal capacitance averaged over the swing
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
VZ Z 0 dc 0 ac 1

.control
* The node between the two pfets follows Z near 0.5 V only through the subthreshold current of
* the pfet gated by A; at 1 MHz it lags and the average reads 4% low, from 100 Hz down it holds.
let frequency = 100
let levels = 37
let step = 1.8 / (levels - 1)
let area = 0
let previous = 0
let n = 0
while n < levels
  let level = n * step
  alter vz dc = $$&level
  ac lin 1 $$&frequency $$&frequency
  let capacitance = -imag(i(vz)) / (2 * pi * frequency)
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
