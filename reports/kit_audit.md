# Kit audit

Every combinational cell, tie and decap of the libraries below, measured by erleak in run erleak audit (what make audit runs) on the tables of erleak characterize --cells all of both libraries in four runs of 2026-12-20 (bench/whole_sky130.py, reports/benchmark.md) and erleak liberty of 2026-12-21, ngspice-45, against the kit's shipped leakage_power table of the same corner. A cell's figure is its kit-gate median: the median over its compared states of |erleak - kit| / kit. A cell within 50% passes the gate; the library corner is written only where the specification's six cells pass together (reports/kit_gate.md). make audit writes the full per-cell table beside this report as kit_audit.csv, and every hd/hdll ratio as kit_audit_ratio.csv; neither is committed.

## Per-cell medians

| Library | Corner | Cells compared | Within 50% | 0% to 10% | 10% to 25% | 25% to 50% | 50% to 100% | 100% to 200% | over 200% | Left out by the run | Gate of the six cells |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hd | tt_025C_1v80 | 328 | 111 | 6 | 22 | 83 | 119 | 84 | 14 | 11 | median error 52.4% is above 50% |
| sky130_fd_sc_hd | ss_n40C_1v44 | 338 | 223 | 26 | 138 | 59 | 54 | 15 | 46 | 1 | median error 44.2% is within 50% |
| sky130_fd_sc_hd | ff_100C_1v95 | 331 | 1 | 0 | 0 | 1 | 328 | 2 | 0 | 8 | median error 92.8% is above 50% |
| sky130_fd_sc_hd | tt_100C_1v80 | 329 | 1 | 0 | 0 | 1 | 327 | 1 | 0 | 10 | median error 96.2% is above 50% |
| sky130_fd_sc_hd | tt_125C_1v80 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | no kit table to compare: the kit ships no Liberty for this corner |
| sky130_fd_sc_hdll | tt_025C_1v80 | 257 | 56 | 1 | 9 | 46 | 138 | 42 | 21 | 10 | median error 69.4% is above 50% |
| sky130_fd_sc_hdll | ss_n40C_1v44 | 27 | 12 | 0 | 0 | 12 | 12 | 0 | 3 | 5 | median error 46.5% is within 50% |
| sky130_fd_sc_hdll | ff_100C_1v95 | 262 | 0 | 0 | 0 | 0 | 260 | 2 | 0 | 5 | median error 95.8% is above 50% |
| sky130_fd_sc_hdll | tt_100C_1v80 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | no kit table to compare: the kit ships no Liberty for this corner |
| sky130_fd_sc_hdll | tt_125C_1v80 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | no kit table to compare: the kit ships no Liberty for this corner |

![kit_audit_hd](kit_audit_hd.png)
![kit_audit_hdll](kit_audit_hdll.png)

## Families

Cells within the gate of the cells compared, per family (the cell name less its drive strength) and corner.

### sky130_fd_sc_hd

| Family | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | tt_100C_1v80 |
|---|---:|---:|---:|---:|
| a2111o | 0/3 | 3/3 | 0/3 | 0/3 |
| a2111oi | 0/4 | 4/4 | 0/4 | 0/4 |
| a211o | 0/3 | 3/3 | 0/3 | 0/3 |
| a211oi | 0/3 | 3/3 | 0/3 | 0/3 |
| a21bo | 3/3 | 1/3 | 0/3 | 0/3 |
| a21boi | 3/4 | 1/4 | 0/4 | 0/4 |
| a21o | 2/3 | 3/3 | 0/3 | 0/3 |
| a21oi | 1/3 | 2/3 | 0/3 | 0/3 |
| a221o | 1/3 | 3/3 | 0/3 | 0/3 |
| a221oi | 1/3 | 3/3 | 0/3 | 0/3 |
| a222oi | 0/1 | 1/1 | 0/1 | 0/1 |
| a22o | 3/3 | 3/3 | 0/3 | 0/3 |
| a22oi | 2/3 | 2/3 | 0/3 | 0/3 |
| a2bb2o | 1/3 | 2/3 | 0/3 | 0/3 |
| a2bb2oi | 0/3 | 3/3 | 0/3 | 0/3 |
| a311o | 0/3 | 3/3 | 0/3 | 0/3 |
| a311oi | 0/3 | 3/3 | 0/3 | 0/3 |
| a31o | 1/3 | 3/3 | 0/3 | 0/3 |
| a31oi | 1/3 | 3/3 | 0/3 | 0/3 |
| a32o | 1/3 | 3/3 | 0/3 | 0/3 |
| a32oi | 2/3 | 1/3 | 0/3 | 0/3 |
| a41o | 2/3 | 3/3 | 0/3 | 0/3 |
| a41oi | 1/3 | 3/3 | 0/3 | 0/3 |
| and2 | 3/4 | 4/4 | 0/4 | 0/4 |
| and2b | 1/3 | 1/3 | 0/3 | 0/3 |
| and3 | 1/3 | 3/3 | 0/3 | 0/3 |
| and3b | 2/3 | 1/3 | 0/3 | 0/3 |
| and4 | 1/3 | 3/3 | 0/3 | 0/3 |
| and4b | 1/3 | 1/3 | 0/3 | 0/3 |
| and4bb | 1/3 | 1/3 | 0/3 | 0/3 |
| buf | 1/7 | 6/7 | 0/7 | 0/7 |
| bufbuf | 0/2 | 2/2 | 0/2 | 0/2 |
| bufinv | 1/2 | 2/2 | 0/2 | 0/2 |
| clkbuf | 1/5 | 4/5 | 0/5 | 0/5 |
| clkdlybuf4s15 | 1/2 | 2/2 | 0/2 | 0/2 |
| clkdlybuf4s18 | 2/2 | 2/2 | 0/2 | 0/2 |
| clkdlybuf4s25 | 2/2 | 2/2 | 0/2 | 0/2 |
| clkdlybuf4s50 | 2/2 | 2/2 | 0/2 | 0/2 |
| clkinv | 1/5 | 4/5 | 0/5 | 0/5 |
| clkinvlp | 2/2 | 0/2 | 0/2 | 0/2 |
| conb | 0/1 | 0/1 | 0/1 | 0/1 |
| decap |  | 0/5 | 0/2 | 0/1 |
| dlygate4sd1 | 0/1 | 0/1 | 0/1 | 0/1 |
| dlygate4sd2 | 0/1 | 0/1 | 0/1 | 0/1 |
| dlygate4sd3 | 0/1 | 0/1 | 0/1 | 0/1 |
| dlymetal6s2s | 0/1 | 0/1 | 0/1 | 0/1 |
| dlymetal6s4s | 0/1 | 0/1 | 0/1 | 0/1 |
| dlymetal6s6s | 0/1 | 0/1 | 0/1 | 0/1 |
| ebufn | 4/4 | 3/4 | 0/4 | 0/4 |
| einvn | 2/5 | 4/5 | 0/5 | 0/5 |
| einvp | 2/4 | 0/4 | 0/4 | 0/4 |
| fa | 2/3 | 2/3 | 0/3 | 0/3 |
| fah | 1/1 | 1/1 | 0/1 | 0/1 |
| fahcin | 1/1 | 1/1 | 0/1 | 0/1 |
| fahcon | 1/1 | 1/1 | 0/1 | 0/1 |
| ha | 0/3 | 2/3 | 0/3 | 0/3 |
| inv | 3/7 | 6/7 | 0/7 | 0/7 |
| lpflow_bleeder | 0/1 | 0/1 | 1/1 | 0/1 |
| lpflow_clkbufkapwr | 1/5 | 4/5 | 0/5 | 0/5 |
| lpflow_clkinvkapwr | 1/5 | 4/5 | 0/5 | 0/5 |
| lpflow_decapkapwr |  | 0/5 | 0/1 |  |
| maj3 | 0/3 | 2/3 | 0/3 | 0/3 |
| mux2 | 1/4 | 3/4 | 0/4 | 0/4 |
| mux2i | 2/3 | 3/3 | 0/3 | 0/3 |
| mux4 | 0/3 | 0/3 | 0/3 | 0/3 |
| nand2 | 2/4 | 0/4 | 0/4 | 0/4 |
| nand2b | 0/3 | 1/3 | 0/3 | 0/3 |
| nand3 | 1/3 | 0/3 | 0/3 | 0/3 |
| nand3b | 0/3 | 1/3 | 0/3 | 0/3 |
| nand4 | 0/3 | 0/3 | 0/3 | 0/3 |
| nand4b | 0/3 | 1/3 | 0/3 | 0/3 |
| nand4bb | 1/3 | 0/3 | 0/3 | 0/3 |
| nor2 | 0/4 | 4/4 | 0/4 | 0/4 |
| nor2b | 1/3 | 1/3 | 0/3 | 0/3 |
| nor3 | 0/3 | 3/3 | 0/3 | 0/3 |
| nor3b | 2/3 | 1/3 | 0/3 | 0/3 |
| nor4 | 0/3 | 3/3 | 0/3 | 0/3 |
| nor4b | 0/3 | 2/3 | 0/3 | 0/3 |
| nor4bb | 0/3 | 1/3 | 0/3 | 0/3 |
| o2111a | 2/3 | 3/3 | 0/3 | 0/3 |
| o2111ai | 0/3 | 1/3 | 0/3 | 0/3 |
| o211a | 0/3 | 3/3 | 0/3 | 0/3 |
| o211ai | 2/3 | 2/3 | 0/3 | 0/3 |
| o21a | 1/3 | 3/3 | 0/3 | 0/3 |
| o21ai | 2/4 | 3/4 | 0/4 | 0/4 |
| o21ba | 1/3 | 2/3 | 0/3 | 0/3 |
| o21bai | 1/3 | 1/3 | 0/3 | 0/3 |
| o221a | 1/3 | 3/3 | 0/3 | 0/3 |
| o221ai | 3/3 | 1/3 | 0/3 | 0/3 |
| o22a | 0/3 | 3/3 | 0/3 | 0/3 |
| o22ai | 0/3 | 3/3 | 0/3 | 0/3 |
| o2bb2a | 0/3 | 2/3 | 0/3 | 0/3 |
| o2bb2ai | 0/3 | 3/3 | 0/3 | 0/3 |
| o311a | 1/3 | 3/3 | 0/3 | 0/3 |
| o311ai | 3/4 | 1/4 | 0/4 | 0/4 |
| o31a | 0/3 | 3/3 | 0/3 | 0/3 |
| o31ai | 2/3 | 3/3 | 0/3 | 0/3 |
| o32a | 1/3 | 3/3 | 0/3 | 0/3 |
| o32ai | 0/3 | 3/3 | 0/3 | 0/3 |
| o41a | 0/3 | 3/3 | 0/3 | 0/3 |
| o41ai | 3/3 | 1/3 | 0/3 | 1/3 |
| or2 | 0/4 | 1/4 | 0/4 | 0/4 |
| or2b | 1/3 | 1/3 | 0/3 | 0/3 |
| or3 | 0/3 | 1/3 | 0/3 | 0/3 |
| or3b | 0/3 | 1/3 | 0/3 | 0/3 |
| or4 | 0/3 | 1/3 | 0/3 | 0/3 |
| or4b | 1/3 | 1/3 | 0/3 | 0/3 |
| or4bb | 1/3 | 0/3 | 0/3 | 0/3 |
| xnor2 | 1/3 | 3/3 | 0/3 | 0/3 |
| xnor3 | 3/3 | 3/3 | 0/3 | 0/3 |
| xor2 | 2/3 | 2/3 | 0/3 | 0/3 |
| xor3 | 3/3 | 3/3 | 0/3 | 0/3 |

### sky130_fd_sc_hdll

| Family | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | tt_100C_1v80 |
|---|---:|---:|---:|---:|
| a211o | 2/3 |  | 0/3 |  |
| a211oi | 0/3 |  | 0/3 |  |
| a21bo | 2/3 |  | 0/3 |  |
| a21boi | 1/3 |  | 0/3 |  |
| a21o | 3/5 | 2/2 | 0/5 |  |
| a21oi | 0/3 |  | 0/3 |  |
| a221oi | 0/3 |  | 0/3 |  |
| a222oi | 0/1 |  | 0/1 |  |
| a22o | 3/3 |  | 0/3 |  |
| a22oi | 0/3 |  | 0/3 |  |
| a2bb2o | 2/3 |  | 0/3 |  |
| a2bb2oi | 3/3 |  | 0/3 |  |
| a31o | 3/3 |  | 0/3 |  |
| a31oi | 0/3 |  | 0/3 |  |
| a32o | 3/3 |  | 0/3 |  |
| a32oi | 0/3 |  | 0/3 |  |
| and2 | 2/5 | 2/2 | 0/5 |  |
| and2b | 0/3 |  | 0/3 |  |
| and3 | 1/3 |  | 0/3 |  |
| and3b | 0/3 |  | 0/3 |  |
| and4 | 1/3 |  | 0/3 |  |
| and4b | 0/3 |  | 0/3 |  |
| and4bb | 0/3 |  | 0/3 |  |
| buf | 0/7 |  | 0/7 |  |
| bufbuf | 1/2 |  | 0/2 |  |
| bufinv | 1/2 |  | 0/2 |  |
| clkbuf | 1/7 | 0/2 | 0/7 |  |
| clkinv | 0/6 | 0/1 | 0/6 |  |
| clkinvlp | 0/2 |  | 0/2 |  |
| clkmux2 | 2/3 | 2/3 | 0/3 |  |
| decap |  | 0/5 | 0/5 |  |
| dlygate4sd1 | 0/1 | 0/1 | 0/1 |  |
| dlygate4sd2 | 0/1 | 0/1 | 0/1 |  |
| dlygate4sd3 | 0/1 | 0/1 | 0/1 |  |
| ebufn | 0/4 |  | 0/4 |  |
| einvn | 0/4 |  | 0/4 |  |
| einvp | 0/4 |  | 0/4 |  |
| inv | 1/7 |  | 0/7 |  |
| mux2 | 3/6 | 2/2 | 0/6 |  |
| mux2i | 0/3 |  | 0/3 |  |
| nand2 | 0/7 | 0/3 | 0/7 |  |
| nand2b | 0/3 |  | 0/3 |  |
| nand3 | 0/3 |  | 0/3 |  |
| nand3b | 0/3 |  | 0/3 |  |
| nand4 | 0/3 |  | 0/3 |  |
| nand4b | 0/3 |  | 0/3 |  |
| nand4bb | 0/3 |  | 0/3 |  |
| nor2 | 0/4 |  | 0/4 |  |
| nor2b | 0/3 |  | 0/3 |  |
| nor3 | 0/3 |  | 0/3 |  |
| nor3b | 1/3 |  | 0/3 |  |
| nor4 | 0/5 | 2/2 | 0/5 |  |
| nor4b | 0/3 |  | 0/3 |  |
| nor4bb | 1/3 |  | 0/3 |  |
| o211a | 0/3 |  | 0/3 |  |
| o211ai | 0/3 |  | 0/3 |  |
| o21a | 2/3 |  | 0/3 |  |
| o21ai | 0/3 |  | 0/3 |  |
| o21ba | 0/3 |  | 0/3 |  |
| o21bai | 0/3 |  | 0/3 |  |
| o221a | 2/3 |  | 0/3 |  |
| o221ai | 0/3 |  | 0/3 |  |
| o22a | 3/3 |  | 0/3 |  |
| o22ai | 0/3 |  | 0/3 |  |
| o2bb2a | 1/3 |  | 0/3 |  |
| o2bb2ai | 0/3 |  | 0/3 |  |
| o31ai | 0/3 |  | 0/3 |  |
| o32ai | 0/3 |  | 0/3 |  |
| or2 | 0/5 | 2/2 | 0/5 |  |
| or2b | 0/3 |  | 0/3 |  |
| or3 | 0/3 |  | 0/3 |  |
| or3b | 0/3 |  | 0/3 |  |
| or4 | 0/3 |  | 0/3 |  |
| or4b | 0/3 |  | 0/3 |  |
| or4bb | 1/3 |  | 0/3 |  |
| xnor2 | 2/3 |  | 0/3 |  |
| xnor3 | 3/3 |  | 0/3 |  |
| xor2 | 2/3 |  | 0/3 |  |
| xor3 | 3/3 |  | 0/3 |  |

## Misses and their carrier

A state's carrier is channel where the smaller rail current is at least the bulk current (VPB and VNB: junction and GIDL), else bulk, as reports/kit_gate.md names them. A cell's carrier is the one that carries most of its compared states. Below, per library and corner, the 10 cells that miss by most; Ratio is the median of erleak over kit.

sky130_fd_sc_hd at tt_025C_1v80: 217 cells miss, 21 carried by the channel and 196 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| nor4b_1 | 429.3% | 5.29 | 16 | 0 | 16 |
| nor3b_1 | 261.2% | 3.61 | 8 | 0 | 8 |
| and4bb_4 | 260.2% | 3.6 | 16 | 0 | 16 |
| a2111oi_1 | 254.7% | 3.55 | 32 | 3 | 29 |
| clkinv_16 | 249.6% | 2.61 | 2 | 1 | 1 |
| lpflow_clkinvkapwr_16 | 249.6% | 2.61 | 2 | 1 | 1 |
| a211oi_4 | 244.2% | 3.09 | 16 | 3 | 13 |
| maj3_1 | 241.6% | 3.37 | 8 | 0 | 8 |
| and3b_4 | 240.7% | 3.41 | 8 | 0 | 8 |
| and4b_4 | 239.8% | 3.4 | 16 | 0 | 16 |

sky130_fd_sc_hd at ss_n40C_1v44: 115 cells miss, 3 carried by the channel and 112 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| dlygate4sd3_1 | 499230.1% | 4.99e+03 | 2 | 2 | 0 |
| einvn_0 | 1008.7% | 10.7 | 4 | 0 | 4 |
| or4_1 | 1001.2% | 11 | 16 | 0 | 16 |
| or3_1 | 955.5% | 10.6 | 8 | 0 | 8 |
| or2_1 | 916.2% | 10.2 | 4 | 0 | 4 |
| dlymetal6s2s_1 | 836.0% | 9.09 | 2 | 0 | 2 |
| dlymetal6s4s_1 | 836.0% | 9.09 | 2 | 0 | 2 |
| dlymetal6s6s_1 | 835.9% | 9.09 | 2 | 0 | 2 |
| nand3b_1 | 741.1% | 8.41 | 8 | 0 | 8 |
| nand2b_1 | 740.9% | 8.41 | 4 | 0 | 4 |

sky130_fd_sc_hd at ff_100C_1v95: 330 cells miss, 328 carried by the channel and 2 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| decap_8 | 100.0% | -2.43e-06 | 1 | 0 | 1 |
| lpflow_decapkapwr_8 | 100.0% | -2.08e-06 | 1 | 0 | 1 |
| conb_1 | 100.0% | 0 | 1 | 1 | 0 |
| decap_12 | 100.0% | 6.43e-07 | 1 | 1 | 0 |
| nor4bb_1 | 98.5% | 0.0152 | 16 | 16 | 0 |
| or4bb_1 | 98.3% | 0.0175 | 16 | 16 | 0 |
| mux4_1 | 98.2% | 0.0183 | 64 | 64 | 0 |
| or4bb_2 | 97.9% | 0.0209 | 16 | 16 | 0 |
| nor4bb_2 | 97.9% | 0.0212 | 16 | 16 | 0 |
| nand4bb_1 | 97.8% | 0.0218 | 16 | 16 | 0 |

sky130_fd_sc_hd at tt_100C_1v80: 328 cells miss, 327 carried by the channel and 1 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| decap_8 | 100.0% | -2.59e-06 | 1 | 0 | 1 |
| conb_1 | 100.0% | 0 | 1 | 1 | 0 |
| and3_1 | 99.1% | 0.00948 | 8 | 8 | 0 |
| and3b_1 | 99.0% | 0.0104 | 8 | 8 | 0 |
| o211a_1 | 98.9% | 0.0107 | 16 | 16 | 0 |
| and4b_1 | 98.8% | 0.012 | 16 | 16 | 0 |
| and4_1 | 98.8% | 0.0121 | 16 | 16 | 0 |
| and4bb_1 | 98.7% | 0.0125 | 16 | 16 | 0 |
| and2b_1 | 98.7% | 0.013 | 4 | 4 | 0 |
| nor4bb_1 | 98.7% | 0.0133 | 16 | 15 | 1 |

sky130_fd_sc_hdll at tt_025C_1v80: 201 cells miss, 25 carried by the channel and 176 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| nand4bb_1 | 391.9% | 4.92 | 16 | 0 | 16 |
| o2bb2a_1 | 353.7% | 4.54 | 16 | 0 | 16 |
| nor4_8 | 276.2% | 3.76 | 16 | 1 | 15 |
| and4bb_2 | 243.6% | 3.44 | 16 | 0 | 16 |
| clkinv_16 | 241.5% | 2.48 | 2 | 1 | 1 |
| nor4_6 | 239.8% | 3.4 | 16 | 1 | 15 |
| o2bb2a_2 | 238.7% | 3.39 | 16 | 0 | 16 |
| nand3b_1 | 234.3% | 3.06 | 8 | 1 | 7 |
| or2_1 | 230.7% | 2.81 | 4 | 0 | 4 |
| or3b_1 | 230.1% | 3.3 | 8 | 0 | 8 |

sky130_fd_sc_hdll at ss_n40C_1v44: 15 cells miss, 1 carried by the channel and 14 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| dlygate4sd3_1 | 1431716.1% | 1.43e+04 | 2 | 2 | 0 |
| dlygate4sd2_1 | 304.2% | 4.04 | 2 | 0 | 2 |
| dlygate4sd1_1 | 264.2% | 3.64 | 2 | 0 | 2 |
| decap_3 | 100.0% | 4.82e-06 | 1 | 0 | 1 |
| decap_4 | 100.0% | 4.82e-06 | 1 | 0 | 1 |
| decap_6 | 100.0% | 5.42e-06 | 1 | 0 | 1 |
| decap_8 | 100.0% | 6.02e-06 | 1 | 0 | 1 |
| decap_12 | 100.0% | 9.64e-06 | 1 | 0 | 1 |
| nand2_6 | 75.1% | 0.749 | 4 | 0 | 4 |
| nand2_12 | 74.1% | 0.713 | 4 | 0 | 4 |

sky130_fd_sc_hdll at ff_100C_1v95: 262 cells miss, 260 carried by the channel and 2 by the bulk.

| Cell | Median | Ratio | States | Channel | Bulk |
|---|---:|---:|---:|---:|---:|
| decap_12 | 100.0% | -2.57e-06 | 1 | 0 | 1 |
| decap_6 | 100.0% | -7.24e-07 | 1 | 1 | 0 |
| decap_8 | 100.0% | 0 | 1 | 0 | 1 |
| decap_4 | 100.0% | 3.78e-07 | 1 | 1 | 0 |
| decap_3 | 100.0% | 7.72e-07 | 1 | 1 | 0 |
| o211a_1 | 98.1% | 0.0191 | 16 | 16 | 0 |
| nand2_16 | 97.6% | 0.0237 | 4 | 4 | 0 |
| nand2b_4 | 97.6% | 0.0239 | 4 | 4 | 0 |
| nand2_12 | 97.6% | 0.0243 | 4 | 4 | 0 |
| nand4b_4 | 97.6% | 0.0244 | 16 | 16 | 0 |

## Shipped states that disagree with their twin and with ngspice

A shipped state more than 10 times off both the twin library's shipped state (hd against hdll) and erleak's measured state.

| Library | Corner | Cell | when | Shipped (pW) | Twin (pW) | erleak (pW) |
|---|---|---|---|---:|---:|---:|
| sky130_fd_sc_hd | tt_025C_1v80 | a211oi_1 | !A1&!A2&B1&C1 | 0.08051 | 6480 | 2.723 |
| sky130_fd_sc_hd | tt_025C_1v80 | a211oi_4 | A1&A2&!B1&C1 | 0.4918 | 16.56 | 10.89 |
| sky130_fd_sc_hd | tt_025C_1v80 | a211oi_4 | A1&A2&B1&C1 | 0.09336 | 162.4 | 10.89 |
| sky130_fd_sc_hd | tt_025C_1v80 | a221oi_4 | A1&A2&B1&B2&!C1 | 48.16 | 0.3115 | 1.103 |
| sky130_fd_sc_hd | tt_025C_1v80 | a22oi_4 | !A1&A2&!B1&!B2 | 31.67 | 1.969 | 1.123 |
| sky130_fd_sc_hd | tt_025C_1v80 | a22oi_4 | A1&!A2&!B1&!B2 | 51.64 | 1.546 | 1.069 |
| sky130_fd_sc_hd | tt_025C_1v80 | a22oi_4 | A1&A2&!B1&!B2 | 72.61 | 1.051 | 1.37 |
| sky130_fd_sc_hd | tt_025C_1v80 | nand3b_4 | A_N&!B&!C | 30.49 | 1.934 | 2.948 |
| sky130_fd_sc_hd | tt_025C_1v80 | nand4_2 | A&B&!C&!D | 29.93 | 0.3626 | 0.2542 |
| sky130_fd_sc_hd | tt_025C_1v80 | nand4b_2 | !A_N&B&!C&!D | 33.34 | 0.345 | 0.3267 |
| sky130_fd_sc_hd | tt_025C_1v80 | nor3_4 | !A&B&C | 0.2338 | 16.51 | 10.89 |
| sky130_fd_sc_hd | tt_025C_1v80 | nor3_4 | A&!B&C | 0.2616 | 16.56 | 10.89 |
| sky130_fd_sc_hd | tt_025C_1v80 | nor4bb_4 | A&B&C_N&D_N | 70.57 | 1.645 | 6.161 |
| sky130_fd_sc_hd | tt_025C_1v80 | o211ai_2 | !A1&!A2&!B1&!C1 | 9.99 | 0.1403 | 0.1125 |
| sky130_fd_sc_hd | tt_025C_1v80 | o211ai_2 | A1&A2&!B1&!C1 | 9.999 | 0.07894 | 0.1163 |
| sky130_fd_sc_hd | tt_025C_1v80 | o211ai_4 | A1&A2&!B1&C1 | 38.43 | 1.801 | 0.8345 |
| sky130_fd_sc_hd | tt_025C_1v80 | o31ai_1 | !A1&!A2&!A3&!B1 | 6.674 | 0.0957 | 0.09174 |
| sky130_fd_sc_hd | tt_025C_1v80 | o31ai_2 | !A1&!A2&!A3&!B1 | 0.01093 | 0.2223 | 0.1825 |
| sky130_fd_sc_hd | tt_025C_1v80 | o32ai_1 | !A1&A2&A3&B1&B2 | 0.2036 | 9.922 | 5.445 |
| sky130_fd_sc_hd | tt_025C_1v80 | o32ai_1 | A1&A2&!A3&B1&B2 | 0.2706 | 14.88 | 2.893 |
| sky130_fd_sc_hd | tt_025C_1v80 | o32ai_1 | A1&A2&A3&B1&B2 | 0.1881 | 9.922 | 5.445 |
| sky130_fd_sc_hd | tt_025C_1v80 | or3_1 | A&B&C | 0.3213 | 10.21 | 4.291 |
| sky130_fd_sc_hd | tt_025C_1v80 | or4_1 | A&!B&C&D | 0.3175 | 10.2 | 4.291 |
| sky130_fd_sc_hd | tt_025C_1v80 | or4_1 | A&B&!C&D | 0.3166 | 10.23 | 4.291 |
| sky130_fd_sc_hd | tt_025C_1v80 | or4_1 | A&B&C&D | 0.3074 | 10.2 | 4.291 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a211oi_1 | !A1&!A2&!B1&!C1 | 130.8 | 0.8228 | 0.2393 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a211oi_1 | !A1&!A2&B1&C1 | 6480 | 0.08051 | 0.6221 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a211oi_4 | !A1&!A2&B1&C1 | 162.4 | 1.888 | 2.487 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a211oi_4 | !A1&A2&B1&C1 | 162.4 | 1.888 | 2.487 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a211oi_4 | A1&!A2&B1&C1 | 162.4 | 1.888 | 2.487 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a211oi_4 | A1&A2&B1&C1 | 162.4 | 0.09336 | 2.488 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a221oi_1 | !A1&!A2&!B1&!B2&!C1 | 13.54 | 0.373 | 0.186 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a221oi_4 | !A1&!A2&B1&!B2&!C1 | 67.37 | 4.174 | 1.019 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&!B1&!B2&!C1&!C2 | 13.57 | 0.2046 | 0.1317 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&!B1&!B2&!C1&C2 | 14.03 | 0.7259 | 0.1828 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&!B1&!B2&C1&!C2 | 1.747e+04 | 0.777 | 0.1989 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&!B1&B2&!C1&!C2 | 14.31 | 1.06 | 0.1828 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&!B1&B2&C1&!C2 | 1.747e+04 | 1.632 | 0.2501 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&B1&!B2&!C1&!C2 | 1.752e+04 | 0.8682 | 0.1989 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&B1&!B2&!C1&C2 | 1.752e+04 | 1.389 | 0.2501 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&!A2&B1&!B2&C1&!C2 | 2.202e+04 | 1.441 | 0.2662 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | !A1&A2&!B1&!B2&!C1&!C2 | 14.26 | 1.013 | 0.1828 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | A1&!A2&!B1&!B2&!C1&!C2 | 19.08 | 0.6181 | 0.199 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a222oi_1 | A1&!A2&!B1&!B2&C1&!C2 | 24.74 | 1.191 | 0.2662 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_1 | !A1&!A2&!B1&!B2 | 9.955 | 0.0589 | 0.08858 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_1 | !A1&!A2&!B1&B2 | 10.12 | 0.304 | 0.1417 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_1 | !A1&!A2&B1&!B2 | 15.12 | 0.2457 | 0.1573 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_1 | !A1&A2&!B1&!B2 | 10.14 | 0.3095 | 0.1417 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_1 | A1&!A2&!B1&!B2 | 15.14 | 0.2731 | 0.1572 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_4 | !A1&!A2&!B1&B2 | 31.76 | 2.085 | 0.5667 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_4 | !A1&!A2&B1&!B2 | 51.7 | 1.66 | 0.6291 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a22oi_4 | A1&A2&B1&B2 | 0.2929 | 3.407 | 4.978 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a2bb2oi_2 | A1_N&A2_N&!B1&!B2 | 24.48 | 1.706 | 1.528 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a31o_2 | !A1&!A2&!A3&!B1 | 163.4 | 3.475 | 1.399 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a31o_4 | !A1&!A2&!A3&!B1 | 295.1 | 6.861 | 2.799 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a31oi_1 | !A1&!A2&!A3&!B1 | 97.97 | 0.3518 | 0.1417 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a31oi_1 | A1&!A2&!A3&!B1 | 15.4 | 0.3686 | 0.1752 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a31oi_2 | !A1&!A2&!A3&!B1 | 17.3 | 0.8266 | 0.2826 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a31oi_4 | !A1&!A2&!A3&!B1 | 31.76 | 2.063 | 0.5654 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32o_1 | !A1&!A2&A3&B1&!B2 | 179.6 | 1.924 | 0.7861 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32o_2 | !A1&!A2&!A3&!B1&!B2 | 164.3 | 8.016 | 1.346 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32o_2 | !A1&!A2&!A3&!B1&B2 | 164.5 | 8.524 | 1.399 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32o_2 | !A1&!A2&!A3&B1&!B2 | 213.5 | 8.397 | 1.415 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&!A2&!A3&!B1&!B2 | 10.02 | 0.05609 | 0.08801 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&!A2&A3&!B1&!B2 | 10.03 | 0.07817 | 0.0884 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&!A2&A3&!B1&B2 | 10.35 | 0.5045 | 0.1415 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&!A2&A3&B1&!B2 | 15.27 | 0.3084 | 0.1571 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&A2&!A3&!B1&!B2 | 10.08 | 0.06866 | 0.0998 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&A2&!A3&!B1&B2 | 10.41 | 0.495 | 0.1529 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&A2&!A3&B1&!B2 | 15.32 | 0.2989 | 0.1685 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | !A1&A2&A3&!B1&!B2 | 10.38 | 0.5306 | 0.1415 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | A1&!A2&!A3&!B1&!B2 | 15.14 | 0.07319 | 0.1216 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | A1&!A2&A3&!B1&!B2 | 15.35 | 0.4035 | 0.1571 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_1 | A1&A2&!A3&!B1&!B2 | 20.15 | 0.2954 | 0.1907 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_2 | !A1&!A2&!A3&!B1&B2 | 17.24 | 0.7973 | 0.2822 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_2 | !A1&!A2&!A3&B1&!B2 | 27.25 | 0.6329 | 0.3134 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_4 | !A1&!A2&!A3&!B1&!B2 | 30.39 | 0.2656 | 0.3519 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_4 | !A1&!A2&!A3&!B1&B2 | 31.72 | 2.002 | 0.5644 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_4 | !A1&!A2&!A3&B1&!B2 | 51.71 | 1.581 | 0.6267 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a32oi_4 | A1&!A2&!A3&!B1&!B2 | 5.519 | 0.3434 | 0.4861 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_1 | !A_N&!B&!C&!D | 180.4 | 5.907 | 0.7377 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_1 | A_N&B&!C&!D | 131.3 | 6.39 | 3.93 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_2 | A_N&!B&!C&!D | 163.6 | 5.712 | 4.555 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_2 | A_N&!B&!C&D | 163.6 | 5.719 | 4.555 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_4 | !A_N&!B&!C&!D | 276.8 | 3.54 | 2.636 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_4 | A_N&!B&!C&!D | 228.1 | 3.808 | 5.824 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4b_4 | A_N&B&!C&!D | 228.1 | 3.816 | 5.836 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4bb_1 | !A_N&B_N&!C&!D | 213.5 | 6.846 | 4.002 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4bb_1 | A_N&!B_N&!C&!D | 164.2 | 6.707 | 3.973 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4bb_4 | A_N&B_N&!C&!D | 260.8 | 4.452 | 9.089 |
| sky130_fd_sc_hdll | tt_025C_1v80 | and4bb_4 | A_N&B_N&!C&D | 260.8 | 4.458 | 9.089 |
| sky130_fd_sc_hdll | tt_025C_1v80 | clkinvlp_4 | !A | 10.07 | 0.09555 | 0.07964 |
| sky130_fd_sc_hdll | tt_025C_1v80 | einvp_1 | A&!TE | 9.415 | 0.4579 | 0.1097 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand2_1 | !A&!B | 6.599 | 0.03006 | 0.0444 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand2_8 | !A&!B | 0.03314 | 0.4022 | 0.3555 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | !A&!B&!C | 65.07 | 0.02263 | 0.04408 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | !A&B&!C | 6.648 | 0.03372 | 0.05584 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | A&!B&!C | 11.69 | 0.03936 | 0.0776 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_2 | !A&!B&!C | 1.057 | 0.04059 | 0.08837 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_4 | !A&!B&!C | 1.804 | 0.09947 | 0.1763 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | !A&!B&!C&!D | 65.09 | 0.01981 | 0.04365 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | !A&!B&!C&D | 65.09 | 0.0266 | 0.04389 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | !A&!B&C&!D | 65.09 | 0.02419 | 0.04405 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | !A&B&!C&!D | 65.12 | 0.0248 | 0.05544 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | !A&B&!C&D | 6.66 | 0.04383 | 0.05567 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | A&!B&!C&!D | 113.7 | 0.0303 | 0.07712 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | A&!B&!C&D | 11.71 | 0.04954 | 0.07744 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | A&!B&C&!D | 113.8 | 0.04183 | 0.08623 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_1 | A&B&!C&!D | 16.59 | 0.04706 | 0.113 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_2 | !A&B&!C&D | 1.114 | 0.0774 | 0.1108 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_2 | A&!B&!C&D | 2.145 | 0.0877 | 0.1544 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_4 | !A&!B&C&!D | 16.82 | 0.1012 | 0.1752 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_4 | !A&B&!C&!D | 17.04 | 0.1051 | 0.2208 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_4 | A&!B&!C&!D | 37.28 | 0.1091 | 0.3076 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_4 | A&!B&!C&D | 37.29 | 0.1981 | 0.3088 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_4 | A&!B&C&!D | 4.057 | 0.202 | 0.344 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4_4 | A&B&!C&!D | 6.056 | 0.2237 | 0.4511 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4b_1 | !A_N&!B&C&!D | 15.43 | 0.4375 | 0.1291 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4b_1 | A_N&!B&!C&!D | 97.84 | 0.7683 | 3.309 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4b_1 | A_N&!B&!C&D | 97.84 | 0.7748 | 3.309 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4b_4 | !A_N&!B&!C&D | 4.529 | 0.3959 | 0.4064 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4b_4 | !A_N&!B&C&!D | 40.89 | 0.3949 | 0.4416 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4bb_2 | !A_N&!B_N&!C&!D | 37.17 | 0.8363 | 0.3118 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand4bb_4 | !A_N&B_N&!C&!D | 44.51 | 2.317 | 1.035 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nor2_8 | A&B | 0.302 | 30.45 | 4.978 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nor4_4 | A&B&C&D | 0.09943 | 16.99 | 2.489 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nor4bb_2 | A&B&!C_N&!D_N | 17.16 | 0.7259 | 1.331 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o211ai_1 | !A1&!A2&B1&!C1 | 6.705 | 0.07075 | 0.06117 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o211ai_4 | !A1&!A2&!B1&!C1 | 16.87 | 0.1428 | 0.1752 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o211ai_4 | !A1&A2&!B1&!C1 | 16.88 | 0.2065 | 0.1762 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o211ai_4 | A1&!A2&!B1&!C1 | 16.88 | 0.2065 | 0.1761 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o211ai_4 | A1&A2&!B1&!C1 | 16.88 | 0.446 | 0.1762 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o21bai_1 | !A1&!A2&B1_N | 0.3045 | 10.66 | 3.318 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221a_1 | !A1&!A2&B1&B2&C1 | 27.81 | 2.506 | 0.8851 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_1 | !A1&!A2&!B1&!B2&!C1 | 0.7024 | 0.03607 | 0.05169 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_2 | !A1&!A2&!B1&!B2&!C1 | 10.01 | 0.08318 | 0.1033 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_2 | !A1&!A2&!B1&!B2&C1 | 25.35 | 0.1839 | 0.2367 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_2 | !A1&!A2&!B1&B2&!C1 | 10.1 | 0.1406 | 0.1324 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_2 | !A1&!A2&B1&!B2&!C1 | 10.1 | 0.1405 | 0.1324 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_2 | !A1&!A2&B1&B2&!C1 | 10.11 | 0.06922 | 0.1324 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_4 | !A1&!A2&!B1&!B2&C1 | 47.76 | 0.413 | 0.4735 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_4 | !A1&!A2&!B1&B2&!C1 | 17.15 | 0.3314 | 0.2648 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_4 | !A1&!A2&B1&!B2&!C1 | 17.15 | 0.4925 | 0.2649 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_4 | !A1&!A2&B1&B2&!C1 | 17.15 | 0.2716 | 0.2657 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o221ai_4 | A1&A2&B1&!B2&C1 | 62.97 | 4.57 | 5.427 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22a_2 | !A1&A2&B1&B2 | 17.05 | 1.444 | 1.446 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22a_2 | A1&!A2&B1&B2 | 22.16 | 1.823 | 0.9225 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22a_2 | A1&A2&B1&B2 | 16.97 | 0.7196 | 1.439 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22a_4 | !A1&A2&B1&B2 | 31.14 | 2.845 | 2.893 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22a_4 | A1&!A2&B1&B2 | 41.11 | 3.005 | 1.846 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22a_4 | A1&A2&B1&B2 | 31.02 | 1.745 | 2.88 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o22ai_4 | !A1&!A2&!B1&!B2 | 0.03285 | 0.4006 | 0.3542 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o2bb2a_4 | !A1_N&!A2_N&B1&!B2 | 48.41 | 4.387 | 1.947 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o2bb2a_4 | !A1_N&!A2_N&B1&B2 | 38.28 | 3.014 | 2.981 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o2bb2ai_1 | !A1_N&!A2_N&B1&B2 | 13.35 | 0.8393 | 1.296 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o2bb2ai_4 | !A1_N&!A2_N&!B1&!B2 | 63.44 | 3.484 | 0.9294 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o32ai_1 | !A1&A2&A3&B1&!B2 | 15.16 | 1.475 | 0.7275 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o32ai_1 | A1&A2&!A3&B1&B2 | 14.88 | 0.2706 | 0.7228 |
| sky130_fd_sc_hdll | tt_025C_1v80 | o32ai_1 | A1&A2&A3&B1&!B2 | 15.16 | 1.459 | 0.7274 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or2_4 | A&B | 21.46 | 1.905 | 1.013 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or3_1 | A&B&!C | 15.23 | 0.35 | 0.2919 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or3_2 | A&B&!C | 178.2 | 0.7741 | 0.3895 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_1 | A&B&!C&!D | 20.01 | 0.3486 | 0.3011 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_1 | A&B&C&!D | 15.2 | 0.3203 | 0.2917 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_2 | A&!B&C&!D | 18.88 | 0.7942 | 0.3894 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_2 | A&!B&C&D | 130.6 | 0.7719 | 3.458 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_2 | A&B&!C&!D | 222.9 | 0.7985 | 0.3985 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_2 | A&B&C&!D | 178.2 | 0.7748 | 0.3891 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4_2 | A&B&C&D | 130.6 | 0.7631 | 3.458 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4b_2 | A&B&!C&!D_N | 163.5 | 1.243 | 3.502 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4b_2 | A&B&!C&D_N | 255.7 | 1.592 | 3.664 |
| sky130_fd_sc_hdll | tt_025C_1v80 | or4b_2 | A&B&C&D_N | 210.9 | 1.57 | 3.654 |
| sky130_fd_sc_hdll | tt_025C_1v80 | xnor2_4 | !A&!B | 62.82 | 3.038 | 0.9294 |

## hd over hdll

Per cell and corner, the median over the states that both libraries measured above zero of erleak's hd figure over its hdll figure.

| Corner | Cells | Median | Least | Greatest |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 238 | 3.28 | 1.13 (clkinvlp_2) | 4.25 (and4_4) |
| ss_n40C_1v44 | 243 | 1.86 | 0.348 (dlygate4sd3_1) | 3.07 (and4_4) |
| ff_100C_1v95 | 238 | 3.13 | 1.12 (clkinvlp_4) | 4.77 (and4_4) |
| tt_100C_1v80 | 238 | 1.41 | 1.05 (a221oi_2) | 2.12 (nand2_8) |
| tt_125C_1v80 | 243 | 1.31 | 0.815 (nor4_2) | 2.04 (nand3_1) |

## What the misses are not, and what the one passing hd corner rests on

The review of the whole-library plan tried the two causes left open for the sky130 misses, with batch decks that reproduce erleak's medians exactly. Junction areas and perimeters extracted from the kit's layout with magic gave hd medians of 52.8%, 92.6% and 93.5% at tt_025C_1v80, ff_100C_1v95 and tt_100C_1v80; the older model set (libs.tech/ngspice) gave 57.3%, 74.1% and 94.0%. Neither explains the shipped tables, so erleak keeps the plain netlists and the combined models. These figures are the review's; this audit did not rerun them.

States that read the junction floor (floor_limited in the results tables: at most three times the floor power of the cell's reverse-biased zero-area junctions):

| Library | Corner | Written states | On the floor |
|---|---|---:|---:|
| sky130_fd_sc_hd | tt_025C_1v80 | 4471 | 426 |
| sky130_fd_sc_hd | ss_n40C_1v44 | 4481 | 2375 |
| sky130_fd_sc_hd | ff_100C_1v95 | 4474 | 0 |
| sky130_fd_sc_hd | tt_100C_1v80 | 4472 | 1 |
| sky130_fd_sc_hd | tt_125C_1v80 | 4481 | 0 |
| sky130_fd_sc_hdll | tt_025C_1v80 | 2788 | 571 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | 2793 | 2447 |
| sky130_fd_sc_hdll | ff_100C_1v95 | 2793 | 0 |
| sky130_fd_sc_hdll | tt_100C_1v80 | 2792 | 0 |
| sky130_fd_sc_hdll | tt_125C_1v80 | 2793 | 0 |

hd at ss_n40C_1v44, the one sky130 corner whose six cells pass the gate, rests on that floor: 2375 of its 4481 written states read it, so their figures measure the netlist's zero-area junctions rather than its devices.
