module ev_clamp_ggn_dh (
    inout VDD,
    inout VSS
);
endmodule
