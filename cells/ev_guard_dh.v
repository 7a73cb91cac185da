module ev_guard_dh (
    inout VDD,
    inout VSS
);
endmodule
