# Peer

The peer simulates every state of every written library and corner again, on a deck of its own (decks/peer_transient.sp, filled by erleak/peer from the kit's netlists read by its own reader), and compares the power of every source of each cell (supplies and inputs) with the written leakage_power of the state's when. Each source ramps from 0 V in 1 ns, so every cell settles by itself, and the power is averaged over the second half of the window. The transient must agree within 5% or 2 pW, whichever is larger, and the last two quarters of the window within 1% of each other. Before the transient, in a process that has loaded that circuit only, an op of the same deck holds every written state below 40 pW to 5% or 1e-16 A times VDD. A miss of either fails CI. Figures from run make peer, 2026-12-20, ngspice-45.

| Library | Corner | Window | States | Transient worst | Error | Fresh op states | Fresh op worst | Error | Unsettled | Time |
|---|---|---:|---:|---|---:|---:|---|---:|---:|---:|
| sky130_fd_sc_hd | ss_n40C_1v44 | 1 s | 38 | nor3_2 A&!B&!C | +0.15% (0.0002113 pW of 2) | 38 | einvp_1 !A&!TE | +0.28% (8.118e-05 pW of 0.001444) | 0 | 21 s |
| sky130_fd_sc_hd | tt_125C_1v80 | 1 s | 44 | nor3_2 A&B&!C | +0.00% (-0.0003204 pW of 2) | 15 | nand3_1 !A&!B&!C | +0.00% (2.07e-05 pW of 0.1443) | 0 | 21 s |
| sky130_fd_sc_hdll | ss_n40C_1v44 | 1 s | 44 | inv_8 A | +0.13% (0.0002895 pW of 2) | 44 | nand2_1 !A&!B | -0.51% (-7.373e-05 pW of 0.0007212) | 0 | 25 s |
| sky130_fd_sc_hdll | tt_100C_1v80 | 1 s | 44 | nor3_2 !A&!B&!C | +0.00% (-0.0003572 pW of 2.158) | 41 | nand3_1 !A&!B&!C | -0.03% (-0.0001247 pW of 0.02259) | 0 | 28 s |
| sky130_fd_sc_hdll | tt_125C_1v80 | 1 s | 44 | nor3_2 A&!B&C | +0.00% (-0.0004488 pW of 2) | 19 | nand3_1 !A&B&!C | +0.00% (-1.886e-05 pW of 0.1344) | 0 | 24 s |
| sg13g2_stdcell | typ_1p20V_25C | 1 s | 44 | sg13g2_buf_1 !A | +0.00% (-0.0005089 pW of 5.412) | 2 | sg13g2_nand3_1 A&B&!C | +0.00% (2.966e-05 pW of 1.897) | 0 | 12 s |
| sg13g2_stdcell | slow_1p08V_125C | 1 s | 44 | sg13g2_a21oi_1 A1&A2&!B1 | +0.00% (-0.003251 pW of 50.76) | 1 | sg13g2_nand3_1 !A&!B&!C | +0.00% (2.271e-05 pW of 1.857) | 0 | 11 s |
| sg13g2_stdcell | fast_1p32V_m40C | 1 s | 44 | sg13g2_einvn_2 A&TE_B | +0.00% (-0.0003469 pW of 4.309) | 0 | none |  | 0 | 14 s |
| sg13g2_stdcell | typ_1p50V_25C | 1 s | 44 | sg13g2_nand3_1 !A&B&!C | +0.00% (0.0004737 pW of 6.646) | 0 | none |  | 0 | 13 s |
| sg13g2_stdcell | slow_1p35V_125C | 1 s | 44 | sg13g2_nand3_1 !A&!B&C | +0.00% (-0.000435 pW of 5.114) | 0 | none |  | 0 | 11 s |
| sg13g2_stdcell | fast_1p65V_m40C | 1 s | 44 | sg13g2_nor3_2 !A&!B&!C | +0.00% (-0.004045 pW of 60.16) | 0 | none |  | 0 | 11 s |

The worst state of each kind is the one nearest its bound. Time is the wall time of the library's process, model parse included. peer.csv holds every comparison.

The largest relative error of the transient over every comparison is +1.43%: sky130_fd_sc_hdll__nand3_1 state 000 at ss_n40C_1v44, 0.01463 pW against 0.01442 pW written, inside its bound of 2 pW.

The largest relative error of the fresh op over every comparison is -0.51%: sky130_fd_sc_hdll__nand2_1 state 00 at ss_n40C_1v44, 0.01435 pW against 0.01442 pW written, inside its bound of 0.0007212 pW.
