* ev_scr_qn_dh_scr: two-transistor SCR of ev_scr_qn_dh, an ESD study model beside the kit's dummy-gate NMOS

* drawn figures of the lower half, um from the cell's bottom edge, as evrac.cells.ev_scr_qn_dh.drawn() gives them
.param scr_halves = 2
.param scr_width = 9.49
.param scr_ptap1_high = 0.15
.param scr_cathode_low = 0.36
.param scr_cathode_high = 0.7
.param scr_gate_l = 0.13
.param scr_inserted_low = 0.83
.param scr_inserted_high = 1.17
.param scr_nwell_low = 1.48
.param scr_anode_low = 1.79
.param scr_anode_high = 3.3
.param scr_well_tie_low = 3.63

* kit figures
.param scr_n_junction_cap = 0.95e-15
.param scr_p_junction_cap = 0.85e-15

* the NPN of models/ev_clamp_ggn_dh_npn.lib, by the same values: IS for one finger of scr_npn_width
.param scr_npn_is = 1e-17
.param scr_npn_width = 2.2
.param scr_npn_beta = 10
.param scr_npn_reverse_beta = 0.1
.param scr_npn_tf = 5e-12
.param scr_inserted_bv = 6.0

* assumed figures
.param scr_pwell_sheet = 3000
.param scr_nwell_sheet = 1000
.param scr_pnp_is = 1e-18
.param scr_pnp_beta = 5
.param scr_pnp_reverse_beta = 0.1
.param scr_pnp_tf = 5e-10
.param scr_well_bv = 12
.param scr_well_cap = 0.1e-15
.param scr_breakdown_current = 1e-7
.param scr_share = {(scr_nwell_low - scr_cathode_high) / (scr_nwell_low - scr_cathode_high + scr_gate_l)}

* both halves together
.param scr_length = {scr_halves * scr_width}
.param scr_anode_area = {scr_length * (scr_anode_high - scr_anode_low)}
.param scr_well_area = {scr_length * (scr_well_tie_low - scr_nwell_low)}
.param scr_inserted_area = {scr_length * (scr_inserted_high - scr_inserted_low)}
.param scr_well = {scr_nwell_sheet * (scr_well_tie_low - scr_anode_low) / scr_width / scr_halves}
.param scr_substrate = {scr_pwell_sheet * (scr_cathode_high - scr_ptap1_high) / scr_width / scr_halves}

* IS and cje of the NPN per um of cathode, of the PNP per um2 of anode
.model scr_lateral_npn npn(is={scr_npn_is / scr_npn_width} bf={scr_npn_beta} br={scr_npn_reverse_beta} tf={scr_npn_tf}
+ cje={scr_n_junction_cap * (scr_cathode_high - scr_cathode_low)})
.model scr_vertical_pnp pnp(is={scr_pnp_is} bf={scr_pnp_beta} br={scr_pnp_reverse_beta} tf={scr_pnp_tf} cje={scr_p_junction_cap})

* the junctions' forward current belongs to the transistors, so the avalanche diodes carry next to none
.model scr_well_junction d(is=1e-30 bv={scr_well_bv} ibv={scr_breakdown_current} cjo={scr_well_cap})
.model scr_inserted_junction d(is=1e-30 bv={scr_inserted_bv} ibv={scr_breakdown_current} cjo={scr_n_junction_cap})

* ngspice 45 scales the collector-base current by areab or areac on top of area, and both default to
* area, so they are set to 1. An area given as an expression with spaces breaks a subcircuit's node
* count, so areas come in as parameters.
.subckt ev_scr_qn_dh_scr_core VDD VSS base npn_area={scr_length}
* PNP and NWell to the well tie
Qp base well VDD scr_vertical_pnp area={scr_anode_area} areab=1 areac=1
Rwell VDD well {scr_well}

* NPN and substrate to the ptap1
Qn well base VSS scr_lateral_npn area={npn_area} areab=1 areac=1
Rsubstrate base VSS {scr_substrate}

* NWell to substrate avalanche
Dwell base well scr_well_junction area={scr_well_area}
.ends ev_scr_qn_dh_scr_core

.subckt ev_scr_qn_dh_scr VDD VSS
Xcore VDD VSS base ev_scr_qn_dh_scr_core
.ends ev_scr_qn_dh_scr

* the inserted N+ on VDD collects share of the cathode's electrons and the NWell the rest
.subckt ev_scr_qn_dh_scr_qn VDD VSS share={scr_share}
Xcore VDD VSS base ev_scr_qn_dh_scr_core npn_area={(1 - share) * scr_length}
.if (share > 0)
.param inserted_npn_area = {share * scr_length}
Qinserted VDD base VSS scr_lateral_npn area={inserted_npn_area} areab=1 areac=1
.endif
Dinserted base VDD scr_inserted_junction area={scr_inserted_area}
.ends ev_scr_qn_dh_scr_qn
