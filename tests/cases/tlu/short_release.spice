* short_release: the feedback pair of ev_clamp_fb_dh on the x2's clamp, with an ideal timer that pulls gate to VSS
* and rc to VDD from 36 us, 6 us after the tlu bench's switch, held for 100 ns (design review, finding 16)
.subckt short_release VDD VSS
XR1 VDD rc VSS rppd w=0.5u l=304u
XC1 VSS rc VSS VSS sg13_hv_nmos w=32u l=4u ng=16 m=1
XMp1 gate rc VDD VDD sg13_lv_pmos w=8.36u l=0.13u ng=4 m=1
XMn1 gate rc VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMfn rc gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMfp rc gate VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1 m=1
XMclamp VDD gate VSS VSS sg13_lv_nmos w=124.8u l=0.13u ng=48 m=1
Vtimer timer VSS pwl(0 0 36u 0 36.001u 1 {36u+100n} 1 {36.001u+100n} 0)
Sgate gate VSS timer VSS timer_switch
Src rc VDD timer VSS timer_switch
.model timer_switch sw vt=0.5 ron=1 roff=1e12
.ends short_release
