// Test-access controller: picks the test mux channel from one 8-bit word per reset pulse.
// After trst_n is released, eight rising edges of tck shift tdi in, MSB first. On the eighth edge
// the word is decoded into a one-hot sel when its header is 0111, its enable bit is set and its
// code is wired; any other word, and any edge after the eighth, leave sel at zero until the next reset.

`timescale 1ns / 1ps

module tac (
    input  logic       tck,
    input  logic       tdi,
    input  logic       trst_n,
    output logic [7:0] sel
);

    localparam logic [3:0] HEADER = 4'b0111;
    localparam logic [2:0] RESERVED = 3'd6;

    logic [6:0] shift;
    logic [3:0] count;
    logic [7:0] word;
    logic       valid;

    assign word  = {shift, tdi};
    assign valid = word[7:4] == HEADER && word[3] && word[2:0] != RESERVED;

    // Frame counter saturates at nine, so a long frame never wraps back to a load
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            shift <= '0;
            count <= '0;
        end else begin
            shift <= word[6:0];
            if (count != 4'd9)
                count <= count + 4'd1;
        end
    end

    // Update register
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            sel <= '0;
        else if (count == 4'd7 && valid)
            sel <= 8'd1 << word[2:0];
        else
            sel <= '0;
    end

endmodule
