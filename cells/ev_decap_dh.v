module ev_decap_dh (
    inout VDD,
    inout VSS
);
endmodule
