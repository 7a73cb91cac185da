module ev_clamp_fb_dh (
    inout VDD,
    inout VSS
);
endmodule
