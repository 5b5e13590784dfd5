// Reset of the test-access controller from unknown inputs
`timescale 1ns / 1ps

module tac_reset;

    // channel 5
    localparam logic [7:0] WORD = 8'h7D;

    logic       tck = 1'bx;
    logic       tdi = 1'bx;
    logic       trst_n = 1'bx;
    logic [7:0] sel;

    tac dut (.tck, .tdi, .trst_n, .sel);

    int unknown_outputs = 0;
    int samples = 0;

    task automatic count(input string moment);
        int bits;
        bits = 0;
        for (int index = 0; index < 8; index++)
            if (sel[index] !== 1'b0 && sel[index] !== 1'b1)
                bits++;
        samples++;
        unknown_outputs += bits;
        if (bits != 0)
            $display("UNKNOWN %s: sel %b (at %0d ns)", moment, sel, $time);
    endtask

    // An unknown tck still makes edges (x to 1, 0 to x), which the flops must ignore under reset.
    // We make none before the reset, since Icarus takes an x condition as false and such an edge
    // would clear sel through the else branch of the update register.
    task automatic toggle_tck();
        #10 tck = 1'b1;
        #10 tck = 1'bx;
        #10 tck = 1'b0;
        #10 tck = 1'bx;
    endtask

    initial begin
        // reset with tck and tdi unknown
        #10 trst_n = 1'b0;
        #5 count("reset asserted");
        toggle_tck();
        #5 count("reset held while tck moves");

        // release with tck idle
        tck = 1'b0;
        #10 trst_n = 1'b1;
        #10 count("reset released");
        #100 count("idle after the release");

        // The first frame after the reset shows a counter or shift register that the reset
        // left unknown.
        for (int index = 7; index >= 0; index--) begin
            #10 tdi = WORD[index];
            #10 tck = 1'b1;
            #5 count($sformatf("edge %0d of the first frame", 8 - index));
            #15 tck = 1'b0;
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
