module ev_scr_qn_dh (
    inout VDD,
    inout VSS
);
endmodule
