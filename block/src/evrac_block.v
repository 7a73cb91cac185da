// a small test block: two LFSRs, a 24-bit counter and an 8-bit signature register
module evrac_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [7:0] seed,
    output wire [7:0] sig,
    output wire       wrap
);
    reg [31:0] lfsr;
    reg [15:0] shadow;
    reg [23:0] count;
    reg [7:0]  signature;

    // taps 32, 22, 2, 1 and 16, 15, 13, 4
    wire feedback = lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0];
    wire shadow_feedback = shadow[15] ^ shadow[14] ^ shadow[12] ^ shadow[3];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr      <= 32'h1;
            shadow    <= 16'hace1;
            count     <= 24'h0;
            signature <= 8'h0;
        end else if (en) begin
            lfsr      <= {lfsr[30:0], feedback};
            shadow    <= {shadow[14:0], shadow_feedback};
            count     <= count + 24'h1;
            signature <= {signature[6:0], signature[7]} ^ lfsr[7:0] ^ count[23:16] ^ seed
                         ^ (lfsr[15:8] + count[7:0]) ^ (shadow[7:0] + count[15:8]);
        end
    end

    assign sig  = signature;
    assign wrap = &count;
endmodule
