// Reference model of the test-access controller
package tac_model_pkg;

    function automatic bit wired(input bit [2:0] code);
        case (code)
            3'd0, 3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd7: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    // Mux channel that a whole word selects, or -1 for an idle mux
    function automatic int channel(input bit [7:0] word);
        if (word[7:4] != 4'b0111 || !word[3])
            return -1;
        if (!wired(word[2:0]))
            return -1;
        return word[2:0];
    endfunction

    function automatic bit [7:0] one_hot(input bit [7:0] word);
        one_hot = '0;
        if (channel(word) >= 0)
            one_hot[channel(word)] = 1'b1;
    endfunction

    class tac_model;

        // The frame keeps the first eight bits after a reset, the first one in bit 7.
        int       edges;
        bit [7:0] frame;
        bit [7:0] sel;

        function new();
            reset();
        endfunction

        function void reset();
            edges = 0;
            frame = '0;
            sel = '0;
        endfunction

        // The update register follows the eighth edge alone. Every other edge, before or after
        // it, leaves the mux idle.
        function void clock(bit data);
            if (edges < 8)
                frame = frame | 8'(data) << (7 - edges);
            // Icarus 12 drops ++ on a class property, so the count is written out.
            edges = edges + 1;
            sel = edges == 8 ? one_hot(frame) : '0;
        endfunction

    endclass

endpackage
