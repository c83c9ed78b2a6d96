# Multiple-input-switching delay

Liberty's delay tables hold single-input switching: one input moves while the others hold the level at which it alone controls the output. Here two or three inputs of nand2_1, nand3_1, nor3_2 and a21oi_1 ramp in one direction toward one output edge, on the cell's own transient deck (decks/mis_transient.sp, in the sessions of the leakage path). Input k of a set arrives at k times the skew, swept over plus and minus 2 input slews in 21 steps, at the kit's index_1 slews nearest 0.05 and 0.5 ns and at 2 and 20 fF. Each input is a linear ramp whose time between the slew thresholds of the kit's Liberty header is the slew, and every threshold is that header's. The delay runs from the input whose arrival first changes the cell's function, taken from the function and the order of arrival, to the output's crossing, and each point is compared with the single-input delay of that input with the others at the levels they hold when it arrives. mux2i_1 and einvp_1 are left out: no two of their inputs steer the output toward one edge through parallel or series devices of one stage. Nothing is written to Liberty, which has no construct for it. Figures from run make mis, 2026-12-20, ngspice-45.

The skew range is where the delay differs from the single-input delay by more than 5%, each end interpolated between sweep points; clipped means it reaches an end of the sweep.

## sky130_fd_sc_hd at tt_025C_1v80

104 sweeps. The zero-skew delay ranges from -0.305 times the single-input delay (nor3_2 A+B+C rise, 650.7 ps, 2 fF) to 1.95 times (nand3_1 A+B+C rise, 650.7 ps, 2 fF). Clipped ranges: 21.

| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew (ps) | Ratio | Beyond 5% (ps) | Largest deviation |
|---|---|---|---:|---:|---|---:|---:|---:|---|---:|
| nand2_1 | A+B rise | fall | 53.13 | 2 | B | 40.55 | 47 | 1.159 | -26.6 to 11.9 | +15.9% at 0 ps |
| nand2_1 | A+B rise | fall | 53.13 | 20 | B | 138.6 | 147 | 1.061 | -7.78 to 4.03 | +6.1% at 0 ps |
| nand2_1 | A+B rise | fall | 650.7 | 2 | B | 77.96 | 135.3 | 1.736 | -438 to 381 | +73.6% at 0 ps |
| nand2_1 | A+B rise | fall | 650.7 | 20 | B | 283.7 | 370.4 | 1.305 | -222 to 244 | +30.5% at 0 ps |
| nand2_1 | A+B fall | rise | 53.13 | 2 | A | 50.7 | 39.47 | 0.779 | -35.2 to 23.5 | -23.1% at -10.6 ps |
| nand2_1 | A+B fall | rise | 53.13 | 20 | A | 186 | 108.4 | 0.583 | -106 to 106 (clipped) | -41.7% at 0 ps |
| nand2_1 | A+B fall | rise | 650.7 | 2 | A | 200.5 | 145.4 | 0.725 | -300 to 145 | -27.5% at 0 ps |
| nand2_1 | A+B fall | rise | 650.7 | 20 | A | 455.9 | 340.8 | 0.748 | -282 to 255 | -25.2% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 53.13 | 2 | B | 53.45 | 58.47 | 1.094 | -31.8 to 7.39 | +14.5% at -10.6 ps |
| nand3_1 | A+B rise (C=1) | fall | 53.13 | 20 | B | 191.8 | 200.1 | 1.043 | -12.8 to -7.36 | +5.3% at -10.6 ps |
| nand3_1 | A+B rise (C=1) | fall | 650.7 | 2 | B | 106.5 | 161.7 | 1.518 | -432 to 337 | +51.8% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 650.7 | 20 | B | 350.9 | 428.5 | 1.221 | -195 to 198 | +22.1% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 53.13 | 2 | A | 52.9 | 41.08 | 0.777 | -36.7 to 24.6 | -23.6% at -10.6 ps |
| nand3_1 | A+B fall (C=1) | rise | 53.13 | 20 | A | 188.4 | 110 | 0.584 | -106 to 106 (clipped) | -41.6% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 650.7 | 2 | A | 206.7 | 150.5 | 0.728 | -284 to 147 | -27.2% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 650.7 | 20 | A | 458.3 | 342.9 | 0.748 | -282 to 255 | -25.2% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 53.13 | 2 | C | 55.51 | 55.08 | 0.992 | -26 to 106 (clipped) | -18.6% at 31.9 ps |
| nand3_1 | A+C rise (B=1) | fall | 53.13 | 20 | C | 193.8 | 196.7 | 1.015 | none | -4.2% at 63.8 ps |
| nand3_1 | A+C rise (B=1) | fall | 650.7 | 2 | C | 103.1 | 152.9 | 1.483 | -379 to 1.3e+03 (clipped) | +48.3% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 650.7 | 20 | C | 314.1 | 415.7 | 1.323 | -159 to 206 | +32.3% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 53.13 | 2 | A | 52.9 | 40.59 | 0.767 | -64.6 to 25.5 | -31.9% at -10.6 ps |
| nand3_1 | A+C fall (B=1) | rise | 53.13 | 20 | A | 188.4 | 109.1 | 0.579 | -106 to 106 (clipped) | -43.4% at -10.6 ps |
| nand3_1 | A+C fall (B=1) | rise | 650.7 | 2 | A | 206.7 | 150.5 | 0.728 | -454 to 149 | -27.2% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 650.7 | 20 | A | 458.3 | 342.5 | 0.747 | -327 to 256 | -25.3% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 53.13 | 2 | C | 55.51 | 63.14 | 1.138 | -24.3 to 16.5 | +13.8% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 53.13 | 20 | C | 193.8 | 204.1 | 1.053 | -3.08 to 1.68 | +5.3% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 650.7 | 2 | C | 103.1 | 168.7 | 1.636 | -372 to 377 | +63.6% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 650.7 | 20 | C | 314.1 | 408.2 | 1.299 | -183 to 237 | +29.9% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 53.13 | 2 | B | 61.43 | 45.47 | 0.740 | -37.1 to 32.4 | -26.0% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 53.13 | 20 | B | 196.2 | 113.3 | 0.577 | -106 to 106 (clipped) | -42.3% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 650.7 | 2 | B | 236.5 | 173.4 | 0.733 | -239 to 167 | -26.7% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 650.7 | 20 | B | 469 | 350.6 | 0.747 | -284 to 260 | -25.3% at 0 ps |
| nand3_1 | A+B+C rise | fall | 53.13 | 2 | C | 55.51 | 65.13 | 1.173 | -33 to 82.5 | +20.0% at -10.6 ps |
| nand3_1 | A+B+C rise | fall | 53.13 | 20 | C | 193.8 | 209.2 | 1.079 | -26 to 9.08 | +8.1% at -10.6 ps |
| nand3_1 | A+B+C rise | fall | 650.7 | 2 | C | 103.1 | 201.3 | 1.951 | -432 to 1.3e+03 (clipped) | +95.1% at 0 ps |
| nand3_1 | A+B+C rise | fall | 650.7 | 20 | C | 314.1 | 461.9 | 1.470 | -216 to 227 | +47.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 53.13 | 2 | A | 52.9 | 35.98 | 0.680 | -36.1 to 22.3 | -32.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 53.13 | 20 | A | 188.4 | 83.46 | 0.443 | -106 to 106 (clipped) | -55.7% at 0 ps |
| nand3_1 | A+B+C fall | rise | 650.7 | 2 | A | 206.7 | 123.5 | 0.597 | -250 to 133 | -40.3% at 0 ps |
| nand3_1 | A+B+C fall | rise | 650.7 | 20 | A | 458.3 | 289.4 | 0.632 | -283 to 254 | -36.8% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 53.13 | 2 | A | 33.05 | 22.76 | 0.689 | -21.9 to 55.8 | -31.1% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 53.13 | 20 | A | 65.86 | 43.53 | 0.661 | -45 to 42.4 | -33.9% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 650.7 | 2 | A | 78.28 | 17.29 | 0.221 | -182 to 412 | -77.9% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 650.7 | 20 | A | 185.1 | 105 | 0.567 | -205 to 222 | -43.3% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 53.13 | 2 | B | 106 | 123.1 | 1.162 | -7.73 to 24.4 | +16.2% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 53.13 | 20 | B | 318.9 | 338.4 | 1.061 | -2.35 to 6.47 | +6.1% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 650.7 | 2 | B | 268.3 | 343.7 | 1.281 | -149 to 265 | +28.1% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 650.7 | 20 | B | 539.3 | 603.1 | 1.118 | -118 to 123 | +11.8% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 53.13 | 2 | A | 33.05 | 18.47 | 0.559 | -18.2 to 39.3 | -44.1% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 53.13 | 20 | A | 65.86 | 41.35 | 0.628 | -41.2 to 54.5 | -37.2% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 650.7 | 2 | A | 78.28 | -6.675 | -0.085 | -379 to 490 | -108.5% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 650.7 | 20 | A | 185.1 | 94.56 | 0.511 | -202 to 324 | -48.9% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 53.13 | 2 | C | 74.71 | 90.68 | 1.214 | -106 to 39.8 (clipped) | -33.6% at -31.9 ps |
| nor3_2 | A+C fall (B=0) | rise | 53.13 | 20 | C | 288.6 | 306.9 | 1.063 | -106 to 12.3 (clipped) | -12.3% at -42.5 ps |
| nor3_2 | A+C fall (B=0) | rise | 650.7 | 2 | C | 243.5 | 304.1 | 1.249 | -1.3e+03 to 259 (clipped) | +24.9% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 650.7 | 20 | C | 526.6 | 577.8 | 1.097 | -484 to 104 | +9.7% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 53.13 | 2 | B | 32.46 | 19.32 | 0.595 | -16.4 to 27.9 | -40.5% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 53.13 | 20 | B | 64.37 | 41.87 | 0.651 | -41 to 46 | -34.9% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 650.7 | 2 | B | 61.64 | -6.593 | -0.107 | -454 to 384 | -110.7% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 650.7 | 20 | B | 175.5 | 95.21 | 0.542 | -203 to 237 | -45.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 53.13 | 2 | C | 74.71 | 103.4 | 1.383 | -106 to 52.1 (clipped) | +38.3% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 53.13 | 20 | C | 288.6 | 319.4 | 1.106 | -6.03 to 28.1 | +10.6% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 650.7 | 2 | C | 243.5 | 321 | 1.318 | -127 to 333 | +31.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 650.7 | 20 | C | 526.6 | 596.3 | 1.132 | -95.8 to 142 | +13.2% at 0 ps |
| nor3_2 | A+B+C rise | fall | 53.13 | 2 | A | 33.05 | 15.81 | 0.478 | -17.4 to 55.8 | -52.2% at 0 ps |
| nor3_2 | A+B+C rise | fall | 53.13 | 20 | A | 65.86 | 34.3 | 0.521 | -40.4 to 41.9 | -47.9% at 0 ps |
| nor3_2 | A+B+C rise | fall | 650.7 | 2 | A | 78.28 | -23.91 | -0.305 | -454 to 412 | -130.5% at 0 ps |
| nor3_2 | A+B+C rise | fall | 650.7 | 20 | A | 185.1 | 64.26 | 0.347 | -203 to 228 | -65.3% at 0 ps |
| nor3_2 | A+B+C fall | rise | 53.13 | 2 | C | 74.71 | 118.3 | 1.583 | -106 to 52.2 (clipped) | +58.3% at 0 ps |
| nor3_2 | A+B+C fall | rise | 53.13 | 20 | C | 288.6 | 336.1 | 1.164 | -7.6 to 31 | +16.4% at 0 ps |
| nor3_2 | A+B+C fall | rise | 650.7 | 2 | C | 243.5 | 371.1 | 1.524 | -1.3e+03 to 334 (clipped) | +52.4% at 0 ps |
| nor3_2 | A+B+C fall | rise | 650.7 | 20 | C | 526.6 | 633.5 | 1.203 | -112 to 177 | +20.3% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 53.13 | 2 | A2 | 48.34 | 54.91 | 1.136 | -22.4 to 12 | +13.6% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 53.13 | 20 | A2 | 147.2 | 154.5 | 1.049 | none | +4.9% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 650.7 | 2 | A2 | 110.1 | 173.4 | 1.575 | -381 to 359 | +57.5% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 650.7 | 20 | A2 | 297.2 | 385.1 | 1.296 | -212 to 238 | +29.6% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 53.13 | 2 | A1 | 91.75 | 74.92 | 0.817 | -53.1 to 36.8 | -24.8% at -10.6 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 53.13 | 20 | A1 | 369.5 | 279.3 | 0.756 | -106 to 106 (clipped) | -25.5% at -10.6 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 650.7 | 2 | A1 | 259.5 | 200.2 | 0.771 | -263 to 135 | -22.9% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 650.7 | 20 | A1 | 595.7 | 465.2 | 0.781 | -326 to 291 | -21.9% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 53.13 | 2 | A1 | 46.59 | 24.35 | 0.523 | -16.6 to 38.8 | -47.7% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 53.13 | 20 | A1 | 145.4 | 66.03 | 0.454 | -61.4 to 106 (clipped) | -54.6% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 650.7 | 2 | A1 | 105.4 | 12.98 | 0.123 | -130 to 376 | -87.7% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 650.7 | 20 | A1 | 320.5 | 172.3 | 0.538 | -214 to 321 | -46.2% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 53.13 | 2 | B1 | 73.1 | 89.06 | 1.218 | -106 to 29.8 (clipped) | +21.8% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 53.13 | 20 | B1 | 350 | 370.2 | 1.058 | -1.55 to 4.82 | +5.8% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 650.7 | 2 | B1 | 244.3 | 317.3 | 1.298 | -132 to 273 | +29.8% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 650.7 | 20 | B1 | 602.9 | 662.5 | 1.099 | -84.8 to 101 | +9.9% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 53.13 | 2 | A2 | 48.34 | 26.03 | 0.539 | -10.3 to 39.8 | -46.1% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 53.13 | 20 | A2 | 147.2 | 66.67 | 0.453 | -59.6 to 106 (clipped) | -54.7% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 650.7 | 2 | A2 | 110.1 | 22.36 | 0.203 | -124 to 353 | -79.7% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 650.7 | 20 | A2 | 297.2 | 170.5 | 0.574 | -204 to 288 | -42.6% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 53.13 | 2 | B1 | 92.05 | 107.9 | 1.172 | -106 to 27.9 (clipped) | +17.2% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 53.13 | 20 | B1 | 369.2 | 386.8 | 1.048 | none | +4.8% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 650.7 | 2 | B1 | 285.3 | 358.1 | 1.255 | -146 to 246 | +25.5% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 650.7 | 20 | B1 | 621.8 | 681.2 | 1.096 | -82.1 to 97.5 | +9.6% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 53.13 | 2 | A2 | 48.34 | 27.43 | 0.567 | -9.94 to 40.7 | -43.3% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 53.13 | 20 | A2 | 147.2 | 68.61 | 0.466 | -30.2 to 106 (clipped) | -53.4% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 650.7 | 2 | A2 | 110.1 | 35.91 | 0.326 | -128 to 214 | -67.4% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 650.7 | 20 | A2 | 297.2 | 196.1 | 0.660 | -114 to 240 | -34.0% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 53.13 | 2 | B1 | 61.51 | 75.97 | 1.235 | -77.4 to 18.2 | -27.7% at -10.6 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 53.13 | 20 | B1 | 263.8 | 283.1 | 1.073 | -106 to 6.84 (clipped) | -25.5% at -10.6 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 650.7 | 2 | B1 | 224.3 | 279.1 | 1.244 | -433 to 168 | +24.4% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 650.7 | 20 | B1 | 530.1 | 572.1 | 1.079 | -349 to 60.9 | -11.5% at -130 ps |

## sky130_fd_sc_hd at ss_n40C_1v44

104 sweeps. The zero-skew delay ranges from 0.374 times the single-input delay (nand3_1 A+B+C fall, 28.17 ps, 20 fF) to 1.48 times (nor3_2 A+B+C fall, 28.17 ps, 2 fF). Clipped ranges: 27.

| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew (ps) | Ratio | Beyond 5% (ps) | Largest deviation |
|---|---|---|---:|---:|---|---:|---:|---:|---|---:|
| nand2_1 | A+B rise | fall | 28.17 | 2 | B | 52.46 | 56.78 | 1.082 | -20.4 to 10.3 | +13.6% at -5.63 ps |
| nand2_1 | A+B rise | fall | 28.17 | 20 | B | 212.2 | 217.8 | 1.026 | none | +3.7% at -5.63 ps |
| nand2_1 | A+B rise | fall | 630 | 2 | B | 262.7 | 312.8 | 1.191 | -219 to 155 | +19.1% at 0 ps |
| nand2_1 | A+B rise | fall | 630 | 20 | B | 487.8 | 547.7 | 1.123 | -98.3 to 97.6 | +12.3% at 0 ps |
| nand2_1 | A+B fall | rise | 28.17 | 2 | A | 98.43 | 63.94 | 0.650 | -56.3 to 56.3 (clipped) | -42.5% at -5.63 ps |
| nand2_1 | A+B fall | rise | 28.17 | 20 | A | 504.4 | 267.8 | 0.531 | -56.3 to 56.3 (clipped) | -48.0% at -5.63 ps |
| nand2_1 | A+B fall | rise | 630 | 2 | A | 480.1 | 426.8 | 0.889 | -163 to 84 | -11.1% at 0 ps |
| nand2_1 | A+B fall | rise | 630 | 20 | A | 890.6 | 657.4 | 0.738 | -428 to 399 | -26.2% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 28.17 | 2 | B | 75.13 | 80.4 | 1.070 | -27.3 to 9.5 | +18.5% at -5.63 ps |
| nand3_1 | A+B rise (C=1) | fall | 28.17 | 20 | B | 309.8 | 316.8 | 1.022 | none | +4.5% at -5.63 ps |
| nand3_1 | A+B rise (C=1) | fall | 630 | 2 | B | 297.5 | 345.1 | 1.160 | -220 to 124 | +16.0% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 630 | 20 | B | 582.4 | 632.6 | 1.086 | -81.1 to 69.5 | +8.6% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 28.17 | 2 | A | 105.3 | 67.96 | 0.646 | -56.3 to 56.3 (clipped) | -43.0% at -5.63 ps |
| nand3_1 | A+B fall (C=1) | rise | 28.17 | 20 | A | 510.9 | 271.9 | 0.532 | -56.3 to 56.3 (clipped) | -48.0% at -5.63 ps |
| nand3_1 | A+B fall (C=1) | rise | 630 | 2 | A | 487.8 | 432.8 | 0.887 | -160 to 86.3 | -11.3% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 630 | 20 | A | 897.2 | 661.1 | 0.737 | -433 to 405 | -26.3% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 28.17 | 2 | C | 79.97 | 75.92 | 0.949 | -25.7 to 56.3 (clipped) | -17.5% at 39.4 ps |
| nand3_1 | A+C rise (B=1) | fall | 28.17 | 20 | C | 314.7 | 312.3 | 0.992 | none | +3.5% at -5.63 ps |
| nand3_1 | A+C rise (B=1) | fall | 630 | 2 | C | 293.5 | 333.9 | 1.137 | -194 to 876 | +13.7% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 630 | 20 | C | 562.7 | 622.2 | 1.106 | -86.8 to 71.1 | +10.6% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 28.17 | 2 | A | 105.3 | 66.29 | 0.630 | -56.3 to 56.3 (clipped) | -51.5% at -5.63 ps |
| nand3_1 | A+C fall (B=1) | rise | 28.17 | 20 | A | 510.9 | 269.7 | 0.528 | -56.3 to 56.3 (clipped) | -50.3% at -5.63 ps |
| nand3_1 | A+C fall (B=1) | rise | 630 | 2 | A | 487.8 | 432 | 0.886 | -388 to 87.3 | -11.4% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 630 | 20 | A | 897.2 | 660.2 | 0.736 | -492 to 406 | -26.4% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 28.17 | 2 | C | 79.97 | 86.77 | 1.085 | -20.3 to 18.5 | +10.9% at -5.63 ps |
| nand3_1 | B+C rise (A=1) | fall | 28.17 | 20 | C | 314.7 | 322.8 | 1.026 | none | +3.1% at -5.63 ps |
| nand3_1 | B+C rise (A=1) | fall | 630 | 2 | C | 293.5 | 354.8 | 1.209 | -174 to 160 | +20.9% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 630 | 20 | C | 562.7 | 630.1 | 1.120 | -93.5 to 101 | +12.0% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 28.17 | 2 | B | 127.2 | 78.12 | 0.614 | -56.3 to 56.3 (clipped) | -42.4% at -5.63 ps |
| nand3_1 | B+C fall (A=1) | rise | 28.17 | 20 | B | 532.2 | 281.2 | 0.528 | -56.3 to 56.3 (clipped) | -48.1% at -5.63 ps |
| nand3_1 | B+C fall (A=1) | rise | 630 | 2 | B | 514.4 | 453.2 | 0.881 | -137 to 96.8 | -11.9% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 630 | 20 | B | 920.4 | 671.9 | 0.730 | -447 to 428 | -27.0% at 0 ps |
| nand3_1 | A+B+C rise | fall | 28.17 | 2 | C | 79.97 | 90.56 | 1.132 | -30 to 14.4 | +27.4% at -5.63 ps |
| nand3_1 | A+B+C rise | fall | 28.17 | 20 | C | 314.7 | 329 | 1.046 | -15 to -0.91 | +7.3% at -5.63 ps |
| nand3_1 | A+B+C rise | fall | 630 | 2 | C | 293.5 | 384.7 | 1.310 | -236 to 125 | +31.0% at 0 ps |
| nand3_1 | A+B+C rise | fall | 630 | 20 | C | 562.7 | 661.3 | 1.175 | -115 to 110 | +17.5% at 0 ps |
| nand3_1 | A+B+C fall | rise | 28.17 | 2 | A | 105.3 | 54.71 | 0.520 | -56.3 to 56.3 (clipped) | -56.4% at -5.63 ps |
| nand3_1 | A+B+C fall | rise | 28.17 | 20 | A | 510.9 | 191.1 | 0.374 | -56.3 to 56.3 (clipped) | -63.8% at -5.63 ps |
| nand3_1 | A+B+C fall | rise | 630 | 2 | A | 487.8 | 406.9 | 0.834 | -179 to 97.5 | -16.6% at 0 ps |
| nand3_1 | A+B+C fall | rise | 630 | 20 | A | 897.2 | 582.2 | 0.649 | -447 to 401 | -35.1% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 28.17 | 2 | A | 31.12 | 24.32 | 0.782 | -14.5 to 40.4 | -21.8% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 28.17 | 20 | A | 78.86 | 47.37 | 0.601 | -53.3 to 52.7 | -39.9% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 630 | 2 | A | 230.5 | 180.3 | 0.782 | -102 to 110 | -21.8% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 630 | 20 | A | 350.4 | 275.9 | 0.787 | -150 to 157 | -21.3% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 28.17 | 2 | B | 311.7 | 355.9 | 1.142 | -5.61 to 19.5 | +14.2% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 28.17 | 20 | B | 1074 | 1133 | 1.055 | -1.08 to 4.45 | +5.5% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 630 | 2 | B | 666.2 | 736.9 | 1.106 | -69.3 to 100 | +10.6% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 630 | 20 | B | 1422 | 1497 | 1.053 | -6.74 to 9.77 | +5.3% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 28.17 | 2 | A | 31.12 | 22.98 | 0.738 | -11.8 to 17.1 | -26.2% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 28.17 | 20 | A | 78.86 | 45.42 | 0.576 | -49.8 to 56.3 (clipped) | -42.4% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 630 | 2 | A | 230.5 | 162.3 | 0.704 | -106 to 478 | -29.6% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 630 | 20 | A | 350.4 | 269.5 | 0.769 | -143 to 207 | -23.1% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 28.17 | 2 | C | 238.3 | 283.3 | 1.189 | -56.3 to 34.1 (clipped) | -29.3% at -33.8 ps |
| nor3_2 | A+C fall (B=0) | rise | 28.17 | 20 | C | 1003 | 1063 | 1.060 | -56.3 to 12.2 (clipped) | -8.4% at -50.7 ps |
| nor3_2 | A+C fall (B=0) | rise | 630 | 2 | C | 575.9 | 645.9 | 1.122 | -1.26e+03 to 124 (clipped) | -17.4% at -378 ps |
| nor3_2 | A+C fall (B=0) | rise | 630 | 20 | C | 1332 | 1407 | 1.056 | -800 to 23.9 | -8.3% at -378 ps |
| nor3_2 | B+C rise (A=0) | fall | 28.17 | 2 | B | 31.99 | 23.37 | 0.731 | -11.6 to 15.6 | -26.9% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 28.17 | 20 | B | 77.73 | 45.84 | 0.590 | -49.9 to 53.4 | -41.0% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 630 | 2 | B | 221.3 | 163.5 | 0.739 | -102 to 176 | -26.1% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 630 | 20 | B | 345.7 | 270.4 | 0.782 | -141 to 168 | -21.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 28.17 | 2 | C | 238.3 | 312.1 | 1.310 | -56.3 to 56.3 (clipped) | +31.0% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 28.17 | 20 | C | 1003 | 1092 | 1.089 | -2.95 to 25.6 | +8.9% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 630 | 2 | C | 575.9 | 673.4 | 1.169 | -102 to 173 | +16.9% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 630 | 20 | C | 1332 | 1434 | 1.076 | -47.8 to 74.9 | +7.6% at 0 ps |
| nor3_2 | A+B+C rise | fall | 28.17 | 2 | A | 31.12 | 20.72 | 0.666 | -10.3 to 40.4 | -33.4% at 0 ps |
| nor3_2 | A+B+C rise | fall | 28.17 | 20 | A | 78.86 | 36.23 | 0.459 | -49.8 to 52.7 | -54.1% at 0 ps |
| nor3_2 | A+B+C rise | fall | 630 | 2 | A | 230.5 | 145.5 | 0.631 | -112 to 138 | -36.9% at 0 ps |
| nor3_2 | A+B+C rise | fall | 630 | 20 | A | 350.4 | 238.6 | 0.681 | -139 to 168 | -31.9% at 0 ps |
| nor3_2 | A+B+C fall | rise | 28.17 | 2 | C | 238.3 | 352.9 | 1.481 | -56.3 to 56.3 (clipped) | +48.1% at 0 ps |
| nor3_2 | A+B+C fall | rise | 28.17 | 20 | C | 1003 | 1145 | 1.141 | -4.83 to 28.8 | +14.1% at 0 ps |
| nor3_2 | A+B+C fall | rise | 630 | 2 | C | 575.9 | 729.8 | 1.267 | -1.26e+03 to 202 (clipped) | +26.7% at 0 ps |
| nor3_2 | A+B+C fall | rise | 630 | 20 | C | 1332 | 1494 | 1.122 | -79.3 to 114 | +12.2% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 28.17 | 2 | A2 | 58.64 | 62.99 | 1.074 | -18.8 to 10.1 | +11.7% at -5.63 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 28.17 | 20 | A2 | 220.8 | 225.3 | 1.020 | none | +3.0% at -5.63 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 630 | 2 | A2 | 282.1 | 335.5 | 1.189 | -206 to 153 | +18.9% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 630 | 20 | A2 | 497 | 556 | 1.119 | -95.1 to 94.8 | +11.9% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 28.17 | 2 | A1 | 243.9 | 185.2 | 0.760 | -56.3 to 56.3 (clipped) | -33.9% at -5.63 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 28.17 | 20 | A1 | 1194 | 860.4 | 0.721 | -56.3 to 56.3 (clipped) | -30.0% at -5.63 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 630 | 2 | A1 | 614.9 | 543.2 | 0.883 | -243 to 111 | -11.7% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 630 | 20 | A1 | 1563 | 1220 | 0.781 | -908 to 864 | -21.9% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 28.17 | 2 | A1 | 53.32 | 27.85 | 0.522 | -11.5 to 36.1 | -47.8% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 28.17 | 20 | A1 | 215.5 | 85.05 | 0.395 | -56.3 to 56.3 (clipped) | -60.5% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 630 | 2 | A1 | 268.1 | 185.5 | 0.692 | -108 to 213 | -30.8% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 630 | 20 | A1 | 508 | 351.6 | 0.692 | -163 to 287 | -30.8% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 28.17 | 2 | B1 | 201.4 | 240 | 1.192 | -56.3 to 24.1 (clipped) | +19.2% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 28.17 | 20 | B1 | 1151 | 1205 | 1.047 | none | +4.7% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 630 | 2 | B1 | 559.3 | 623.7 | 1.115 | -526 to 102 | +11.5% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 630 | 20 | B1 | 1505 | 1574 | 1.046 | none | +4.6% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 28.17 | 2 | A2 | 58.64 | 29.81 | 0.508 | -5.62 to 40.8 | -49.2% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 28.17 | 20 | A2 | 220.8 | 86.92 | 0.394 | -56.3 to 56.3 (clipped) | -60.6% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 630 | 2 | A2 | 282.1 | 199 | 0.705 | -106 to 192 | -29.5% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 630 | 20 | A2 | 497 | 351.1 | 0.707 | -146 to 273 | -29.3% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 28.17 | 2 | B1 | 258.5 | 296.4 | 1.147 | -56.3 to 23.5 (clipped) | +14.7% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 28.17 | 20 | B1 | 1210 | 1255 | 1.037 | none | +3.7% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 630 | 2 | B1 | 614.8 | 679.8 | 1.106 | -90.4 to 95.9 | +10.6% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 630 | 20 | B1 | 1564 | 1632 | 1.043 | none | +4.3% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 28.17 | 2 | A2 | 58.64 | 30.13 | 0.514 | -5.21 to 40.3 | -48.6% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 28.17 | 20 | A2 | 220.8 | 87.37 | 0.396 | -43.3 to 56.3 (clipped) | -60.4% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 630 | 2 | A2 | 282.1 | 209.4 | 0.742 | -107 to 126 | -25.8% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 630 | 20 | A2 | 497 | 372.3 | 0.749 | -104 to 263 | -25.1% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 28.17 | 2 | B1 | 149.1 | 185.7 | 1.246 | -56.3 to 13.6 (clipped) | -33.1% at -5.63 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 28.17 | 20 | B1 | 823 | 873.3 | 1.061 | -56.3 to 3.36 (clipped) | -28.8% at -5.63 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 630 | 2 | B1 | 521.5 | 571.5 | 1.096 | -522 to 70.2 | -12.1% at -126 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 630 | 20 | B1 | 1192 | 1249 | 1.047 | -963 to -1.99 | -21.2% at -126 ps |

## sky130_fd_sc_hdll at tt_025C_1v80

104 sweeps. The zero-skew delay ranges from 0.122 times the single-input delay (nor3_2 A+B+C rise, 650.7 ps, 2 fF) to 1.68 times (nor3_2 A+B+C fall, 53.13 ps, 2 fF). Clipped ranges: 20.

| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew (ps) | Ratio | Beyond 5% (ps) | Largest deviation |
|---|---|---|---:|---:|---|---:|---:|---:|---|---:|
| nand2_1 | A+B rise | fall | 53.13 | 2 | B | 40.03 | 44.58 | 1.114 | -21.1 to 8.41 | +11.4% at 0 ps |
| nand2_1 | A+B rise | fall | 53.13 | 20 | B | 144.5 | 152.2 | 1.053 | -4.91 to 1.66 | +5.3% at 0 ps |
| nand2_1 | A+B rise | fall | 650.7 | 2 | B | 96.16 | 141.5 | 1.471 | -282 to 236 | +47.1% at 0 ps |
| nand2_1 | A+B rise | fall | 650.7 | 20 | B | 275.1 | 340.9 | 1.239 | -128 to 147 | +23.9% at 0 ps |
| nand2_1 | A+B fall | rise | 53.13 | 2 | A | 44.06 | 34.15 | 0.775 | -29.1 to 20 | -22.5% at 0 ps |
| nand2_1 | A+B fall | rise | 53.13 | 20 | A | 170 | 97.65 | 0.574 | -106 to 106 (clipped) | -42.6% at 0 ps |
| nand2_1 | A+B fall | rise | 650.7 | 2 | A | 165 | 119.7 | 0.726 | -232 to 118 | -27.4% at 0 ps |
| nand2_1 | A+B fall | rise | 650.7 | 20 | A | 381.3 | 286.5 | 0.751 | -234 to 221 | -24.9% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 53.13 | 2 | B | 53.86 | 57.92 | 1.076 | -28.8 to 5.35 | +14.3% at -10.6 ps |
| nand3_1 | A+B rise (C=1) | fall | 53.13 | 20 | B | 202.2 | 210.6 | 1.042 | -13.8 to -7.01 | +5.4% at -10.6 ps |
| nand3_1 | A+B rise (C=1) | fall | 650.7 | 2 | B | 122.5 | 165.8 | 1.353 | -284 to 204 | +35.3% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 650.7 | 20 | B | 339.2 | 395 | 1.165 | -119 to 114 | +16.5% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 53.13 | 2 | A | 46.19 | 35.41 | 0.767 | -30.6 to 21 | -23.3% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 53.13 | 20 | A | 172.1 | 99.11 | 0.576 | -106 to 106 (clipped) | -42.4% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 650.7 | 2 | A | 170.7 | 124.4 | 0.729 | -227 to 118 | -27.1% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 650.7 | 20 | A | 383.5 | 288.4 | 0.752 | -234 to 221 | -24.8% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 53.13 | 2 | C | 56.76 | 54.49 | 0.960 | -25 to 106 (clipped) | -17.7% at 31.9 ps |
| nand3_1 | A+C rise (B=1) | fall | 53.13 | 20 | C | 205.1 | 207.2 | 1.010 | none | +4.5% at -10.6 ps |
| nand3_1 | A+C rise (B=1) | fall | 650.7 | 2 | C | 118.9 | 157.6 | 1.326 | -247 to 1.23e+03 | +32.6% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 650.7 | 20 | C | 312.6 | 385.1 | 1.232 | -118 to 117 | +23.2% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 53.13 | 2 | A | 46.19 | 34.94 | 0.756 | -52.3 to 21.9 | -31.4% at -10.6 ps |
| nand3_1 | A+C fall (B=1) | rise | 53.13 | 20 | A | 172.1 | 98.25 | 0.571 | -106 to 106 (clipped) | -43.9% at -10.6 ps |
| nand3_1 | A+C fall (B=1) | rise | 650.7 | 2 | A | 170.7 | 124.2 | 0.728 | -342 to 119 | -27.2% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 650.7 | 20 | A | 383.5 | 287.9 | 0.751 | -258 to 222 | -24.9% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 53.13 | 2 | C | 56.76 | 63.3 | 1.115 | -21.2 to 13.8 | +11.5% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 53.13 | 20 | C | 205.1 | 215.3 | 1.049 | none | +4.9% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 650.7 | 2 | C | 118.9 | 171.3 | 1.441 | -242 to 236 | +44.1% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 650.7 | 20 | C | 312.6 | 382.3 | 1.223 | -121 to 145 | +22.3% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 53.13 | 2 | B | 53.97 | 38.97 | 0.722 | -66.7 to 28.9 | -27.8% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 53.13 | 20 | B | 179.2 | 102.1 | 0.570 | -106 to 106 (clipped) | -43.0% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 650.7 | 2 | B | 196.1 | 143.8 | 0.733 | -196 to 126 | -26.7% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 650.7 | 20 | B | 392.1 | 294.5 | 0.751 | -235 to 226 | -24.9% at 0 ps |
| nand3_1 | A+B+C rise | fall | 53.13 | 2 | C | 56.76 | 64.74 | 1.141 | -29.6 to 9.22 | +19.2% at -10.6 ps |
| nand3_1 | A+B+C rise | fall | 53.13 | 20 | C | 205.1 | 221 | 1.078 | -29.1 to 12.3 | +8.5% at -10.6 ps |
| nand3_1 | A+B+C rise | fall | 650.7 | 2 | C | 118.9 | 197.6 | 1.662 | -285 to 694 | +66.2% at 0 ps |
| nand3_1 | A+B+C rise | fall | 650.7 | 20 | C | 312.6 | 418.1 | 1.338 | -128 to 130 | +33.8% at 0 ps |
| nand3_1 | A+B+C fall | rise | 53.13 | 2 | A | 46.19 | 31.42 | 0.680 | -66.7 to 19.4 | -32.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 53.13 | 20 | A | 172.1 | 74.36 | 0.432 | -106 to 106 (clipped) | -56.8% at 0 ps |
| nand3_1 | A+B+C fall | rise | 650.7 | 2 | A | 170.7 | 102.4 | 0.600 | -208 to 119 | -40.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 650.7 | 20 | A | 383.5 | 243.9 | 0.636 | -237 to 224 | -36.4% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 53.13 | 2 | A | 31.64 | 22.87 | 0.723 | -19.6 to 47.4 | -27.7% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 53.13 | 20 | A | 65.94 | 41.19 | 0.625 | -45.3 to 42.3 | -37.5% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 650.7 | 2 | A | 99.4 | 47.99 | 0.483 | -118 to 185 | -51.7% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 650.7 | 20 | A | 189.1 | 120.1 | 0.635 | -170 to 193 | -36.5% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 53.13 | 2 | B | 104.2 | 121.3 | 1.164 | -7.61 to 20.9 | +16.4% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 53.13 | 20 | B | 313 | 333 | 1.064 | -2.88 to 7.28 | +6.4% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 650.7 | 2 | B | 227.3 | 290.1 | 1.276 | -1.3e+03 to 223 (clipped) | +27.6% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 650.7 | 20 | B | 469.3 | 523.9 | 1.116 | -84.2 to 109 | +11.6% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 53.13 | 2 | A | 31.64 | 18.8 | 0.594 | -16.4 to 31.3 | -40.6% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 53.13 | 20 | A | 65.94 | 38.6 | 0.585 | -40.5 to 53.8 | -41.5% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 650.7 | 2 | A | 99.4 | 25.27 | 0.254 | -126 to 369 | -74.6% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 650.7 | 20 | A | 189.1 | 109.8 | 0.581 | -155 to 251 | -41.9% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 53.13 | 2 | C | 69.62 | 86.39 | 1.241 | -106 to 40.9 (clipped) | -37.8% at -31.9 ps |
| nor3_2 | A+C fall (B=0) | rise | 53.13 | 20 | C | 279.7 | 299.5 | 1.071 | -106 to 16.9 (clipped) | -13.7% at -42.5 ps |
| nor3_2 | A+C fall (B=0) | rise | 650.7 | 2 | C | 202.4 | 251.3 | 1.241 | -1.3e+03 to 226 (clipped) | +24.1% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 650.7 | 20 | C | 453.7 | 495.7 | 1.093 | -534 to 90.8 | -9.5% at -260 ps |
| nor3_2 | B+C rise (A=0) | fall | 53.13 | 2 | B | 31.69 | 19.7 | 0.622 | -15.9 to 24.4 | -37.8% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 53.13 | 20 | B | 64.18 | 39.25 | 0.612 | -40.5 to 45.6 | -38.8% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 650.7 | 2 | B | 85.15 | 25.67 | 0.301 | -266 to 275 | -69.9% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 650.7 | 20 | B | 180.5 | 110.7 | 0.613 | -145 to 202 | -38.7% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 53.13 | 2 | C | 69.62 | 101.1 | 1.452 | -106 to 56.3 (clipped) | +45.2% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 53.13 | 20 | C | 279.7 | 313.6 | 1.121 | -6.53 to 30 | +12.1% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 650.7 | 2 | C | 202.4 | 268.8 | 1.328 | -649 to 282 | +32.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 650.7 | 20 | C | 453.7 | 512.9 | 1.131 | -82.1 to 125 | +13.1% at 0 ps |
| nor3_2 | A+B+C rise | fall | 53.13 | 2 | A | 31.64 | 16.51 | 0.522 | -15.8 to 47.4 | -47.8% at 0 ps |
| nor3_2 | A+B+C rise | fall | 53.13 | 20 | A | 65.94 | 32.3 | 0.490 | -40.2 to 41.8 | -51.0% at 0 ps |
| nor3_2 | A+B+C rise | fall | 650.7 | 2 | A | 99.4 | 12.11 | 0.122 | -266 to 244 | -87.8% at 0 ps |
| nor3_2 | A+B+C rise | fall | 650.7 | 20 | A | 189.1 | 84.74 | 0.448 | -130 to 202 | -55.2% at 0 ps |
| nor3_2 | A+B+C fall | rise | 53.13 | 2 | C | 69.62 | 116.7 | 1.677 | -106 to 56.3 (clipped) | +67.7% at 0 ps |
| nor3_2 | A+B+C fall | rise | 53.13 | 20 | C | 279.7 | 331.5 | 1.185 | -7.88 to 31.5 | +18.5% at 0 ps |
| nor3_2 | A+B+C fall | rise | 650.7 | 2 | C | 202.4 | 314.1 | 1.551 | -1.3e+03 to 282 (clipped) | +55.1% at 0 ps |
| nor3_2 | A+B+C fall | rise | 650.7 | 20 | C | 453.7 | 546.8 | 1.205 | -105 to 150 | +20.5% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 53.13 | 2 | A2 | 49.48 | 54.83 | 1.108 | -21.9 to 9.73 | +10.8% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 53.13 | 20 | A2 | 155.3 | 161.4 | 1.039 | none | +3.9% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 650.7 | 2 | A2 | 127 | 177.7 | 1.399 | -247 to 223 | +39.9% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 650.7 | 20 | A2 | 289.2 | 355.2 | 1.228 | -125 to 136 | +22.8% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 53.13 | 2 | A1 | 87.2 | 71.36 | 0.818 | -51.4 to 36.4 | -23.6% at -10.6 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 53.13 | 20 | A1 | 355.9 | 268.6 | 0.755 | -106 to 106 (clipped) | -25.4% at -10.6 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 650.7 | 2 | A1 | 215.7 | 164.9 | 0.765 | -224 to 118 | -23.5% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 650.7 | 20 | A1 | 518.2 | 403.2 | 0.778 | -293 to 264 | -22.2% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 53.13 | 2 | A1 | 46.53 | 24.2 | 0.520 | -13.8 to 36.8 | -48.0% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 53.13 | 20 | A1 | 152.5 | 65.2 | 0.428 | -63.4 to 106 (clipped) | -57.2% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 650.7 | 2 | A1 | 124.6 | 42.09 | 0.338 | -123 to 272 | -66.2% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 650.7 | 20 | A1 | 309.1 | 177.1 | 0.573 | -175 to 257 | -42.7% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 53.13 | 2 | B1 | 67.7 | 83.88 | 1.239 | -106 to 27.8 (clipped) | +23.9% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 53.13 | 20 | B1 | 336.2 | 356.9 | 1.062 | -2.14 to 6.61 | +6.2% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 650.7 | 2 | B1 | 204 | 262.1 | 1.285 | -616 to 225 | +28.5% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 650.7 | 20 | B1 | 524.5 | 571.1 | 1.089 | -58.1 to 80.9 | +8.9% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 53.13 | 2 | A2 | 49.48 | 25.7 | 0.520 | -9.94 to 39 | -48.0% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 53.13 | 20 | A2 | 155.3 | 66.25 | 0.426 | -61.3 to 106 (clipped) | -57.4% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 650.7 | 2 | A2 | 127 | 49.84 | 0.392 | -123 to 253 | -60.8% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 650.7 | 20 | A2 | 289.2 | 175 | 0.605 | -168 to 244 | -39.5% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 53.13 | 2 | B1 | 85.89 | 101.8 | 1.186 | -106 to 26.1 (clipped) | +18.6% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 53.13 | 20 | B1 | 354.5 | 372.3 | 1.050 | -0.0783 to 0.241 | +5.0% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 650.7 | 2 | B1 | 239.6 | 296.4 | 1.237 | -418 to 203 | +23.7% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 650.7 | 20 | B1 | 542.7 | 589 | 1.085 | -55.2 to 76.7 | +8.5% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 53.13 | 2 | A2 | 49.48 | 26.65 | 0.539 | -10.1 to 39.5 | -46.1% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 53.13 | 20 | A2 | 155.3 | 67.5 | 0.434 | -31.5 to 106 (clipped) | -56.6% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 650.7 | 2 | A2 | 127 | 59.79 | 0.471 | -124 to 196 | -52.9% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 650.7 | 20 | A2 | 289.2 | 195 | 0.674 | -111 to 231 | -32.6% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 53.13 | 2 | B1 | 55.7 | 70.84 | 1.272 | -70.9 to 17.6 | +27.2% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 53.13 | 20 | B1 | 251.6 | 271.6 | 1.080 | -106 to 7.44 (clipped) | -25.2% at -10.6 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 650.7 | 2 | B1 | 186.2 | 231.9 | 1.246 | -400 to 133 | +24.6% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 650.7 | 20 | B1 | 451.1 | 485.5 | 1.076 | -334 to 53.2 | -13.2% at -130 ps |

## sky130_fd_sc_hdll at ss_n40C_1v44

104 sweeps. The zero-skew delay ranges from 0.373 times the single-input delay (nand3_1 A+B+C fall, 28.17 ps, 20 fF) to 1.55 times (nor3_2 A+B+C fall, 28.17 ps, 2 fF). Clipped ranges: 30.

| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew (ps) | Ratio | Beyond 5% (ps) | Largest deviation |
|---|---|---|---:|---:|---|---:|---:|---:|---|---:|
| nand2_1 | A+B rise | fall | 28.17 | 2 | B | 54.57 | 59.97 | 1.099 | -22.3 to 15.3 | +14.5% at -5.63 ps |
| nand2_1 | A+B rise | fall | 28.17 | 20 | B | 232.6 | 239.9 | 1.031 | none | +3.9% at -5.63 ps |
| nand2_1 | A+B rise | fall | 630 | 2 | B | 240.3 | 279.3 | 1.163 | -143 to 106 | +16.3% at 0 ps |
| nand2_1 | A+B rise | fall | 630 | 20 | B | 451.3 | 492.7 | 1.092 | -71.7 to 67.9 | +9.2% at 0 ps |
| nand2_1 | A+B fall | rise | 28.17 | 2 | A | 82.17 | 53.06 | 0.646 | -56.3 to 52.2 (clipped) | -41.2% at -5.63 ps |
| nand2_1 | A+B fall | rise | 28.17 | 20 | A | 418.6 | 221.9 | 0.530 | -56.3 to 56.3 (clipped) | -47.8% at -5.63 ps |
| nand2_1 | A+B fall | rise | 630 | 2 | A | 354 | 308.8 | 0.872 | -128 to 83.7 | -12.8% at 0 ps |
| nand2_1 | A+B fall | rise | 630 | 20 | A | 696.5 | 502.4 | 0.721 | -360 to 343 | -27.9% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 28.17 | 2 | B | 80.91 | 88.16 | 1.090 | -27.8 to 14.2 | +19.7% at -5.63 ps |
| nand3_1 | A+B rise (C=1) | fall | 28.17 | 20 | B | 343.8 | 353.5 | 1.028 | none | +4.9% at -5.63 ps |
| nand3_1 | A+B rise (C=1) | fall | 630 | 2 | B | 273.4 | 309.8 | 1.133 | -147 to 91.5 | +13.3% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 630 | 20 | B | 558.5 | 594.7 | 1.065 | -43.3 to 36.1 | +6.5% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 28.17 | 2 | A | 87.64 | 56.32 | 0.643 | -56.3 to 56.3 (clipped) | -41.8% at -5.63 ps |
| nand3_1 | A+B fall (C=1) | rise | 28.17 | 20 | A | 423.8 | 225.1 | 0.531 | -56.3 to 56.3 (clipped) | -47.9% at -5.63 ps |
| nand3_1 | A+B fall (C=1) | rise | 630 | 2 | A | 360.5 | 314 | 0.871 | -127 to 85.5 | -12.9% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 630 | 20 | A | 702.2 | 505.6 | 0.720 | -364 to 348 | -28.0% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 28.17 | 2 | C | 85.91 | 83.29 | 0.969 | -26.9 to 56.3 (clipped) | +15.5% at -5.63 ps |
| nand3_1 | A+C rise (B=1) | fall | 28.17 | 20 | C | 348.8 | 348.7 | 1.000 | none | +4.0% at -5.63 ps |
| nand3_1 | A+C rise (B=1) | fall | 630 | 2 | C | 270.1 | 300.1 | 1.111 | -118 to 654 | +11.1% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 630 | 20 | C | 548.5 | 585.8 | 1.068 | -45.7 to 43.4 | +6.8% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 28.17 | 2 | A | 87.64 | 54.81 | 0.625 | -56.3 to 56.3 (clipped) | -50.3% at -5.63 ps |
| nand3_1 | A+C fall (B=1) | rise | 28.17 | 20 | A | 423.8 | 223.3 | 0.527 | -56.3 to 56.3 (clipped) | -50.1% at -5.63 ps |
| nand3_1 | A+C fall (B=1) | rise | 630 | 2 | A | 360.5 | 313.2 | 0.869 | -309 to 86.6 | -13.1% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 630 | 20 | A | 702.2 | 504.7 | 0.719 | -421 to 348 | -28.1% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 28.17 | 2 | C | 85.91 | 94.73 | 1.103 | -22.7 to 24.8 | +12.0% at -5.63 ps |
| nand3_1 | B+C rise (A=1) | fall | 28.17 | 20 | C | 348.8 | 359.6 | 1.031 | none | +3.5% at -5.63 ps |
| nand3_1 | B+C rise (A=1) | fall | 630 | 2 | C | 270.1 | 317.6 | 1.176 | -115 to 112 | +17.6% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 630 | 20 | C | 548.5 | 598 | 1.090 | -70 to 70.8 | +9.0% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 28.17 | 2 | B | 104.6 | 64.08 | 0.612 | -56.3 to 56.3 (clipped) | -41.2% at -5.63 ps |
| nand3_1 | B+C fall (A=1) | rise | 28.17 | 20 | B | 440.7 | 232.6 | 0.528 | -56.3 to 56.3 (clipped) | -47.8% at -5.63 ps |
| nand3_1 | B+C fall (A=1) | rise | 630 | 2 | B | 381.9 | 330.2 | 0.865 | -115 to 93.9 | -13.5% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 630 | 20 | B | 720.2 | 513.8 | 0.713 | -372 to 361 | -28.7% at 0 ps |
| nand3_1 | A+B+C rise | fall | 28.17 | 2 | C | 85.91 | 99.63 | 1.160 | -30.1 to 16 | +29.1% at -5.63 ps |
| nand3_1 | A+B+C rise | fall | 28.17 | 20 | C | 348.8 | 368.8 | 1.057 | -21.3 to 11.9 | +8.1% at -5.63 ps |
| nand3_1 | A+B+C rise | fall | 630 | 2 | C | 270.1 | 339.9 | 1.259 | -167 to 109 | +25.9% at 0 ps |
| nand3_1 | A+B+C rise | fall | 630 | 20 | C | 548.5 | 619.8 | 1.130 | -98.5 to 89.2 | +13.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 28.17 | 2 | A | 87.64 | 45.11 | 0.515 | -56.3 to 56.3 (clipped) | -54.7% at -5.63 ps |
| nand3_1 | A+B+C fall | rise | 28.17 | 20 | A | 423.8 | 158 | 0.373 | -56.3 to 56.3 (clipped) | -63.4% at -5.63 ps |
| nand3_1 | A+B+C fall | rise | 630 | 2 | A | 360.5 | 292.1 | 0.810 | -134 to 95.5 | -19.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 630 | 20 | A | 702.2 | 439.8 | 0.626 | -372 to 345 | -37.4% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 28.17 | 2 | A | 31.07 | 22.77 | 0.733 | -16.6 to 38.7 | -26.7% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 28.17 | 20 | A | 84.91 | 48.57 | 0.572 | -56.3 to 56.3 (clipped) | -42.8% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 630 | 2 | A | 217.2 | 174.2 | 0.802 | -95.1 to 95.5 | -19.8% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 630 | 20 | A | 315.9 | 251.6 | 0.797 | -120 to 122 | -20.3% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 28.17 | 2 | B | 263.8 | 304.1 | 1.152 | -5.5 to 17.6 | +15.2% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 28.17 | 20 | B | 874.8 | 927.5 | 1.060 | -1.94 to 7.05 | +6.0% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 630 | 2 | B | 510.7 | 573.7 | 1.123 | -75.6 to 105 | +12.3% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 630 | 20 | B | 1119 | 1185 | 1.059 | -20.7 to 29.3 | +5.9% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 28.17 | 2 | A | 31.07 | 20.85 | 0.671 | -12.8 to 19.4 | -32.9% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 28.17 | 20 | A | 84.91 | 45.63 | 0.537 | -55.5 to 56.3 (clipped) | -46.3% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 630 | 2 | A | 217.2 | 155.7 | 0.717 | -107 to 375 | -28.3% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 630 | 20 | A | 315.9 | 244.7 | 0.775 | -118 to 188 | -22.5% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 28.17 | 2 | C | 194.3 | 235.3 | 1.211 | -56.3 to 37.2 (clipped) | -33.1% at -28.2 ps |
| nor3_2 | A+C fall (B=0) | rise | 28.17 | 20 | C | 806.8 | 860.9 | 1.067 | -56.3 to 15.4 (clipped) | -9.8% at -45.1 ps |
| nor3_2 | A+C fall (B=0) | rise | 630 | 2 | C | 430.6 | 490 | 1.138 | -1.26e+03 to 126 (clipped) | -21.9% at -252 ps |
| nor3_2 | A+C fall (B=0) | rise | 630 | 20 | C | 1039 | 1102 | 1.061 | -745 to 38.1 | -10.2% at -378 ps |
| nor3_2 | B+C rise (A=0) | fall | 28.17 | 2 | B | 32.35 | 21.35 | 0.660 | -12.7 to 17.2 | -34.0% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 28.17 | 20 | B | 83.07 | 46.25 | 0.557 | -55.6 to 56.3 (clipped) | -44.3% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 630 | 2 | B | 209.1 | 157 | 0.751 | -105 to 141 | -24.9% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 630 | 20 | B | 311.3 | 245.8 | 0.790 | -116 to 131 | -21.0% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 28.17 | 2 | C | 194.3 | 265.3 | 1.365 | -56.3 to 56.3 (clipped) | +36.5% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 28.17 | 20 | C | 806.8 | 890.8 | 1.104 | -3.46 to 29.3 | +10.4% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 630 | 2 | C | 430.6 | 517.2 | 1.201 | -643 to 178 | +20.1% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 630 | 20 | C | 1039 | 1129 | 1.087 | -60.7 to 86.3 | +8.7% at 0 ps |
| nor3_2 | A+B+C rise | fall | 28.17 | 2 | A | 31.07 | 18.74 | 0.603 | -10.9 to 38.7 | -39.7% at 0 ps |
| nor3_2 | A+B+C rise | fall | 28.17 | 20 | A | 84.91 | 35.48 | 0.418 | -55.6 to 56.3 (clipped) | -58.2% at 0 ps |
| nor3_2 | A+B+C rise | fall | 630 | 2 | A | 217.2 | 142.7 | 0.657 | -115 to 117 | -34.3% at 0 ps |
| nor3_2 | A+B+C rise | fall | 630 | 20 | A | 315.9 | 219.1 | 0.694 | -118 to 126 | -30.6% at 0 ps |
| nor3_2 | A+B+C fall | rise | 28.17 | 2 | C | 194.3 | 301.8 | 1.553 | -56.3 to 56.3 (clipped) | +55.3% at 0 ps |
| nor3_2 | A+B+C fall | rise | 28.17 | 20 | C | 806.8 | 939.4 | 1.164 | -5.02 to 31.5 | +16.4% at 0 ps |
| nor3_2 | A+B+C fall | rise | 630 | 2 | C | 430.6 | 568.1 | 1.319 | -1.26e+03 to 196 (clipped) | +31.9% at 0 ps |
| nor3_2 | A+B+C fall | rise | 630 | 20 | C | 1039 | 1183 | 1.139 | -88.8 to 116 | +13.9% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 28.17 | 2 | A2 | 64.25 | 69.8 | 1.086 | -22.3 to 19.1 | +12.0% at -5.63 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 28.17 | 20 | A2 | 245.2 | 250.9 | 1.023 | none | +3.0% at -5.63 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 630 | 2 | A2 | 261 | 303.1 | 1.161 | -123 to 104 | +16.1% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 630 | 20 | A2 | 463.9 | 504.8 | 1.088 | -67.1 to 63.9 | +8.8% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 28.17 | 2 | A1 | 204.2 | 156.5 | 0.766 | -56.3 to 56.3 (clipped) | -31.4% at -5.63 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 28.17 | 20 | A1 | 971.9 | 708.3 | 0.729 | -56.3 to 56.3 (clipped) | -28.9% at -5.63 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 630 | 2 | A1 | 465.2 | 406.5 | 0.874 | -197 to 102 | -12.6% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 630 | 20 | A1 | 1234 | 962.3 | 0.780 | -734 to 704 | -22.0% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 28.17 | 2 | A1 | 58.83 | 26.64 | 0.453 | -13.1 to 41.9 | -54.7% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 28.17 | 20 | A1 | 239.8 | 89.99 | 0.375 | -56.3 to 56.3 (clipped) | -62.5% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 630 | 2 | A1 | 252.6 | 176 | 0.697 | -107 to 188 | -30.3% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 630 | 20 | A1 | 466.2 | 316 | 0.678 | -126 to 265 | -32.2% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 28.17 | 2 | B1 | 166.6 | 202.5 | 1.216 | -56.3 to 22.6 (clipped) | +21.6% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 28.17 | 20 | B1 | 934.6 | 981.7 | 1.050 | -0.0549 to 0.329 | +5.0% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 630 | 2 | B1 | 419.2 | 474.2 | 1.131 | -582 to 105 | +13.1% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 630 | 20 | B1 | 1187 | 1246 | 1.050 | none | +5.0% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 28.17 | 2 | A2 | 64.25 | 28.66 | 0.446 | -7.43 to 46.8 | -55.4% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 28.17 | 20 | A2 | 245.2 | 91.89 | 0.375 | -56.3 to 56.3 (clipped) | -62.5% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 630 | 2 | A2 | 261 | 186.6 | 0.715 | -105 to 162 | -28.5% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 630 | 20 | A2 | 463.9 | 315.6 | 0.680 | -123 to 260 | -32.0% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 28.17 | 2 | B1 | 210.1 | 245.3 | 1.167 | -56.3 to 22.7 (clipped) | +16.7% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 28.17 | 20 | B1 | 980 | 1020 | 1.040 | none | +4.0% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 630 | 2 | B1 | 461.8 | 517.3 | 1.120 | -536 to 100 | +12.0% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 630 | 20 | B1 | 1232 | 1290 | 1.047 | none | +4.7% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 28.17 | 2 | A2 | 64.25 | 28.92 | 0.450 | -5.5 to 46.4 | -55.0% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 28.17 | 20 | A2 | 245.2 | 92.3 | 0.376 | -48.2 to 56.3 (clipped) | -62.4% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 630 | 2 | A2 | 261 | 194.3 | 0.744 | -106 to 125 | -25.6% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 630 | 20 | A2 | 463.9 | 330.8 | 0.713 | -104 to 255 | -28.7% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 28.17 | 2 | B1 | 124.2 | 158.5 | 1.277 | -56.3 to 13.3 (clipped) | -30.2% at -5.63 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 28.17 | 20 | B1 | 675.5 | 719.7 | 1.065 | -56.3 to 3.98 (clipped) | -27.7% at -5.63 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 630 | 2 | B1 | 388.5 | 432.6 | 1.113 | -558 to 79.9 | -11.4% at -126 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 630 | 20 | B1 | 939.1 | 988.8 | 1.053 | -788 to 7.94 | -20.4% at -126 ps |

## sg13g2_stdcell at typ_1p20V_25C

104 sweeps. The zero-skew delay ranges from 0.0499 times the single-input delay (nor3_2 A+B+C rise, 640.8 ps, 2 fF) to 1.84 times (nor3_2 A+B+C fall, 640.8 ps, 2 fF). Clipped ranges: 28.

| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew (ps) | Ratio | Beyond 5% (ps) | Largest deviation |
|---|---|---|---:|---:|---|---:|---:|---:|---|---:|
| nand2_1 | A+B rise | fall | 18.6 | 2 | B | 39.41 | 41.51 | 1.053 | -14.5 to 37.2 (clipped) | +16.4% at -3.72 ps |
| nand2_1 | A+B rise | fall | 18.6 | 20 | B | 113.7 | 118.9 | 1.046 | -10.2 to -0.528 | +7.4% at -3.72 ps |
| nand2_1 | A+B rise | fall | 640.8 | 2 | B | 143.3 | 206.7 | 1.443 | -367 to 295 | +44.3% at 0 ps |
| nand2_1 | A+B rise | fall | 640.8 | 20 | B | 303.6 | 384.7 | 1.267 | -225 to 216 | +26.7% at 0 ps |
| nand2_1 | A+B fall | rise | 18.6 | 2 | A | 25.19 | 18.69 | 0.742 | -37.2 to 27.8 (clipped) | -28.1% at -3.72 ps |
| nand2_1 | A+B fall | rise | 18.6 | 20 | A | 76.02 | 44.37 | 0.584 | -37.2 to 37.2 (clipped) | -41.8% at -3.72 ps |
| nand2_1 | A+B fall | rise | 640.8 | 2 | A | 104.4 | 41.49 | 0.397 | -318 to 218 | -60.3% at 0 ps |
| nand2_1 | A+B fall | rise | 640.8 | 20 | A | 267.4 | 174.4 | 0.652 | -269 to 245 | -34.8% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 18.6 | 2 | B | 60.38 | 62.81 | 1.040 | -19.3 to 37.2 (clipped) | +20.9% at -3.72 ps |
| nand3_1 | A+B rise (C=1) | fall | 18.6 | 20 | B | 168.7 | 175.2 | 1.038 | -14.3 to -0.902 | +8.6% at -3.72 ps |
| nand3_1 | A+B rise (C=1) | fall | 640.8 | 2 | B | 178.2 | 240.1 | 1.347 | -352 to 250 | +34.7% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 640.8 | 20 | B | 362.5 | 436.7 | 1.205 | -208 to 177 | +20.5% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 18.6 | 2 | A | 27.76 | 20.13 | 0.725 | -37.2 to 14.4 (clipped) | -30.0% at -3.72 ps |
| nand3_1 | A+B fall (C=1) | rise | 18.6 | 20 | A | 78.41 | 45.75 | 0.583 | -37.2 to 37.2 (clipped) | -42.1% at -3.72 ps |
| nand3_1 | A+B fall (C=1) | rise | 640.8 | 2 | A | 114.4 | 50.44 | 0.441 | -300 to 218 | -55.9% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 640.8 | 20 | A | 272.2 | 178.6 | 0.656 | -268 to 244 | -34.4% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 18.6 | 2 | C | 65.21 | 62.88 | 0.964 | -19.6 to 37.2 (clipped) | +21.3% at -3.72 ps |
| nand3_1 | A+C rise (B=1) | fall | 18.6 | 20 | C | 173.5 | 175.2 | 1.010 | -14.7 to -1.92 | +8.8% at -3.72 ps |
| nand3_1 | A+C rise (B=1) | fall | 640.8 | 2 | C | 180 | 235.3 | 1.307 | -327 to 1.28e+03 (clipped) | +30.7% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 640.8 | 20 | C | 344.3 | 428.7 | 1.245 | -190 to 178 | +24.5% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 18.6 | 2 | A | 27.76 | 19.69 | 0.709 | -24.8 to 14.5 | -36.3% at -3.72 ps |
| nand3_1 | A+C fall (B=1) | rise | 18.6 | 20 | A | 78.41 | 45.2 | 0.576 | -37.2 to 37.2 (clipped) | -45.1% at -3.72 ps |
| nand3_1 | A+C fall (B=1) | rise | 640.8 | 2 | A | 114.4 | 50.8 | 0.444 | -389 to 216 | -55.6% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 640.8 | 20 | A | 272.2 | 178.4 | 0.655 | -317 to 246 | -34.5% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 18.6 | 2 | C | 65.21 | 70.9 | 1.087 | -15.8 to 13.5 | +13.1% at -3.72 ps |
| nand3_1 | B+C rise (A=1) | fall | 18.6 | 20 | C | 173.5 | 182 | 1.049 | -8.92 to -0.28 | +6.4% at -3.72 ps |
| nand3_1 | B+C rise (A=1) | fall | 640.8 | 2 | C | 180 | 250.2 | 1.390 | -326 to 293 | +39.0% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 640.8 | 20 | C | 344.3 | 430.9 | 1.251 | -199 to 219 | +25.1% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 18.6 | 2 | B | 31.96 | 21.86 | 0.684 | -37.2 to 18.4 (clipped) | -31.6% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 18.6 | 20 | B | 82.74 | 47.55 | 0.575 | -37.2 to 37.2 (clipped) | -42.5% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 640.8 | 2 | B | 137.4 | 68.75 | 0.500 | -249 to 218 | -50.0% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 640.8 | 20 | B | 283.2 | 186.8 | 0.660 | -264 to 249 | -34.0% at 0 ps |
| nand3_1 | A+B+C rise | fall | 18.6 | 2 | C | 65.21 | 71.07 | 1.090 | -19.8 to 37.2 (clipped) | +31.3% at -3.72 ps |
| nand3_1 | A+B+C rise | fall | 18.6 | 20 | C | 173.5 | 186.8 | 1.076 | -21.7 to 10.1 | +14.1% at -3.72 ps |
| nand3_1 | A+B+C rise | fall | 640.8 | 2 | C | 180 | 283.2 | 1.573 | -355 to 914 | +57.3% at 0 ps |
| nand3_1 | A+B+C rise | fall | 640.8 | 20 | C | 344.3 | 475.3 | 1.380 | -225 to 195 | +38.0% at 0 ps |
| nand3_1 | A+B+C fall | rise | 18.6 | 2 | A | 27.76 | 17.41 | 0.627 | -37.2 to 12.5 (clipped) | -37.3% at 0 ps |
| nand3_1 | A+B+C fall | rise | 18.6 | 20 | A | 78.41 | 34.61 | 0.441 | -37.2 to 37.2 (clipped) | -55.9% at 0 ps |
| nand3_1 | A+B+C fall | rise | 640.8 | 2 | A | 114.4 | 19.31 | 0.169 | -245 to 227 | -83.1% at 0 ps |
| nand3_1 | A+B+C fall | rise | 640.8 | 20 | A | 272.2 | 133.2 | 0.489 | -255 to 241 | -51.1% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 18.6 | 2 | A | 22.97 | 16.74 | 0.729 | -12.1 to 32 | -27.1% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 18.6 | 20 | A | 45.36 | 27.49 | 0.606 | -29.8 to 28.7 | -39.4% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 640.8 | 2 | A | 136.6 | 57.88 | 0.424 | -210 to 244 | -57.6% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 640.8 | 20 | A | 217.5 | 132.1 | 0.607 | -217 to 235 | -39.3% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 18.6 | 2 | B | 62 | 73.6 | 1.187 | -10.8 to 13.7 | +18.7% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 18.6 | 20 | B | 142.6 | 156.4 | 1.097 | -3.61 to 10.2 | +9.7% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 640.8 | 2 | B | 146.9 | 222.2 | 1.513 | -325 to 383 | +51.3% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 640.8 | 20 | B | 291.6 | 366.7 | 1.258 | -263 to 254 | +25.8% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 18.6 | 2 | A | 22.97 | 15.16 | 0.660 | -9.11 to 16 | -34.0% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 18.6 | 20 | A | 45.36 | 25.65 | 0.565 | -26.4 to 32.8 | -43.5% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 640.8 | 2 | A | 136.6 | 34.23 | 0.251 | -215 to 428 | -74.9% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 640.8 | 20 | A | 217.5 | 119.8 | 0.551 | -213 to 320 | -44.9% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 18.6 | 2 | C | 44.79 | 57.87 | 1.292 | -37.2 to 21.2 (clipped) | +29.2% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 18.6 | 20 | C | 126.8 | 142.3 | 1.123 | -37.2 to 16.5 (clipped) | +12.3% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 640.8 | 2 | C | 136.7 | 199.3 | 1.458 | -1.28e+03 to 374 (clipped) | +45.8% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 640.8 | 20 | C | 292.5 | 357 | 1.220 | -625 to 238 | +22.0% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 18.6 | 2 | B | 22.78 | 15.66 | 0.687 | -8.24 to 30.1 | -31.3% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 18.6 | 20 | B | 43.81 | 26.22 | 0.598 | -26.4 to 28.4 | -40.2% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 640.8 | 2 | B | 118.5 | 33.73 | 0.285 | -220 to 335 | -71.5% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 640.8 | 20 | B | 206.2 | 120 | 0.582 | -209 to 246 | -41.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 18.6 | 2 | C | 44.79 | 62.21 | 1.389 | -37.2 to 24.1 (clipped) | +38.9% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 18.6 | 20 | C | 126.8 | 146.7 | 1.158 | -2.98 to 18.8 | +15.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 640.8 | 2 | C | 136.7 | 207.6 | 1.519 | -249 to 420 | +51.9% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 640.8 | 20 | C | 292.5 | 369.4 | 1.263 | -213 to 275 | +26.3% at 0 ps |
| nor3_2 | A+B+C rise | fall | 18.6 | 2 | A | 22.97 | 13.8 | 0.601 | -7.19 to 32 | -39.9% at 0 ps |
| nor3_2 | A+B+C rise | fall | 18.6 | 20 | A | 45.36 | 21.25 | 0.469 | -26.3 to 28.4 | -53.1% at 0 ps |
| nor3_2 | A+B+C rise | fall | 640.8 | 2 | A | 136.6 | 6.812 | 0.050 | -232 to 244 | -95.0% at 0 ps |
| nor3_2 | A+B+C rise | fall | 640.8 | 20 | A | 217.5 | 84.99 | 0.391 | -206 to 235 | -60.9% at 0 ps |
| nor3_2 | A+B+C fall | rise | 18.6 | 2 | C | 44.79 | 71.88 | 1.605 | -37.2 to 24.3 (clipped) | +60.5% at 0 ps |
| nor3_2 | A+B+C fall | rise | 18.6 | 20 | C | 126.8 | 158.5 | 1.250 | -4.12 to 19.8 | +25.0% at 0 ps |
| nor3_2 | A+B+C fall | rise | 640.8 | 2 | C | 136.7 | 251.4 | 1.839 | -1.28e+03 to 420 (clipped) | +83.9% at 0 ps |
| nor3_2 | A+B+C fall | rise | 640.8 | 20 | C | 292.5 | 413.3 | 1.413 | -216 to 284 | +41.3% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 18.6 | 2 | A2 | 48.19 | 51.49 | 1.069 | -16.1 to 4.48 | +14.6% at -3.72 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 18.6 | 20 | A2 | 124.1 | 128.2 | 1.033 | -5.46 to -2.62 | +5.7% at -3.72 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 640.8 | 2 | A2 | 176.3 | 244.1 | 1.385 | -331 to 265 | +38.5% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 640.8 | 20 | A2 | 320.9 | 402.8 | 1.255 | -215 to 210 | +25.5% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 18.6 | 2 | A1 | 53.91 | 42.81 | 0.794 | -32.6 to 25.1 | -27.2% at -3.72 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 18.6 | 20 | A1 | 159 | 120.3 | 0.757 | -37.2 to 37.2 (clipped) | -26.6% at -3.72 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 640.8 | 2 | A1 | 148.6 | 87.6 | 0.589 | -276 to 204 | -41.1% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 640.8 | 20 | A1 | 332.6 | 234.8 | 0.706 | -272 to 243 | -29.4% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 18.6 | 2 | A1 | 42.79 | 19.18 | 0.448 | -7.61 to 30.8 | -55.2% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 18.6 | 20 | A1 | 118.9 | 45.73 | 0.384 | -37.2 to 37.2 (clipped) | -61.6% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 640.8 | 2 | A1 | 170.2 | 56.86 | 0.334 | -207 to 366 | -66.6% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 640.8 | 20 | A1 | 330.5 | 190 | 0.575 | -217 to 324 | -42.5% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 18.6 | 2 | B1 | 40.74 | 51.4 | 1.261 | -37.2 to 16.5 (clipped) | +26.1% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 18.6 | 20 | B1 | 146.6 | 160.5 | 1.095 | -1.83 to 11.2 | +9.5% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 640.8 | 2 | B1 | 135.9 | 208.3 | 1.532 | -928 to 392 | +53.2% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 640.8 | 20 | B1 | 346.1 | 419.7 | 1.213 | -192 to 225 | +21.3% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 18.6 | 2 | A2 | 48.19 | 21.14 | 0.439 | -3.55 to 35.7 | -56.1% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 18.6 | 20 | A2 | 124.1 | 47.53 | 0.383 | -37.2 to 37.2 (clipped) | -61.7% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 640.8 | 2 | A2 | 176.3 | 71.48 | 0.406 | -122 to 353 | -59.4% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 640.8 | 20 | A2 | 320.9 | 194.4 | 0.606 | -183 to 307 | -39.4% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 18.6 | 2 | B1 | 51 | 61.85 | 1.213 | -37.2 to 17.2 (clipped) | +21.3% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 18.6 | 20 | B1 | 157.3 | 169.7 | 1.079 | -1.48 to 7.91 | +7.9% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 640.8 | 2 | B1 | 166.4 | 240.3 | 1.444 | -582 to 358 | +44.4% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 640.8 | 20 | B1 | 362 | 434.5 | 1.200 | -188 to 216 | +20.0% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 18.6 | 2 | A2 | 48.19 | 21.11 | 0.438 | -9.94 to 37.1 | -56.2% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 18.6 | 20 | A2 | 124.1 | 47.93 | 0.386 | -20.9 to 37.2 (clipped) | -61.4% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 640.8 | 2 | A2 | 176.3 | 87 | 0.494 | -119 to 282 | -50.6% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 640.8 | 20 | A2 | 320.9 | 218.1 | 0.680 | -112 to 271 | -32.0% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 18.6 | 2 | B1 | 32.71 | 42.72 | 1.306 | -37.2 to 9.32 (clipped) | +30.6% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 18.6 | 20 | B1 | 110.4 | 123.6 | 1.120 | -37.2 to 7.08 (clipped) | -25.2% at -3.72 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 640.8 | 2 | B1 | 121.3 | 171.8 | 1.417 | -424 to 233 | +41.7% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 640.8 | 20 | B1 | 308.5 | 359.6 | 1.166 | -256 to 125 | +16.6% at 0 ps |

## sg13g2_stdcell at slow_1p08V_125C

104 sweeps. The zero-skew delay ranges from 0.254 times the single-input delay (nor3_2 A+B+C rise, 640.8 ps, 2 fF) to 1.77 times (nor3_2 A+B+C fall, 640.8 ps, 2 fF). Clipped ranges: 41.

| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew (ps) | Ratio | Beyond 5% (ps) | Largest deviation |
|---|---|---|---:|---:|---|---:|---:|---:|---|---:|
| nand2_1 | A+B rise | fall | 18.6 | 2 | B | 60.53 | 64.5 | 1.066 | -19.3 to 37.2 (clipped) | +18.9% at -3.72 ps |
| nand2_1 | A+B rise | fall | 18.6 | 20 | B | 183.3 | 191.6 | 1.045 | -12.4 to -0.554 | +7.6% at -3.72 ps |
| nand2_1 | A+B rise | fall | 640.8 | 2 | B | 212.1 | 274.7 | 1.295 | -347 to 222 | +29.5% at 0 ps |
| nand2_1 | A+B rise | fall | 640.8 | 20 | B | 415.9 | 491 | 1.181 | -185 to 150 | +18.1% at 0 ps |
| nand2_1 | A+B fall | rise | 18.6 | 2 | A | 35.82 | 25.09 | 0.700 | -37.2 to 37.2 (clipped) | -34.4% at -3.72 ps |
| nand2_1 | A+B fall | rise | 18.6 | 20 | A | 114.9 | 65.05 | 0.566 | -37.2 to 37.2 (clipped) | -44.4% at -3.72 ps |
| nand2_1 | A+B fall | rise | 640.8 | 2 | A | 157.6 | 91.91 | 0.583 | -298 to 206 | -41.7% at 0 ps |
| nand2_1 | A+B fall | rise | 640.8 | 20 | A | 359.7 | 254.5 | 0.708 | -289 to 256 | -29.2% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 18.6 | 2 | B | 96.39 | 101.3 | 1.051 | -25.9 to 37.2 (clipped) | +23.2% at -3.72 ps |
| nand3_1 | A+B rise (C=1) | fall | 18.6 | 20 | B | 275.3 | 285.5 | 1.037 | -18.3 to -0.933 | +8.8% at -3.72 ps |
| nand3_1 | A+B rise (C=1) | fall | 640.8 | 2 | B | 259.4 | 320.2 | 1.234 | -336 to 189 | +23.4% at 0 ps |
| nand3_1 | A+B rise (C=1) | fall | 640.8 | 20 | B | 499.9 | 562.1 | 1.125 | -164 to 109 | +12.5% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 18.6 | 2 | A | 39.88 | 27.35 | 0.686 | -27.5 to 37.2 (clipped) | -35.9% at -3.72 ps |
| nand3_1 | A+B fall (C=1) | rise | 18.6 | 20 | A | 118.7 | 67.17 | 0.566 | -37.2 to 37.2 (clipped) | -44.7% at -3.72 ps |
| nand3_1 | A+B fall (C=1) | rise | 640.8 | 2 | A | 172.9 | 105 | 0.607 | -284 to 204 | -39.3% at 0 ps |
| nand3_1 | A+B fall (C=1) | rise | 640.8 | 20 | A | 366.3 | 260.1 | 0.710 | -290 to 256 | -29.0% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 18.6 | 2 | C | 103.8 | 96.7 | 0.932 | -24.6 to 37.2 (clipped) | +18.6% at -3.72 ps |
| nand3_1 | A+C rise (B=1) | fall | 18.6 | 20 | C | 282.6 | 280.9 | 0.994 | -15.7 to -2.4 | +7.4% at -3.72 ps |
| nand3_1 | A+C rise (B=1) | fall | 640.8 | 2 | C | 267.9 | 311.3 | 1.162 | -312 to 1.28e+03 (clipped) | +16.2% at 0 ps |
| nand3_1 | A+C rise (B=1) | fall | 640.8 | 20 | C | 490.1 | 552.1 | 1.127 | -138 to 85.2 | +12.7% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 18.6 | 2 | A | 39.88 | 26.66 | 0.669 | -34.3 to 37.2 (clipped) | -42.0% at -3.72 ps |
| nand3_1 | A+C fall (B=1) | rise | 18.6 | 20 | A | 118.7 | 66.39 | 0.559 | -37.2 to 37.2 (clipped) | -47.6% at -3.72 ps |
| nand3_1 | A+C fall (B=1) | rise | 640.8 | 2 | A | 172.9 | 105.1 | 0.608 | -382 to 205 | -39.2% at 0 ps |
| nand3_1 | A+C fall (B=1) | rise | 640.8 | 20 | A | 366.3 | 259.6 | 0.709 | -336 to 259 | -29.1% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 18.6 | 2 | C | 103.8 | 113.8 | 1.096 | -21.6 to 20.3 | +14.7% at -3.72 ps |
| nand3_1 | B+C rise (A=1) | fall | 18.6 | 20 | C | 282.6 | 296.3 | 1.048 | -10.8 to -0.379 | +6.5% at -3.72 ps |
| nand3_1 | B+C rise (A=1) | fall | 640.8 | 2 | C | 267.9 | 344.5 | 1.286 | -302 to 253 | +28.6% at 0 ps |
| nand3_1 | B+C rise (A=1) | fall | 640.8 | 20 | C | 490.1 | 570.1 | 1.163 | -152 to 164 | +16.3% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 18.6 | 2 | B | 46.2 | 29.97 | 0.649 | -29.1 to 28.3 | -35.1% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 18.6 | 20 | B | 125.5 | 70.05 | 0.558 | -37.2 to 37.2 (clipped) | -44.6% at -3.72 ps |
| nand3_1 | B+C fall (A=1) | rise | 640.8 | 2 | B | 200.6 | 126.6 | 0.631 | -246 to 213 | -36.9% at 0 ps |
| nand3_1 | B+C fall (A=1) | rise | 640.8 | 20 | B | 378.5 | 269.1 | 0.711 | -285 to 267 | -28.9% at 0 ps |
| nand3_1 | A+B+C rise | fall | 18.6 | 2 | C | 103.8 | 114.8 | 1.106 | -26.6 to 37.2 (clipped) | +35.8% at -3.72 ps |
| nand3_1 | A+B+C rise | fall | 18.6 | 20 | C | 282.6 | 304.4 | 1.077 | -29.1 to 13.6 | +14.8% at -3.72 ps |
| nand3_1 | A+B+C rise | fall | 640.8 | 2 | C | 267.9 | 373.2 | 1.393 | -341 to 1.28e+03 (clipped) | +39.3% at 0 ps |
| nand3_1 | A+B+C rise | fall | 640.8 | 20 | C | 490.1 | 601 | 1.226 | -197 to 128 | +22.6% at 0 ps |
| nand3_1 | A+B+C fall | rise | 18.6 | 2 | A | 39.88 | 22.83 | 0.573 | -27.5 to 37.2 (clipped) | -45.0% at -3.72 ps |
| nand3_1 | A+B+C fall | rise | 18.6 | 20 | A | 118.7 | 49.6 | 0.418 | -37.2 to 37.2 (clipped) | -58.7% at -3.72 ps |
| nand3_1 | A+B+C fall | rise | 640.8 | 2 | A | 172.9 | 72.17 | 0.417 | -244 to 215 | -58.3% at 0 ps |
| nand3_1 | A+B+C fall | rise | 640.8 | 20 | A | 366.3 | 208.9 | 0.570 | -279 to 251 | -43.0% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 18.6 | 2 | A | 32.94 | 22.03 | 0.669 | -18.6 to 37.2 (clipped) | -33.1% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 18.6 | 20 | A | 70.23 | 39.97 | 0.569 | -37.2 to 37.2 (clipped) | -43.1% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 640.8 | 2 | A | 190.9 | 105.1 | 0.551 | -199 to 238 | -44.9% at 0 ps |
| nor3_2 | A+B rise (C=0) | fall | 640.8 | 20 | A | 293.3 | 196.6 | 0.670 | -223 to 240 | -33.0% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 18.6 | 2 | B | 94.01 | 111.1 | 1.181 | -14.9 to 15.9 | +18.1% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 18.6 | 20 | B | 220.2 | 240.9 | 1.094 | -7.38 to 12.4 | +9.4% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 640.8 | 2 | B | 219.6 | 311 | 1.416 | -254 to 353 | +41.6% at 0 ps |
| nor3_2 | A+B fall (C=0) | rise | 640.8 | 20 | B | 407.6 | 489.5 | 1.201 | -211 to 222 | +20.1% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 18.6 | 2 | A | 32.94 | 19.51 | 0.592 | -13.4 to 23 | -40.8% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 18.6 | 20 | A | 70.23 | 36.84 | 0.525 | -37.2 to 37.2 (clipped) | -47.5% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 640.8 | 2 | A | 190.9 | 76.56 | 0.401 | -203 to 432 | -59.9% at 0 ps |
| nor3_2 | A+C rise (B=0) | fall | 640.8 | 20 | A | 293.3 | 182.3 | 0.622 | -218 to 331 | -37.8% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 18.6 | 2 | C | 68.68 | 85.88 | 1.250 | -37.2 to 25.3 (clipped) | -29.0% at -22.3 ps |
| nor3_2 | A+C fall (B=0) | rise | 18.6 | 20 | C | 196.8 | 218.3 | 1.109 | -37.2 to 19.9 (clipped) | -12.1% at -37.2 ps |
| nor3_2 | A+C fall (B=0) | rise | 640.8 | 2 | C | 189 | 263.8 | 1.396 | -1.28e+03 to 361 (clipped) | +39.6% at 0 ps |
| nor3_2 | A+C fall (B=0) | rise | 640.8 | 20 | C | 395.5 | 464.4 | 1.174 | -869 to 207 | +17.4% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 18.6 | 2 | B | 32.41 | 20.2 | 0.623 | -13 to 37.2 (clipped) | -37.7% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 18.6 | 20 | B | 67.31 | 37.69 | 0.560 | -37.2 to 37.2 (clipped) | -44.0% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 640.8 | 2 | B | 169.9 | 76.35 | 0.449 | -206 to 319 | -55.1% at 0 ps |
| nor3_2 | B+C rise (A=0) | fall | 640.8 | 20 | B | 280.7 | 182.9 | 0.651 | -214 to 252 | -34.9% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 18.6 | 2 | C | 68.68 | 94.65 | 1.378 | -37.2 to 31.8 (clipped) | +37.8% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 18.6 | 20 | C | 196.8 | 227.2 | 1.154 | -3.07 to 24.7 | +15.4% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 640.8 | 2 | C | 189 | 275.9 | 1.460 | -1.01e+03 to 407 | +46.0% at 0 ps |
| nor3_2 | B+C fall (A=0) | rise | 640.8 | 20 | C | 395.5 | 479.6 | 1.213 | -132 to 238 | +21.3% at 0 ps |
| nor3_2 | A+B+C rise | fall | 18.6 | 2 | A | 32.94 | 17.56 | 0.533 | -11.1 to 37.2 (clipped) | -46.7% at 0 ps |
| nor3_2 | A+B+C rise | fall | 18.6 | 20 | A | 70.23 | 29.36 | 0.418 | -37.2 to 37.2 (clipped) | -58.2% at 0 ps |
| nor3_2 | A+B+C rise | fall | 640.8 | 2 | A | 190.9 | 48.57 | 0.254 | -219 to 242 | -74.6% at 0 ps |
| nor3_2 | A+B+C rise | fall | 640.8 | 20 | A | 293.3 | 143.7 | 0.490 | -212 to 241 | -51.0% at 0 ps |
| nor3_2 | A+B+C fall | rise | 18.6 | 2 | C | 68.68 | 108.7 | 1.583 | -37.2 to 32.2 (clipped) | +58.3% at 0 ps |
| nor3_2 | A+B+C fall | rise | 18.6 | 20 | C | 196.8 | 245.4 | 1.247 | -6.62 to 25.9 | +24.7% at 0 ps |
| nor3_2 | A+B+C fall | rise | 640.8 | 2 | C | 189 | 335.2 | 1.774 | -1.28e+03 to 407 (clipped) | +77.4% at 0 ps |
| nor3_2 | A+B+C fall | rise | 640.8 | 20 | C | 395.5 | 526.7 | 1.332 | -174 to 249 | +33.2% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 18.6 | 2 | A2 | 74.85 | 80.54 | 1.076 | -21.4 to 10.6 | +16.1% at -3.72 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 18.6 | 20 | A2 | 200.7 | 207.2 | 1.032 | -6.2 to -2.49 | +5.9% at -3.72 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 640.8 | 2 | A2 | 252.9 | 321 | 1.269 | -305 to 212 | +26.9% at 0 ps |
| a21oi_1 | A1+A2 rise (B1=0) | fall | 640.8 | 20 | A2 | 438.2 | 511.9 | 1.168 | -169 to 137 | +16.8% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 18.6 | 2 | A1 | 81.32 | 63.06 | 0.775 | -37.2 to 37.2 (clipped) | -30.0% at -3.72 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 18.6 | 20 | A1 | 245.8 | 184.1 | 0.749 | -37.2 to 37.2 (clipped) | -27.8% at -3.72 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 640.8 | 2 | A1 | 228.6 | 159.5 | 0.698 | -273 to 190 | -30.2% at 0 ps |
| a21oi_1 | A1+A2 fall (B1=0) | rise | 640.8 | 20 | A1 | 461.6 | 346 | 0.750 | -307 to 270 | -25.0% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 18.6 | 2 | A1 | 66.78 | 26.4 | 0.395 | -32.4 to 37.2 (clipped) | -60.5% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 18.6 | 20 | A1 | 192.9 | 70.4 | 0.365 | -37.2 to 37.2 (clipped) | -63.5% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 640.8 | 2 | A1 | 235.8 | 105 | 0.445 | -193 to 368 | -55.5% at 0 ps |
| a21oi_1 | A1+B1 rise (A2=1) | fall | 640.8 | 20 | A1 | 439.7 | 268.4 | 0.610 | -226 to 360 | -39.0% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 18.6 | 2 | B1 | 61.88 | 77.88 | 1.259 | -37.2 to 20.8 (clipped) | +25.9% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 18.6 | 20 | B1 | 227.4 | 247.9 | 1.090 | -1.76 to 13.9 | +9.0% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 640.8 | 2 | B1 | 193.5 | 279 | 1.442 | -1.28e+03 to 365 (clipped) | +44.2% at 0 ps |
| a21oi_1 | A1+B1 fall (A2=1) | rise | 640.8 | 20 | B1 | 461.1 | 533.1 | 1.156 | -110 to 177 | +15.6% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 18.6 | 2 | A2 | 74.85 | 29.45 | 0.393 | -5.28 to 37.2 (clipped) | -60.7% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 18.6 | 20 | A2 | 200.7 | 73.16 | 0.364 | -37.2 to 37.2 (clipped) | -63.6% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 640.8 | 2 | A2 | 252.9 | 126.9 | 0.502 | -116 to 358 | -49.8% at 0 ps |
| a21oi_1 | A2+B1 rise (A1=1) | fall | 640.8 | 20 | A2 | 438.2 | 275.5 | 0.629 | -185 to 354 | -37.1% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 18.6 | 2 | B1 | 77.27 | 93.64 | 1.212 | -37.2 to 22.1 (clipped) | +21.2% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 18.6 | 20 | B1 | 243.9 | 262.2 | 1.075 | -1.37 to 9.44 | +7.5% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 640.8 | 2 | B1 | 232.7 | 317.9 | 1.366 | -1.06e+03 to 334 | +36.6% at 0 ps |
| a21oi_1 | A2+B1 fall (A1=1) | rise | 640.8 | 20 | B1 | 480.1 | 549.4 | 1.144 | -107 to 164 | +14.4% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 18.6 | 2 | A2 | 74.85 | 29.43 | 0.393 | -16.5 to 37.2 (clipped) | -60.7% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 18.6 | 20 | A2 | 200.7 | 73.71 | 0.367 | -35.2 to 37.2 (clipped) | -63.3% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 640.8 | 2 | A2 | 252.9 | 139.8 | 0.553 | -121 to 384 | -44.7% at 0 ps |
| a21oi_1 | A1+A2+B1 rise | fall | 640.8 | 20 | A2 | 438.2 | 299 | 0.682 | -114 to 357 | -31.8% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 18.6 | 2 | B1 | 48.47 | 63.69 | 1.314 | -37.2 to 11 (clipped) | +31.4% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 18.6 | 20 | B1 | 169.8 | 189.2 | 1.114 | -37.2 to 8.57 (clipped) | -26.1% at -3.72 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 640.8 | 2 | B1 | 175.8 | 238.3 | 1.355 | -1.06e+03 to 225 | +35.5% at 0 ps |
| a21oi_1 | A1+A2+B1 fall | rise | 640.8 | 20 | B1 | 412 | 465.4 | 1.130 | -371 to 107 | +13.0% at 0 ps |

## Against the kit's tables

Each single-input delay against the kit's cell_rise or cell_fall table of that arc at the same corner, interpolated bilinearly in slew and load. The kit's tables were made from extracted layouts with their parasitics, which erleak's netlists lack, and with the kit's own input waveform; this is a comparison, not a gate.

| Library | Corner | Cell | Points | Median error | Worst error |
|---|---|---|---:|---:|---|
| sky130_fd_sc_hd | tt_025C_1v80 | nand2_1 | 16 | +0.6% | -22.2% (A B=1 fall, 650.7 ps, 2 fF) |
| sky130_fd_sc_hd | tt_025C_1v80 | nand3_1 | 24 | -2.1% | -23.0% (A B=1 C=1 fall, 650.7 ps, 2 fF) |
| sky130_fd_sc_hd | tt_025C_1v80 | nor3_2 | 24 | -8.6% | -47.4% (C A=0 B=0 fall, 650.7 ps, 2 fF) |
| sky130_fd_sc_hd | tt_025C_1v80 | a21oi_1 | 40 | -6.8% | -38.5% (B1 A1=0 A2=0 rise, 53.13 ps, 2 fF) |
| sky130_fd_sc_hd | ss_n40C_1v44 | nand2_1 | 16 | -13.9% | -33.1% (A B=1 fall, 28.17 ps, 2 fF) |
| sky130_fd_sc_hd | ss_n40C_1v44 | nand3_1 | 24 | -21.3% | -40.9% (A B=1 C=1 fall, 28.17 ps, 2 fF) |
| sky130_fd_sc_hd | ss_n40C_1v44 | nor3_2 | 24 | -20.4% | -31.4% (C A=0 B=0 fall, 630 ps, 2 fF) |
| sky130_fd_sc_hd | ss_n40C_1v44 | a21oi_1 | 40 | -20.2% | -51.7% (B1 A1=0 A2=0 rise, 28.17 ps, 2 fF) |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand2_1 | 16 | -2.3% | -14.2% (A B=1 rise, 53.13 ps, 2 fF) |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | 24 | -9.3% | -28.9% (B A=1 C=1 rise, 53.13 ps, 2 fF) |
| sky130_fd_sc_hdll | tt_025C_1v80 | nor3_2 | 24 | -11.5% | -30.2% (A B=0 C=0 rise, 53.13 ps, 2 fF) |
| sky130_fd_sc_hdll | tt_025C_1v80 | a21oi_1 | 40 | -7.8% | -25.1% (A1 A2=1 B1=0 rise, 53.13 ps, 2 fF) |
| sky130_fd_sc_hdll | ss_n40C_1v44 | nand2_1 | 16 | -15.6% | -28.7% (A B=1 fall, 28.17 ps, 2 fF) |
| sky130_fd_sc_hdll | ss_n40C_1v44 | nand3_1 | 24 | -20.5% | -45.6% (B A=1 C=1 rise, 28.17 ps, 2 fF) |
| sky130_fd_sc_hdll | ss_n40C_1v44 | nor3_2 | 24 | -23.8% | -42.6% (C A=0 B=0 rise, 28.17 ps, 2 fF) |
| sky130_fd_sc_hdll | ss_n40C_1v44 | a21oi_1 | 40 | -19.3% | -38.9% (A1 A2=1 B1=0 rise, 28.17 ps, 2 fF) |
| sg13g2_stdcell | typ_1p20V_25C | nand2_1 | 16 | +1.4% | +13.9% (A B=1 rise, 640.8 ps, 2 fF) |
| sg13g2_stdcell | typ_1p20V_25C | nand3_1 | 24 | +1.4% | +11.2% (A B=1 C=1 rise, 640.8 ps, 2 fF) |
| sg13g2_stdcell | typ_1p20V_25C | nor3_2 | 24 | -3.5% | -16.4% (A B=0 C=0 fall, 18.6 ps, 2 fF) |
| sg13g2_stdcell | typ_1p20V_25C | a21oi_1 | 40 | +1.5% | +13.3% (B1 A1=0 A2=1 fall, 640.8 ps, 2 fF) |
| sg13g2_stdcell | slow_1p08V_125C | nand2_1 | 16 | +1.0% | +10.6% (A B=1 rise, 640.8 ps, 2 fF) |
| sg13g2_stdcell | slow_1p08V_125C | nand3_1 | 24 | +1.1% | +7.8% (A B=1 C=1 rise, 640.8 ps, 2 fF) |
| sg13g2_stdcell | slow_1p08V_125C | nor3_2 | 24 | -4.3% | -15.6% (C A=0 B=0 fall, 18.6 ps, 2 fF) |
| sg13g2_stdcell | slow_1p08V_125C | a21oi_1 | 40 | +0.4% | +9.0% (B1 A1=0 A2=1 fall, 640.8 ps, 2 fF) |

## Plots

- [mis_delay_nand2_1_rise.png](mis_delay_nand2_1_rise.png)
- [mis_delay_nand2_1_fall.png](mis_delay_nand2_1_fall.png)
- [mis_delay_nand3_1_rise.png](mis_delay_nand3_1_rise.png)
- [mis_delay_nand3_1_fall.png](mis_delay_nand3_1_fall.png)
- [mis_delay_nor3_2_rise.png](mis_delay_nor3_2_rise.png)
- [mis_delay_nor3_2_fall.png](mis_delay_nor3_2_fall.png)
- [mis_delay_a21oi_1_rise.png](mis_delay_a21oi_1_rise.png)
- [mis_delay_a21oi_1_fall.png](mis_delay_a21oi_1_fall.png)
