* ev_scr_qn_dh_scr: two-transistor SCR of ev_scr_qn_dh, an ESD study model beside the kit's dummy-gate NMOS

* drawn figures of the lower half, um from the cell's bottom edge, as evrac.cells.ev_scr_qn_dh.drawn() gives them
.param scr_halves = 2
.param scr_width = 9.49
.param scr_ptap1_high = 0.15
.param scr_cathode_low = 0.36
.param scr_cathode_high = 0.7
.param scr_gate_l = 0.13
.param scr_inserted_low = 0.83
.param scr_inserted_high = 2.37
.param scr_nwell_low = 2.68
.param scr_anode_low = 2.99
.param scr_anode_high = 3.3
.param scr_well_tie_low = 3.63

* drawn figures of the series path of the lower half: contacts, salicided and SalBlock Activ from the contacts
* to each junction, and Metal1 from the contacts to the rail, lengths in um
.param scr_anode_contacts = 28
.param scr_cathode_contacts = 28
.param scr_inserted_contacts = 28
.param scr_anode_reach = 0.075
.param scr_cathode_reach = 0.11
.param scr_inserted_reach = 0.11
.param scr_anode_ballast = 0
.param scr_cathode_ballast = 0
.param scr_anode_metal = 0.415
.param scr_cathode_metal = 0.29
.param scr_inserted_metal = 2.54

* the series path in the model, 1, or left out, 0
.param scr_series = 1

* kit figures
.param scr_n_junction_cap = 0.95e-15
.param scr_p_junction_cap = 0.85e-15
.param scr_contact = 17
.param scr_n_sheet = 67
.param scr_p_sheet = 79
.param scr_metal1_sheet = 0.11
.param scr_metal1_tc = 3.4e-3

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
.param scr_salicide_sheet = 7
.param scr_salicide_tc = 3.1e-3
.param scr_contact_tc = 3e-3
.param scr_sheet_tc = 1.5e-3
.param scr_well_tc = 3e-3
.param scr_xti = 3
.param scr_eg = 1.11
.param scr_share = {(scr_nwell_low - scr_cathode_high) / (scr_nwell_low - scr_cathode_high + scr_gate_l)}

* both halves together
.param scr_length = {scr_halves * scr_width}
.param scr_anode_area = {scr_length * (scr_anode_high - scr_anode_low)}
.param scr_well_area = {scr_length * (scr_well_tie_low - scr_nwell_low)}
.param scr_inserted_area = {scr_length * (scr_inserted_high - scr_inserted_low)}
.param scr_well = {scr_nwell_sheet * (scr_well_tie_low - scr_anode_low) / scr_width / scr_halves}
.param scr_substrate = {scr_pwell_sheet * (scr_cathode_high - scr_ptap1_high) / scr_width / scr_halves}

* series path of each region: contacts, salicided Activ, SalBlock Activ and Metal1, each with its own coefficient
.param scr_anode_contacts_r = {scr_contact / (scr_anode_contacts * scr_halves)}
.param scr_anode_activ_r = {(scr_salicide_sheet * scr_anode_reach + scr_p_sheet * scr_anode_ballast) / scr_length}
.param scr_anode_metal_r = {scr_metal1_sheet * scr_anode_metal / scr_length}
.param scr_anode_series = {scr_anode_contacts_r + scr_anode_activ_r + scr_anode_metal_r}
.param scr_anode_tc = {(scr_anode_contacts_r * scr_contact_tc + scr_salicide_sheet * scr_anode_reach / scr_length * scr_salicide_tc
+ + scr_p_sheet * scr_anode_ballast / scr_length * scr_sheet_tc + scr_anode_metal_r * scr_metal1_tc) / scr_anode_series}
.param scr_cathode_contacts_r = {scr_contact / (scr_cathode_contacts * scr_halves)}
.param scr_cathode_activ_r = {(scr_salicide_sheet * scr_cathode_reach + scr_n_sheet * scr_cathode_ballast) / scr_length}
.param scr_cathode_metal_r = {scr_metal1_sheet * scr_cathode_metal / scr_length}
.param scr_cathode_series = {scr_cathode_contacts_r + scr_cathode_activ_r + scr_cathode_metal_r}
.param scr_cathode_tc = {(scr_cathode_contacts_r * scr_contact_tc + scr_salicide_sheet * scr_cathode_reach / scr_length * scr_salicide_tc
+ + scr_n_sheet * scr_cathode_ballast / scr_length * scr_sheet_tc + scr_cathode_metal_r * scr_metal1_tc) / scr_cathode_series}
.param scr_inserted_contacts_r = {scr_contact / (scr_inserted_contacts * scr_halves)}
.param scr_inserted_activ_r = {scr_salicide_sheet * scr_inserted_reach / scr_length}
.param scr_inserted_metal_r = {scr_metal1_sheet * scr_inserted_metal / scr_length}
.param scr_inserted_series = {scr_inserted_contacts_r + scr_inserted_activ_r + scr_inserted_metal_r}
.param scr_inserted_tc = {(scr_inserted_contacts_r * scr_contact_tc + scr_inserted_activ_r * scr_salicide_tc
+ + scr_inserted_metal_r * scr_metal1_tc) / scr_inserted_series}

* IS and cje of the NPN per um of cathode, of the PNP per um2 of anode
.model scr_lateral_npn npn(is={scr_npn_is / scr_npn_width} bf={scr_npn_beta} br={scr_npn_reverse_beta} tf={scr_npn_tf}
+ xti={scr_xti} eg={scr_eg}
+ cje={scr_n_junction_cap * (scr_cathode_high - scr_cathode_low)})
.model scr_vertical_pnp pnp(is={scr_pnp_is} bf={scr_pnp_beta} br={scr_pnp_reverse_beta} tf={scr_pnp_tf} cje={scr_p_junction_cap}
+ xti={scr_xti} eg={scr_eg})

* the junctions' forward current belongs to the transistors, so the avalanche diodes carry next to none
.model scr_well_junction d(is=1e-30 bv={scr_well_bv} ibv={scr_breakdown_current} cjo={scr_well_cap})
.model scr_inserted_junction d(is=1e-30 bv={scr_inserted_bv} ibv={scr_breakdown_current} cjo={scr_n_junction_cap})

* ngspice 45 scales the collector-base current by areab or areac on top of area, and both default to
* area, so they are set to 1. An area given as an expression with spaces breaks a subcircuit's node
* count, so areas come in as parameters.
.subckt ev_scr_qn_dh_scr_core anode well_tie cathode substrate_tie base npn_area={scr_length}
* PNP and NWell to the well tie
Qp base well anode scr_vertical_pnp area={scr_anode_area} areab=1 areac=1
Rwell well_tie well {scr_well} tc1={scr_well_tc}

* NPN and substrate to the ptap1
Qn well base cathode scr_lateral_npn area={npn_area} areab=1 areac=1
Rsubstrate base substrate_tie {scr_substrate} tc1={scr_well_tc}

* NWell to substrate avalanche
Dwell base well scr_well_junction area={scr_well_area}
.ends ev_scr_qn_dh_scr_core

* the series path from each rail to its junction; scr_series = 0 leaves it out, for the study of the bare model
.subckt ev_scr_qn_dh_scr_series VDD VSS anode cathode series={scr_series}
.if (series > 0)
Ranode VDD anode {scr_anode_series} tc1={scr_anode_tc}
Rcathode cathode VSS {scr_cathode_series} tc1={scr_cathode_tc}
.else
Vanode VDD anode 0
Vcathode cathode VSS 0
.endif
.ends ev_scr_qn_dh_scr_series

.subckt ev_scr_qn_dh_scr VDD VSS series={scr_series}
Xseries VDD VSS anode cathode ev_scr_qn_dh_scr_series series={series}
Xcore anode VDD cathode VSS base ev_scr_qn_dh_scr_core
.ends ev_scr_qn_dh_scr

* the inserted N+ on VDD collects share of the cathode's electrons and the NWell the rest
.subckt ev_scr_qn_dh_scr_qn VDD VSS share={scr_share} series={scr_series}
Xseries VDD VSS anode cathode ev_scr_qn_dh_scr_series series={series}
Xcore anode VDD cathode VSS base ev_scr_qn_dh_scr_core npn_area={(1 - share) * scr_length}
.if (series > 0)
Rinserted VDD inserted {scr_inserted_series} tc1={scr_inserted_tc}
.else
Vinserted VDD inserted 0
.endif
.if (share > 0)
.param inserted_npn_area = {share * scr_length}
Qinserted inserted base cathode scr_lateral_npn area={inserted_npn_area} areab=1 areac=1
.endif
Dinserted base inserted scr_inserted_junction area={scr_inserted_area}
.ends ev_scr_qn_dh_scr_qn
