# hd/hdll leakage ratio

The ratio is the hd state's leakage over the same state of the hdll twin, per corner, from run make reports, 2026-12-21, ngspice-45. The carrier is the source whose power differs most between the two cells (p_vpwr for the channel path from VPWR, p_vpb for the n-well junction and body current, p_inputs for the inputs). The full table is hd_hdll_ratio.csv.

| Corner | Cell | when | hd (pW) | hdll (pW) | Ratio | Carrier | p_vpwr hd/hdll | p_vpb hd/hdll |
|---|---|---|---:|---:|---:|---|---:|---:|
| ff_100C_1v95 | inv_8 | A | 2959 | 616.6 | 4.8 | p_vpwr | 4.85 | 3.44 |
| ff_100C_1v95 | nand2_1 | A&B | 739.7 | 154.2 | 4.8 | p_vpwr | 4.85 | 3.44 |
| ff_100C_1v95 | nand3_1 | A&B&C | 1110 | 231.2 | 4.8 | p_vpwr | 4.85 | 3.44 |
| tt_100C_1v80 | nor3_2 | A&B&!C | 3.655 | 6.103 | 0.599 | p_vpwr | 0.48 | 2.89 |
| tt_125C_1v80 | nor3_2 | A&B&!C | 18.64 | 30.16 | 0.618 | p_vpwr | 0.594 | 2.98 |
| tt_125C_1v80 | nor3_2 | !A&B&C | 23.8 | 32.14 | 0.741 | p_vpwr | 0.593 | 4.33 |

The first 3 rows are the largest ratios, the last 3 the smallest. The largest, inv_8 A at ff_100C_1v95, is carried by p_vpwr; the smallest, nor3_2 A&B&!C at tt_100C_1v80, by p_vpwr. The twins come from two netlist views: hd from the kit's SPICE netlist, which has no sa, sb and sd, and hdll from the kit's CDL, which keeps them, so each ratio holds that difference of view as well as the cells' own. The nfets of the specification's eight cells are drawn alike in both netlists (the same count, w and l), so in a state whose output is high, where the nfet network that drives it is off, the ratio is set by the views rather than by the cells (median over those states: 1.97 at tt_025C_1v80, 1 at ss_n40C_1v44, 2.06 at ff_100C_1v95, 2.12 at tt_100C_1v80, 2.03 at tt_125C_1v80). In some of those states of mux2i_1, einvp_1 and buf_1 an inner stage holds its pfet network off, and the ratio lies away from that median. The kit gate report, "Netlist view", gives the factor of the view alone: the same hd cells run from the kit's CDL over its SPICE netlist, per corner and off network. Every hdll pfet of these cells is drawn at l = 0.18 um against 0.15 um in hd, a second cause beside the view where the output is low and the pfet network that drives it is off (median over those states: 4.33 at tt_025C_1v80, 3.56 at ss_n40C_1v44, 3.74 at ff_100C_1v95, 1.05 at tt_100C_1v80, 1.03 at tt_125C_1v80). Where the smallest ratio lies below 1 in a series pfet stack, this note does not separate its cause further.
