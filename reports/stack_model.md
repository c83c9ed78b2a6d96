# Stack model

The closed-form subthreshold model of "Leakage Power Estimation and Minimization in VLSI Circuits", section 2, is fitted to single-device sweeps at each cell's own device sizes and then predicts every logic and float state of the six cells. Every cell state is left out of the fit, which uses single devices only. Figures from run make stack, 2026-12-20, ngspice-45.

The fit is least squares on the log of the channel current, the drain current less the bulk current, over Vgs from -0.3 V to 0, Vds from 3 vT to VDD and Vsb from 0 to VDD/2. Points under 3 vT of Vds or where the channel carries less than ten times the bulk current are dropped, and a device left with fewer than three Vgs, two Vds or two Vsb values is outside the model's scope at that corner. A state is predicted by solving the network of its off devices for its inner node voltages by KCL (equal current in a series chain, as sections 2.2 to 2.4 split Vds; parallel paths add), with the on devices as shorts and the measured output voltage. The measured figure is the off network's channel current, the smaller of |I(VPWR)| and |I(VGND)|. The depth is the least count of off devices on a path that carries it.

## Error by stack depth

| Library | Corner | Depth | States | Median error | Worst error | Worst state |
|---|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd | ff_100C_1v95 | 1 | 33 | 41.2% | 142.1% | nor3_2 A&!B&!C |
| sky130_fd_sc_hd | ff_100C_1v95 | 2 | 9 | 12.9% | 21.6% | einvp_1 !A&!TE |
| sky130_fd_sc_hd | ff_100C_1v95 | 3 | 1 | 19.7% | 19.7% | nand3_1 !A&!B&!C |
| sky130_fd_sc_hd | tt_100C_1v80 | 1 | 30 | 37.1% | 81.6% | nor3_2 A&!B&!C |
| sky130_fd_sc_hd | tt_100C_1v80 | 2 | 7 | 10.3% | 13.6% | nand3_1 A&!B&!C |
| sky130_fd_sc_hd | tt_100C_1v80 | 3 | 1 | 15.0% | 15.0% | nand3_1 !A&!B&!C |
| sky130_fd_sc_hd | tt_125C_1v80 | 1 | 33 | 23.3% | 61.0% | nand3_1 A&B&!C |
| sky130_fd_sc_hd | tt_125C_1v80 | 2 | 9 | 4.4% | 12.0% | einvp_1 !A&!TE |
| sky130_fd_sc_hd | tt_125C_1v80 | 3 | 2 | 3.5% | 6.7% | nand3_1 !A&!B&!C |
| sky130_fd_sc_hdll | ff_100C_1v95 | 1 | 33 | 20.3% | 61.4% | nand3_1 A&B&!C |
| sky130_fd_sc_hdll | ff_100C_1v95 | 2 | 9 | 15.6% | 19.7% | einvp_1 !A&!TE |
| sky130_fd_sc_hdll | ff_100C_1v95 | 3 | 2 | 13.0% | 23.9% | nand3_1 !A&!B&!C |
| sky130_fd_sc_hdll | tt_100C_1v80 | 1 | 32 | 12.8% | 45.9% | nand3_1 A&B&!C |
| sky130_fd_sc_hdll | tt_100C_1v80 | 2 | 8 | 10.5% | 20.6% | nand3_1 A&!B&!C |
| sky130_fd_sc_hdll | tt_100C_1v80 | 3 | 2 | 12.8% | 25.0% | nand3_1 !A&!B&!C |
| sky130_fd_sc_hdll | tt_125C_1v80 | 1 | 33 | 14.5% | 51.1% | nand3_1 A&B&!C |
| sky130_fd_sc_hdll | tt_125C_1v80 | 2 | 9 | 6.6% | 10.4% | einvp_1 !A&!TE |
| sky130_fd_sc_hdll | tt_125C_1v80 | 3 | 2 | 6.6% | 10.6% | nand3_1 !A&!B&!C |

## Scope

| Library | Corner | States | Predicted | Devices in scope | Devices out of scope (largest channel/bulk) |
|---|---|---:|---:|---|---|
| sky130_fd_sc_hd | ff_100C_1v95 | 44 | 43 | 6 of 6 | none |
| sky130_fd_sc_hd | ss_n40C_1v44 | 44 | 0 | 0 of 6 | hd_sweep_w0p42_l0p15_m1_nfet_01v8 (1.1e-05), hd_sweep_w0p42_l0p15_m1_pfet_01v8_hvt (0.00048), hd_sweep_w0p52_l0p15_m1_nfet_01v8 (0.00079), hd_sweep_w0p65_l0p15_m1_nfet_01v8 (0.0044), hd_sweep_w0p79_l0p15_m1_pfet_01v8_hvt (0.00048), hd_sweep_w1_l0p15_m1_pfet_01v8_hvt (0.001) |
| sky130_fd_sc_hd | tt_025C_1v80 | 44 | 0 | 0 of 6 | hd_sweep_w0p42_l0p15_m1_nfet_01v8 (3), hd_sweep_w0p42_l0p15_m1_pfet_01v8_hvt (0.13), hd_sweep_w0p52_l0p15_m1_nfet_01v8 (6.5), hd_sweep_w0p65_l0p15_m1_nfet_01v8 (11), hd_sweep_w0p79_l0p15_m1_pfet_01v8_hvt (0.25), hd_sweep_w1_l0p15_m1_pfet_01v8_hvt (0.2) |
| sky130_fd_sc_hd | tt_100C_1v80 | 44 | 38 | 5 of 6 | hd_sweep_w0p42_l0p15_m1_pfet_01v8_hvt (97) |
| sky130_fd_sc_hd | tt_125C_1v80 | 44 | 44 | 6 of 6 | none |
| sky130_fd_sc_hdll | ff_100C_1v95 | 44 | 44 | 10 of 10 | none |
| sky130_fd_sc_hdll | ss_n40C_1v44 | 44 | 0 | 0 of 10 | hdll_sweep_w0p42_l0p15_m1_nfet_01v8 (1.1e-05), hdll_sweep_w0p42_l0p18_m1_pfet_01v8_hvt (0.00048), hdll_sweep_w0p52_l0p15_m1_nfet_01v8 (0.00027), hdll_sweep_w0p65_l0p15_m1_nfet_01v8 (0.0013), hdll_sweep_w0p65_l0p15_m2_nfet_01v8 (0.0013), hdll_sweep_w0p65_l0p15_m8_nfet_01v8 (0.0013), hdll_sweep_w0p79_l0p18_m1_pfet_01v8_hvt (0.00057), hdll_sweep_w1_l0p18_m1_pfet_01v8_hvt (0.00048), hdll_sweep_w1_l0p18_m2_pfet_01v8_hvt (0.00048), hdll_sweep_w1_l0p18_m8_pfet_01v8_hvt (0.00048) |
| sky130_fd_sc_hdll | tt_025C_1v80 | 44 | 0 | 0 of 10 | hdll_sweep_w0p42_l0p15_m1_nfet_01v8 (1.4), hdll_sweep_w0p42_l0p18_m1_pfet_01v8_hvt (0.33), hdll_sweep_w0p52_l0p15_m1_nfet_01v8 (3), hdll_sweep_w0p65_l0p15_m1_nfet_01v8 (4.4), hdll_sweep_w0p65_l0p15_m2_nfet_01v8 (4.4), hdll_sweep_w0p65_l0p15_m8_nfet_01v8 (4.4), hdll_sweep_w0p79_l0p18_m1_pfet_01v8_hvt (0.42), hdll_sweep_w1_l0p18_m1_pfet_01v8_hvt (0.68), hdll_sweep_w1_l0p18_m2_pfet_01v8_hvt (0.68), hdll_sweep_w1_l0p18_m8_pfet_01v8_hvt (0.67) |
| sky130_fd_sc_hdll | tt_100C_1v80 | 44 | 42 | 9 of 10 | hdll_sweep_w0p42_l0p15_m1_nfet_01v8 (1.5e+02) |
| sky130_fd_sc_hdll | tt_125C_1v80 | 44 | 44 | 10 of 10 | none |

Why states were not predicted, by library and corner:

| Library | Corner | Reason | States |
|---|---|---|---:|
| sky130_fd_sc_hd | ff_100C_1v95 | bulk current exceeds the channel current | 1 |
| sky130_fd_sc_hd | ss_n40C_1v44 | bulk current exceeds the channel current | 44 |
| sky130_fd_sc_hd | tt_025C_1v80 | bulk current exceeds the channel current | 32 |
| sky130_fd_sc_hd | tt_025C_1v80 | device X0 (hd_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 4 |
| sky130_fd_sc_hd | tt_025C_1v80 | device X1 (hd_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 1 |
| sky130_fd_sc_hd | tt_025C_1v80 | device X2 (hd_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 2 |
| sky130_fd_sc_hd | tt_025C_1v80 | device X3 (hd_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 5 |
| sky130_fd_sc_hd | tt_100C_1v80 | bulk current exceeds the channel current | 4 |
| sky130_fd_sc_hd | tt_100C_1v80 | device X2 (hd_sweep_w0p42_l0p15_m1_pfet_01v8_hvt) is outside the model's scope at this corner | 2 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | bulk current exceeds the channel current | 44 |
| sky130_fd_sc_hdll | tt_025C_1v80 | bulk current exceeds the channel current | 33 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMIN1 (hdll_sweep_w0p65_l0p15_m8_nfet_01v8) is outside the model's scope at this corner | 1 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMN0 (hdll_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 2 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMN0 (hdll_sweep_w0p65_l0p15_m2_nfet_01v8) is outside the model's scope at this corner | 1 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMN1 (hdll_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 2 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMNA0 (hdll_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 2 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMNA00 (hdll_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 2 |
| sky130_fd_sc_hdll | tt_025C_1v80 | device XMMNA1 (hdll_sweep_w0p65_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 1 |
| sky130_fd_sc_hdll | tt_100C_1v80 | device XMMIN1 (hdll_sweep_w0p42_l0p15_m1_nfet_01v8) is outside the model's scope at this corner | 2 |

In the 158 states whose bulk current exceeds the channel current, the bulk share of their current lies between 52% and 100% (median 100%). The model knows only subthreshold channel current, so these are reported, not fitted.

## Cells

A cell whose median error over its predicted states exceeds 50% at a corner stands in signoff/pending as erleak:stack_model:<library>/<cell>/<corner>. That is a listed miss of a comparison; the model gates nothing.

| Library | Cell | Corner | Median error |
|---|---|---|---:|
| sky130_fd_sc_hd | a21oi_1 | ff_100C_1v95 | 41.5% |
| sky130_fd_sc_hd | a21oi_1 | tt_100C_1v80 | 38.6% |
| sky130_fd_sc_hd | a21oi_1 | tt_125C_1v80 | 23.3% |
| sky130_fd_sc_hd | buf_1 | ff_100C_1v95 | 34.3% |
| sky130_fd_sc_hd | buf_1 | tt_100C_1v80 | 22.2% |
| sky130_fd_sc_hd | buf_1 | tt_125C_1v80 | 19.2% |
| sky130_fd_sc_hd | einvp_1 | ff_100C_1v95 | 22.3% |
| sky130_fd_sc_hd | einvp_1 | tt_100C_1v80 | 11.0% |
| sky130_fd_sc_hd | einvp_1 | tt_125C_1v80 | 16.6% |
| sky130_fd_sc_hd | inv_8 | ff_100C_1v95 | 34.0% |
| sky130_fd_sc_hd | inv_8 | tt_100C_1v80 | 27.8% |
| sky130_fd_sc_hd | inv_8 | tt_125C_1v80 | 23.5% |
| sky130_fd_sc_hd | mux2i_1 | ff_100C_1v95 | 39.9% |
| sky130_fd_sc_hd | mux2i_1 | tt_100C_1v80 | 29.2% |
| sky130_fd_sc_hd | mux2i_1 | tt_125C_1v80 | 27.1% |
| sky130_fd_sc_hd | nand2_1 | ff_100C_1v95 | 34.0% |
| sky130_fd_sc_hd | nand2_1 | tt_100C_1v80 | 27.8% |
| sky130_fd_sc_hd | nand2_1 | tt_125C_1v80 | 23.5% |
| sky130_fd_sc_hd | nand3_1 | ff_100C_1v95 | 22.9% |
| sky130_fd_sc_hd | nand3_1 | tt_100C_1v80 | 16.0% |
| sky130_fd_sc_hd | nand3_1 | tt_125C_1v80 | 15.4% |
| sky130_fd_sc_hd | nor3_2 | ff_100C_1v95 | 26.1% |
| sky130_fd_sc_hd | nor3_2 | tt_100C_1v80 | 38.6% |
| sky130_fd_sc_hd | nor3_2 | tt_125C_1v80 | 14.0% |
| sky130_fd_sc_hdll | a21oi_1 | ff_100C_1v95 | 17.8% |
| sky130_fd_sc_hdll | a21oi_1 | tt_100C_1v80 | 12.8% |
| sky130_fd_sc_hdll | a21oi_1 | tt_125C_1v80 | 12.1% |
| sky130_fd_sc_hdll | buf_1 | ff_100C_1v95 | 11.7% |
| sky130_fd_sc_hdll | buf_1 | tt_100C_1v80 | 14.8% |
| sky130_fd_sc_hdll | buf_1 | tt_125C_1v80 | 8.7% |
| sky130_fd_sc_hdll | einvp_1 | ff_100C_1v95 | 15.7% |
| sky130_fd_sc_hdll | einvp_1 | tt_100C_1v80 | 10.4% |
| sky130_fd_sc_hdll | einvp_1 | tt_125C_1v80 | 10.3% |
| sky130_fd_sc_hdll | inv_8 | ff_100C_1v95 | 17.9% |
| sky130_fd_sc_hdll | inv_8 | tt_100C_1v80 | 11.4% |
| sky130_fd_sc_hdll | inv_8 | tt_125C_1v80 | 12.5% |
| sky130_fd_sc_hdll | mux2i_1 | ff_100C_1v95 | 20.4% |
| sky130_fd_sc_hdll | mux2i_1 | tt_100C_1v80 | 14.7% |
| sky130_fd_sc_hdll | mux2i_1 | tt_125C_1v80 | 14.7% |
| sky130_fd_sc_hdll | nand2_1 | ff_100C_1v95 | 18.1% |
| sky130_fd_sc_hdll | nand2_1 | tt_100C_1v80 | 14.9% |
| sky130_fd_sc_hdll | nand2_1 | tt_125C_1v80 | 12.5% |
| sky130_fd_sc_hdll | nand3_1 | ff_100C_1v95 | 19.9% |
| sky130_fd_sc_hdll | nand3_1 | tt_100C_1v80 | 19.1% |
| sky130_fd_sc_hdll | nand3_1 | tt_125C_1v80 | 10.4% |
| sky130_fd_sc_hdll | nor3_2 | ff_100C_1v95 | 8.7% |
| sky130_fd_sc_hdll | nor3_2 | tt_100C_1v80 | 7.1% |
| sky130_fd_sc_hdll | nor3_2 | tt_125C_1v80 | 6.4% |

0 of 48 cell corners exceed 50%.

## State order

Section 3 of the document (Figures 2 to 5) orders the 3-input NAND by the count of off nfets, from {000} (least) to {111} (greatest), and gives {111} as the least state of the 3-input NOR. The measured hd order, by total leakage:

| Cell | Corner | Measured, least first | Document | Least agrees | Groups in turn |
|---|---|---|---|---|---|
| nand3_1 | tt_025C_1v80 | 000 < 001 < 010 < 100 < 101 < 011 < 110 < 111 | {000} < {001, 010, 100} < {011, 101, 110} < {111} | yes | yes |
| nand3_1 | ss_n40C_1v44 | 011 < 010 < 001 < 000 < 101 < 100 < 110 < 111 | {000} < {001, 010, 100} < {011, 101, 110} < {111} | no | no |
| nand3_1 | ff_100C_1v95 | 000 < 100 < 001 < 010 < 110 < 101 < 011 < 111 | {000} < {001, 010, 100} < {011, 101, 110} < {111} | yes | yes |
| nand3_1 | tt_100C_1v80 | 000 < 100 < 001 < 010 < 110 < 101 < 011 < 111 | {000} < {001, 010, 100} < {011, 101, 110} < {111} | yes | yes |
| nand3_1 | tt_125C_1v80 | 000 < 100 < 001 < 010 < 110 < 101 < 011 < 111 | {000} < {001, 010, 100} < {011, 101, 110} < {111} | yes | yes |
| nor3_2 | tt_025C_1v80 | 110 < 010 < 100 < 000 < 011 < 111 < 101 < 001 | {111} least | no |  |
| nor3_2 | ss_n40C_1v44 | 010 < 110 < 000 < 100 < 111 < 001 < 101 < 011 | {111} least | no |  |
| nor3_2 | ff_100C_1v95 | 110 < 111 < 011 < 101 < 100 < 010 < 000 < 001 | {111} least | no |  |
| nor3_2 | tt_100C_1v80 | 110 < 111 < 011 < 101 < 100 < 010 < 001 < 000 | {111} least | no |  |
| nor3_2 | tt_125C_1v80 | 111 < 110 < 011 < 101 < 100 < 010 < 001 < 000 | {111} least | yes |  |

The least state differs from the document's for nand3_1 at ss_n40C_1v44, nor3_2 at tt_025C_1v80, nor3_2 at ss_n40C_1v44, nor3_2 at ff_100C_1v95, nor3_2 at tt_100C_1v80. The document's model has subthreshold channel current only. Where a state is bulk-carried (GIDL into VPB, or the junction floor of the plain netlist, as at tt_025C_1v80 and ss_n40C_1v44 in the scope table above), its place in the order follows those currents instead; and within a group of equal off count the off device's place in the stack moves its figure through body effect and DIBL, which the document's grouping leaves out.
