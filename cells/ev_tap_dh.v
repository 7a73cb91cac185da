module ev_tap_dh (
    inout VDD,
    inout VSS
);
endmodule
