module ev_clamp_rc_dh_x2 (
    inout VDD,
    inout VSS
);
endmodule
