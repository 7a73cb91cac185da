module ev_clamp_rc_dh (
    inout VDD,
    inout VSS
);
endmodule
