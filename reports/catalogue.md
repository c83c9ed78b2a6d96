# Cell catalogue

Each library's cells, pins and classes are read from the kit's shipped Liberty of its reference corner, and each cell's pins are held against its netlist subcircuit and the CDL *.PININFO. erleak characterises the combinational, tie and no-signal cells that are not refused. The leakage states (2^n over the n inputs), the cells with more than 4 inputs, the multi-output and the three-state cells are counted over the combinational cells that are not refused. Physical or special counts the tie, no-signal and special cells.

| Library | Corner | Cells | Combinational | Sequential | Physical or special | Leakage states | More than 4 inputs | Multi-output | Three-state |
|---|---|---:|---:|---:|---:|---:|---|---:|---:|
| sky130_fd_sc_hd | tt_025C_1v80 | 428 | 326 | 69 | 33 | 4468 | 66 (2240 states) | 9 | 13 |
| sky130_fd_sc_hdll | tt_025C_1v80 | 324 | 266 | 37 | 21 | 2788 | 19 (640 states) | 0 | 12 |
| sg13g2_stdcell | typ_1p20V_25C | 84 | 58 | 16 | 10 | 450 | 2 (96 states) | 0 | 6 |

## sky130_fd_sc_hd

The Liberty read is $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, of the corner tt_025C_1v80. The pins are held against the subcircuits of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice and the *.PININFO lines of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl.

| Class | Cells | Refused | Members |
|---|---:|---:|---|
| combinational | 326 | 0 | not listed |
| tie | 2 | 1 | conb_1, macro_sparecell |
| no signal | 12 | 0 | decap_12, decap_3, decap_4, decap_6, decap_8, diode_2, lpflow_bleeder_1, lpflow_decapkapwr_12, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8 |
| sequential | 69 | 69 | dfbbn_1, dfbbn_2, dfbbp_1, dfrbp_1, dfrbp_2, dfrtn_1, dfrtp_1, dfrtp_2, dfrtp_4, dfsbp_1, dfsbp_2, dfstp_1, dfstp_2, dfstp_4, dfxbp_1, dfxbp_2, dfxtp_1, dfxtp_2, dfxtp_4, dlclkp_1, dlclkp_2, dlclkp_4, dlrbn_1, dlrbn_2, dlrbp_1, dlrbp_2, dlrtn_1, dlrtn_2, dlrtn_4, dlrtp_1, dlrtp_2, dlrtp_4, dlxbn_1, dlxbn_2, dlxbp_1, dlxtn_1, dlxtn_2, dlxtn_4, dlxtp_1, edfxbp_1, edfxtp_1, lpflow_inputisolatch_1, sdfbbn_1, sdfbbn_2, sdfbbp_1, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, sdfsbp_1, sdfsbp_2, sdfstp_1, sdfstp_2, sdfstp_4, sdfxbp_1, sdfxbp_2, sdfxtp_1, sdfxtp_2, sdfxtp_4, sdlclkp_1, sdlclkp_2, sdlclkp_4, sedfxbp_1, sedfxbp_2, sedfxtp_1, sedfxtp_2, sedfxtp_4 |
| special | 19 | 19 | lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_16, lpflow_isobufsrc_2, lpflow_isobufsrc_4, lpflow_isobufsrc_8, lpflow_isobufsrckapwr_16, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, probe_p_8, probec_p_8 |

Multi-output cells: fa_1, fa_2, fa_4, fah_1, fahcin_1, fahcon_1, ha_1, ha_2, ha_4.

Three-state cells: ebufn_1, ebufn_2, ebufn_4, ebufn_8, einvn_0, einvn_1, einvn_2, einvn_4, einvn_8, einvp_1, einvp_2, einvp_4, einvp_8.

| Refused cell | Class | Reason |
|---|---|---|
| dfbbn_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfbbn_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfbbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrtn_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfsbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfsbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfstp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfstp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfstp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfxbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfxbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfxtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfxtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfxtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| dlclkp_1 | sequential | statetable group; erleak does not characterise sequential cells yet |
| dlclkp_2 | sequential | statetable group; erleak does not characterise sequential cells yet |
| dlclkp_4 | sequential | statetable group; erleak does not characterise sequential cells yet |
| dlrbn_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrbn_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrbp_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrbp_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtn_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtn_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtn_4 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtp_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtp_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtp_4 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxbn_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxbn_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxbp_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtn_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtn_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtn_4 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtp_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| edfxbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| edfxtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| lpflow_inputiso0n_1 | special | marked is_isolation_cell |
| lpflow_inputiso0p_1 | special | marked is_isolation_cell |
| lpflow_inputiso1n_1 | special | marked is_isolation_cell |
| lpflow_inputiso1p_1 | special | marked is_isolation_cell |
| lpflow_inputisolatch_1 | sequential | latch group; erleak does not characterise sequential cells yet; marked is_isolation_cell |
| lpflow_isobufsrc_1 | special | marked is_isolation_cell |
| lpflow_isobufsrc_16 | special | marked is_isolation_cell |
| lpflow_isobufsrc_2 | special | marked is_isolation_cell |
| lpflow_isobufsrc_4 | special | marked is_isolation_cell |
| lpflow_isobufsrc_8 | special | marked is_isolation_cell |
| lpflow_isobufsrckapwr_16 | special | marked is_isolation_cell |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | special | marked is_level_shifter |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | special | marked is_level_shifter |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | special | marked is_level_shifter |
| lpflow_lsbuf_lh_isowell_4 | special | marked is_level_shifter |
| lpflow_lsbuf_lh_isowell_tap_1 | special | marked is_level_shifter |
| lpflow_lsbuf_lh_isowell_tap_2 | special | marked is_level_shifter |
| lpflow_lsbuf_lh_isowell_tap_4 | special | marked is_level_shifter |
| macro_sparecell | tie | its subcircuit instantiates the kit cells sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__nor2_2 |
| probe_p_8 | special | a probe cell (cell_footprint sky130_fd_sc_hd__probe) |
| probec_p_8 | special | a probe cell (cell_footprint sky130_fd_sc_hd__probe) |
| sdfbbn_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfbbn_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfbbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtn_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfsbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfsbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfstp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfstp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfstp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdlclkp_1 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sdlclkp_2 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sdlclkp_4 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sedfxbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sedfxbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sedfxtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sedfxtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sedfxtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |

The netlist holds 9 cells that the Liberty lacks, which erleak does not characterise: fill_1, fill_2, fill_4, fill_8, tap_1, tap_2, tapvgnd2_1, tapvgnd_1, tapvpwrvgnd_1.

## sky130_fd_sc_hdll

The Liberty read is $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz, of the corner tt_025C_1v80. The pins are held against the subcircuits of $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl and the *.PININFO lines of $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl.

| Class | Cells | Refused | Members |
|---|---:|---:|---|
| combinational | 266 | 9 | not listed |
| tie | 1 | 0 | conb_1 |
| no signal | 9 | 0 | decap_12, decap_3, decap_4, decap_6, decap_8, diode_2, diode_4, diode_6, diode_8 |
| sequential | 37 | 37 | dfrtp_1, dfrtp_2, dfrtp_4, dfstp_1, dfstp_2, dfstp_4, dlrtn_1, dlrtn_2, dlrtn_4, dlrtp_1, dlrtp_2, dlrtp_4, dlxtn_1, dlxtn_2, dlxtn_4, sdfbbp_1, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, sdfsbp_1, sdfsbp_2, sdfstp_1, sdfstp_2, sdfstp_4, sdfxbp_1, sdfxbp_2, sdfxtp_1, sdfxtp_2, sdfxtp_4, sdlclkp_1, sdlclkp_2, sdlclkp_4, sedfxbp_1, sedfxbp_2 |
| special | 11 | 11 | inputiso0n_1, inputiso0p_1, inputiso1n_1, inputiso1p_1, isobufsrc_1, isobufsrc_16, isobufsrc_2, isobufsrc_4, isobufsrc_8, probe_p_8, probec_p_8 |

Three-state cells: ebufn_1, ebufn_2, ebufn_4, ebufn_8, einvn_1, einvn_2, einvn_4, einvn_8, einvp_1, einvp_2, einvp_4, einvp_8.

| Refused cell | Class | Reason |
|---|---|---|
| dfrtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfstp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfstp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfstp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| dlrtn_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtn_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtn_4 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtp_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtp_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlrtp_4 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtn_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtn_2 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlxtn_4 | sequential | latch group; erleak does not characterise sequential cells yet |
| inputiso0n_1 | special | marked is_isolation_cell |
| inputiso0p_1 | special | marked is_isolation_cell |
| inputiso1n_1 | special | marked is_isolation_cell |
| inputiso1p_1 | special | marked is_isolation_cell |
| isobufsrc_1 | special | marked is_isolation_cell |
| isobufsrc_16 | special | marked is_isolation_cell |
| isobufsrc_2 | special | marked is_isolation_cell |
| isobufsrc_4 | special | marked is_isolation_cell |
| isobufsrc_8 | special | marked is_isolation_cell |
| muxb16to1_1 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb16to1_2 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb16to1_4 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb4to1_1 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb4to1_2 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb4to1_4 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb8to1_1 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb8to1_2 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| muxb8to1_4 | combinational | bus pins D, S, which erleak does not read; output Z has no function |
| probe_p_8 | special | a probe cell (cell_footprint sky130_fd_sc_hdll__probe) |
| probec_p_8 | special | a probe cell (cell_footprint sky130_fd_sc_hdll__probe) |
| sdfbbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtn_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfsbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfsbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfstp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfstp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfstp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxtp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxtp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfxtp_4 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdlclkp_1 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sdlclkp_2 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sdlclkp_4 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sedfxbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sedfxbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |

The netlist holds 8 cells that the Liberty lacks, which erleak does not characterise: fill_1, fill_2, fill_4, fill_8, tap_1, tapvgnd2_1, tapvgnd_1, tapvpwrvgnd_1.

## sg13g2_stdcell

The Liberty read is $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, of the corner typ_1p20V_25C. The pins are held against the subcircuits of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice and the *.PININFO lines of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl.

| Class | Cells | Refused | Members |
|---|---:|---:|---|
| combinational | 58 | 0 | not listed |
| tie | 2 | 0 | tiehi, tielo |
| no signal | 8 | 5 | antennanp, decap_4, decap_8, fill_1, fill_2, fill_4, fill_8, sighold |
| sequential | 16 | 16 | dfrbp_1, dfrbp_2, dfrbpq_1, dfrbpq_2, dlhq_1, dlhr_1, dlhrq_1, dllr_1, dllrq_1, lgcp_1, sdfbbp_1, sdfrbp_1, sdfrbp_2, sdfrbpq_1, sdfrbpq_2, slgcp_1 |
| special | 0 | 0 | none |

Three-state cells: ebufn_2, ebufn_4, ebufn_8, einvn_2, einvn_4, einvn_8.

| Refused cell | Class | Reason |
|---|---|---|
| dfrbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrbpq_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| dfrbpq_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| dlhq_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlhr_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dlhrq_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dllr_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| dllrq_1 | sequential | latch group; erleak does not characterise sequential cells yet |
| fill_1 | no signal | no device in the netlist |
| fill_2 | no signal | no device in the netlist |
| fill_4 | no signal | no device in the netlist |
| fill_8 | no signal | no device in the netlist |
| lgcp_1 | sequential | statetable group; erleak does not characterise sequential cells yet |
| sdfbbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbp_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbp_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbpq_1 | sequential | ff group; erleak does not characterise sequential cells yet |
| sdfrbpq_2 | sequential | ff group; erleak does not characterise sequential cells yet |
| sighold | no signal | SH is an inout pin, which erleak neither sets nor measures |
| slgcp_1 | sequential | statetable group; erleak does not characterise sequential cells yet |
