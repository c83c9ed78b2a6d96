# Kit gate

Each logic and float state that erleak measured is compared with the kit's leakage_power group whose when holds for its inputs, and the error is |erleak - kit| / kit. A library and corner passes when the median error over its states is at most 50%. The figures come from run make reports, 2026-12-19, ngspice-45.

| Library | Corner | Status | States | Median | nand3_1 | nor3_2 | a21oi_1 | mux2i_1 | einvp_1 | inv_8 |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd | tt_025C_1v80 | miss | 38 | 52.4% | 41.2% | 84.2% | 20.5% | 35.3% | 82.8% | 108.4% |
| sky130_fd_sc_hdll | tt_025C_1v80 | miss | 38 | 69.4% | 85.4% | 70.0% | 63.8% | 58.3% | 227.2% | 127.9% |
| sky130_fd_sc_hd | ss_n40C_1v44 | pass | 38 | 44.0% | 221.6% | 37.8% | 70.4% | 14.6% | 97.4% | 15.1% |
| sky130_fd_sc_hdll | ss_n40C_1v44 | not compared | 0 |  |  |  |  |  |  |  |
| sky130_fd_sc_hd | ff_100C_1v95 | miss | 38 | 92.8% | 92.2% | 92.1% | 93.3% | 93.8% | 95.4% | 91.5% |
| sky130_fd_sc_hdll | ff_100C_1v95 | miss | 38 | 95.8% | 96.1% | 93.3% | 95.8% | 96.3% | 96.0% | 94.4% |
| sky130_fd_sc_hd | tt_125C_1v80 | not compared | 0 |  |  |  |  |  |  |  |
| sky130_fd_sc_hdll | tt_125C_1v80 | not compared | 0 |  |  |  |  |  |  |  |

sky130_fd_sc_hdll at ss_n40C_1v44: not compared, the kit ships no leakage states.
sky130_fd_sc_hd at tt_125C_1v80: no kit table to compare: the kit ships no Liberty for this corner.
sky130_fd_sc_hdll at tt_125C_1v80: no kit table to compare: the kit ships no Liberty for this corner.

Shipped states more than 10 times off both the twin library's shipped state and erleak's measured state:

| Library | Corner | Cell | when | Shipped (pW) | Twin (pW) | erleak (pW) |
|---|---|---|---|---:|---:|---:|
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | !A&!B&!C | 65.07 | 0.02263 | 0.04412 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | !A&B&!C | 6.648 | 0.03372 | 0.05589 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | A&!B&!C | 11.69 | 0.03936 | 0.07765 |
| sky130_fd_sc_hdll | tt_025C_1v80 | einvp_1 | A&!TE | 9.415 | 0.4579 | 0.1099 |
