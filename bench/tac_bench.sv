// Self-checking bench of the test-access controller
`timescale 1ns / 1ps

module tac_bench;

    import tac_model_pkg::*;

    // Step kinds
    localparam int EDGE = 0;
    localparam int LOST = 1;
    localparam int IDLE = 2;
    localparam int RESET = 3;
    localparam int RESET_CLOCKED = 4;
    localparam int EDGE_RESET = 5;

    localparam int REPORTED = 20;
    localparam longint TIME_LIMIT = 64'd10_000_000_000;

    logic       tck = 1'b0;
    logic       tdi = 1'b0;
    logic       trst_n = 1'b1;
    logic [7:0] sel;

    tac dut (.tck, .tdi, .trst_n, .sel);

    tac_model model = new();

    int       failures = 0;
    int       checks = 0;
    int       cases = 0;
    int       stray_cases = 0;
    bit       stray;
    bit [7:0] intended;
    string    scenario;

    // steps of the current case, the step kind times two plus the tdi value
    int       played[64];
    int       length;

    bit [7:0] legal[$];
    bit [7:0] valid[$];
    bit [7:0] illegal[$];

    // Reports
    // A case is printed as its steps: 0 and 1 are edges, _0 and _1 lost edges, R a reset pulse,
    // R^1 a reset with an edge inside it, 1R an edge with a reset in its high phase, and . an idle
    // period.
    function automatic string history();
        history = "";
        for (int index = 0; index < length; index++) begin
            int data;
            data = played[index] % 2;
            case (played[index] / 2)
                EDGE: history = {history, $sformatf(" %0d", data)};
                LOST: history = {history, $sformatf(" _%0d", data)};
                IDLE: history = {history, " ."};
                RESET: history = {history, " R"};
                RESET_CLOCKED: history = {history, $sformatf(" R^%0d", data)};
                EDGE_RESET: history = {history, $sformatf(" %0dR", data)};
            endcase
        end
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %s:%s: %s (sel %b, model %b, at %0d ns)", scenario, history(), what, sel,
                     model.sel, $time);
    endtask

    // Checks
    // A stray is a case in which sel reaches, for any length of time, a channel that no word of
    // the case selects. Strays are counted apart from the failures, since the protocol allows a
    // damaged frame to load on its eighth edge.
    task check();
        checks += 2;
        if (sel !== model.sel)
            fail("sel differs from the model");
        if ($isunknown(sel) || (sel & (sel - 8'd1)) != 8'd0)
            fail("sel is neither zero nor one-hot");
        if (!stray && (sel & ~intended) != 8'd0) begin
            stray = 1'b1;
            stray_cases++;
            if (stray_cases <= REPORTED)
                $display("STRAY %s:%s: sel %b (at %0d ns)", scenario, history(), sel, $time);
        end
    endtask

    task automatic begin_case(input string name, input bit [7:0] meant);
        scenario = name;
        intended = meant;
        stray = 1'b0;
        cases++;
        length = 0;
        step(RESET, 1'b0);
    endtask

    // Pin sequences
    // Each step ends with tck low. tdi moves with the falling edge of tck, 20 ns before the next
    // rising edge. trst_n moves with tck low, but for EDGE_RESET, which pulses it in the high phase.
    // step, check and send are static, since Icarus runs the bench a quarter slower when they
    // are automatic. Only the case process calls them.
    task step(input int kind, input bit data);
        played[length] = 2 * kind + data;
        length++;
        case (kind)
            EDGE: begin
                tdi = data;
                #20 tck = 1'b1;
                model.clock(data);
                #5 check();
                #15 tck = 1'b0;
            end
            LOST: begin
                tdi = data;
                #25 check();
                #15;
            end
            IDLE: begin
                #40 check();
            end
            RESET: begin
                #10 trst_n = 1'b0;
                model.reset();
                #5 check();
                #5 trst_n = 1'b1;
                #5 check();
                #15;
            end
            RESET_CLOCKED: begin
                #10 trst_n = 1'b0;
                model.reset();
                #5 check();
                tdi = data;
                #5 tck = 1'b1;
                #5 check();
                #5 tck = 1'b0;
                #5 trst_n = 1'b1;
                #5 check();
                #20;
            end
            EDGE_RESET: begin
                tdi = data;
                #20 tck = 1'b1;
                model.clock(data);
                #5 check();
                trst_n = 1'b0;
                model.reset();
                #3 check();
                #2 tck = 1'b0;
                #5 trst_n = 1'b1;
                #5 check();
            end
            default: $fatal(1, "unknown step %0d", kind);
        endcase
    endtask

    task send(input bit [7:0] word, input int count);
        for (int index = 0; index < count; index++)
            step(EDGE, word[7 - index]);
    endtask

    // Word sets
    // The legal words carry the header, with the enable bit either way. The illegal sample holds
    // each one-bit slip of the header, the header shifted by one bit either way, and the rails.
    initial begin
        for (int code = 0; code < 16; code++) begin
            legal.push_back(8'h70 + code);
            if (channel(8'h70 + code) >= 0)
                valid.push_back(8'h70 + code);
        end
        illegal = '{8'hF8, 8'h3D, 8'h5A, 8'h6F, 8'hEF, 8'h3B, 8'h00, 8'hFF};
    end

    // Cases
    initial begin
        #1;

        // every word in a proper frame
        for (int word = 0; word < 256; word++) begin
            begin_case("proper frame", one_hot(word));
            send(word, 8);
            step(IDLE, 1'b0);
        end

        // short and long frames
        for (int word = 0; word < 256; word++) begin
            for (int count = 0; count < 8; count++) begin
                begin_case("short frame", 8'd0);
                send(word, count);
                step(IDLE, 1'b0);
            end
            foreach (valid[tail]) begin
                for (int count = 9; count <= 16; count++) begin
                    begin_case("long frame", one_hot(word));
                    send(word, 8);
                    send(valid[tail], count - 8);
                    step(IDLE, 1'b0);
                end

                // A 4-bit frame counter that wrapped would load the tail again on edge 24 or 40.
                begin_case("long frame", one_hot(word));
                send(word, 8);
                for (int again = 0; again < 4; again++)
                    send(valid[tail], 8);
                step(IDLE, 1'b0);
            end
        end

        // reset inside a frame, then a good word
        for (int word = 0; word < 256; word++) begin
            for (int position = 0; position <= 8; position++) begin
                // phase 2 needs an edge to put the reset in
                for (int phase = 0; phase < (position == 0 ? 2 : 3); phase++) begin
                    bit [7:0] good;
                    good = valid[(word + position + phase) % valid.size()];
                    begin_case("reset inside a frame", one_hot(word) | one_hot(good));
                    if (phase == 2) begin
                        send(word, position - 1);
                        step(EDGE_RESET, word[8 - position]);
                    end else begin
                        send(word, position);
                        step(phase == 0 ? RESET : RESET_CLOCKED, word[7 - position % 8]);
                    end
                    send(good, 8);
                    step(IDLE, 1'b0);
                    checks++;
                    if (sel !== one_hot(good))
                        fail("the good word after the reset is not selected");
                end
            end
        end

        // word pairs with lost and extra edges
        foreach (legal[first])
            foreach (legal[second])
                pair(legal[first], legal[second]);
        foreach (legal[first])
            foreach (illegal[second]) begin
                pair(legal[first], illegal[second]);
                pair(illegal[second], legal[first]);
            end

        $display("cases = %0d", cases);
        $display("stray_cases = %0d", stray_cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Two words, each meant as a frame of its own, with a run of lost edges or one bit clocked
    // more than once. Whatever the damage, sel must settle on zero or on a channel that one of
    // the two words selects.
    task automatic pair(input bit [7:0] first, input bit [7:0] second);
        bit [15:0] stream;
        bit [7:0]  meant;
        stream = {first, second};
        meant = one_hot(first) | one_hot(second);
        for (int between = 0; between < 2; between++) begin
            for (int count = 1; count <= 7; count++) begin
                for (int start = 0; start + count <= 16; start++) begin
                    begin_case("word pair with lost edges", meant);
                    for (int index = 0; index < 16; index++) begin
                        if (between && index == 8)
                            step(RESET, 1'b0);
                        step(index >= start && index < start + count ? LOST : EDGE, stream[15 - index]);
                    end
                    settled();
                end
                for (int repeated = 0; repeated < 16; repeated++) begin
                    begin_case("word pair with extra edges", meant);
                    for (int index = 0; index < 16; index++) begin
                        if (between && index == 8)
                            step(RESET, 1'b0);
                        step(EDGE, stream[15 - index]);
                        if (index == repeated)
                            for (int again = 0; again < count; again++)
                                step(EDGE, stream[15 - index]);
                    end
                    settled();
                end
            end
        end
    endtask

    task automatic settled();
        step(IDLE, 1'b0);
        checks++;
        if ((sel & ~intended) != 8'd0)
            fail("settles on a channel that neither word selects");
    endtask

    // Guard against a bench that never ends
    initial begin
        #(TIME_LIMIT);
        $display("the bench ran past %0d ns without finishing", TIME_LIMIT);
        $finish;
    end

endmodule
