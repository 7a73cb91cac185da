* ev_clamp_ggn_dh_npn: parasitic lateral NPN of ev_clamp_ggn_dh, an ESD study model beside the kit's MOS

* drawn figures, lengths in um, as evrac.cells.ev_clamp_ggn_dh.ballast() and the mos primitive give them
.param ggn_nf = 24
.param ggn_finger_width = 2.2
.param ggn_drain_gate_space = 3.4
.param ggn_salblock_length = 3.0
.param ggn_activ_to_ptap1 = 0.4
.param ggn_finger_pitch = 3.8

* kit figures
.param ggn_drain_sheet = 67
.param ggn_junction_cap = 0.95e-15

* assumed figures
.param ggn_body_sheet = 3000
.param ggn_bv = 6.0
.param ggn_exponent = 4
.param ggn_beta = 10
.param ggn_reverse_beta = 0.1
.param ggn_is = 1e-17
.param ggn_seed = 1e-9
.param ggn_spread = 0.2
.param ggn_tf = 5e-12

* one finger
.param ggn_ballast = {ggn_drain_sheet * ggn_salblock_length / ggn_finger_width}
.param ggn_body = {ggn_body_sheet * (ggn_activ_to_ptap1 + ggn_finger_width / 2) / ggn_finger_pitch}
.param ggn_cjc = {ggn_junction_cap * ggn_finger_width * ggn_drain_gate_space}

* past a multiplication of 1e4 the gain runs on along its tangent, and Vcb/BV is held below 1.5,
* so that Newton steps beyond BV stay finite
.param ggn_ceiling = 0.9999

* cjc and tf give the internal nodes a charge, without which ngspice cannot follow the snapback. The
* kit's MOS beside this model holds the same drain junction to VSS, so a few fF a finger count twice.
.model ggn_lateral_npn npn(is={ggn_is} bf={ggn_beta} br={ggn_reverse_beta} tf={ggn_tf} cjc={ggn_cjc})

.subckt ev_clamp_ggn_dh_npn_finger drain source count=1 bv={ggn_bv}
* probe, ballast, NPN and body to the ptap1
Vdrain drain inner 0
Rballast inner collector {ggn_ballast / count}
Vcollector collector junction 0
Q1 junction base source ggn_lateral_npn area={count} areac={count}
Rbody base source {ggn_body / count}

* avalanche at the drain junction, M - 1 times the collector current and the seed
Bavalanche collector base i = (pwr(min(max(v(collector, base), 0) / bv, 1.5), ggn_exponent) < ggn_ceiling
+ ? pwr(min(max(v(collector, base), 0) / bv, 1.5), ggn_exponent)
+   / (1 - pwr(min(max(v(collector, base), 0) / bv, 1.5), ggn_exponent))
+ : ggn_ceiling / (1 - ggn_ceiling)
+   + (pwr(min(max(v(collector, base), 0) / bv, 1.5), ggn_exponent) - ggn_ceiling) / (1 - ggn_ceiling) ^ 2)
+ * (max(i(Vcollector), 0) + ggn_seed * count)
.ends ev_clamp_ggn_dh_npn_finger

* the first finger triggers ggn_spread below the other nf - 1, which are lumped
.subckt ev_clamp_ggn_dh_npn VDD VSS
Xfirst VDD VSS ev_clamp_ggn_dh_npn_finger count=1 bv={ggn_bv - ggn_spread}
Xrest VDD VSS ev_clamp_ggn_dh_npn_finger count={ggn_nf - 1} bv={ggn_bv}
.ends ev_clamp_ggn_dh_npn
