`timescale 1ps / 1ps

module pa_ctrl_tb;

    localparam int WAKE_CYCLES    = 2;
    localparam logic [2:0] TRIM_RESET = 3'd0;
    localparam logic [2:0] TON_RESET  = 3'd0;
    localparam int PERIOD         = 31250;
    localparam int HALF           = PERIOD / 2;
    localparam int SETTLE         = 500;
    localparam int RANDOM_CYCLES  = 20000;
    localparam int CYCLE_LIMIT    = RANDOM_CYCLES + 2000;
    localparam int SEED           = 32'h2a5c_0e17;
    localparam int REPORT_LIMIT   = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       tx_en = 1'b0;
    logic [5:0] trim_wdata = 6'd0;
    logic       trim_we = 1'b0;
    logic       pa_en;
    logic [2:0] trim;
    logic [2:0] ton;
    logic       ready;

    pa_ctrl #(
        .WAKE_CYCLES(WAKE_CYCLES),
        .TRIM_RESET (TRIM_RESET),
        .TON_RESET  (TON_RESET)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .tx_en     (tx_en),
        .trim_wdata(trim_wdata),
        .trim_we   (trim_we),
        .pa_en     (pa_en),
        .trim      (trim),
        .ton       (ton),
        .ready     (ready)
    );

    int failures = 0;
    int unknowns = 0;
    int checks   = 0;
    int cycles   = 0;
    int reports  = 0;

    // reference model
    logic       model_valid = 1'b0;
    logic       model_meta;
    logic       model_running;
    logic       model_pa_en;
    logic       model_ready;
    logic [2:0] model_trim;
    logic [2:0] model_ton;
    logic [5:0] model_pending;
    int         model_streak;

    always #HALF clk = ~clk;

    function automatic void model_reset();
        model_valid   = 1'b1;
        model_meta    = 1'b0;
        model_running = 1'b0;
        model_pa_en   = 1'b0;
        model_ready   = 1'b0;
        model_trim    = TRIM_RESET;
        model_ton     = TON_RESET;
        model_pending = {TON_RESET, TRIM_RESET};
        model_streak  = 0;
    endfunction

    // model_streak counts the edges in a row that sampled tx_en high. Ready needs WAKE_CYCLES
    // more of them after the one that raised pa_en.
    function automatic void model_edge();
        if (!rst_n)
            return;
        if (model_running) begin
            if (!model_pa_en && !tx_en)
                {model_ton, model_trim} = model_pending;
            if (trim_we)
                model_pending = trim_wdata;
            model_streak = tx_en ? model_streak + 1 : 0;
            model_pa_en  = tx_en;
            model_ready  = model_streak > WAKE_CYCLES;
        end
        model_running = model_meta;
        model_meta    = 1'b1;
    endfunction

    // checks
    task automatic report(input string what);
        if (reports < REPORT_LIMIT)
            $display("mismatch at %0t ps, cycle %0d: %s (pa_en %b ready %b trim %b ton %b)",
                     $time, cycles, what, pa_en, ready, trim, ton);
        reports++;
    endtask

    task automatic check_output(input string name, input logic [2:0] got, input logic [2:0] want,
                                input string where);
        checks++;
        if ($isunknown(got)) begin
            unknowns++;
            report({where, ": ", name, " unknown"});
        end
        if (got !== want) begin
            failures++;
            report($sformatf("%s: %s is %b, expected %b", where, name, got, want));
        end
    endtask

    task automatic check_model(input string where);
        if (model_valid) begin
            check_output("pa_en", pa_en, model_pa_en, where);
            check_output("ready", ready, model_ready, where);
            check_output("trim", trim, model_trim, where);
            check_output("ton", ton, model_ton, where);
        end
    endtask

    task automatic check_reset_values(input string where);
        check_output("pa_en", pa_en, 1'b0, where);
        check_output("ready", ready, 1'b0, where);
        check_output("trim", trim, TRIM_RESET, where);
        check_output("ton", ton, TON_RESET, where);
    endtask

    // a directed expectation of the outputs left by the last edge
    task automatic expect_outputs(input logic want_pa_en, input logic want_ready,
                                  input logic [2:0] want_trim, input logic [2:0] want_ton,
                                  input string where);
        check_output("pa_en", pa_en, want_pa_en, where);
        check_output("ready", ready, want_ready, where);
        check_output("trim", trim, want_trim, where);
        check_output("ton", ton, want_ton, where);
    endtask

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("error: watchdog stopped the bench at cycle %0d, the sequences did not end",
                     cycles);
            $finish;
        end
        if (model_valid)
            model_edge();
        #SETTLE check_model("edge");
    end

    always @(negedge rst_n) begin
        model_reset();
        #SETTLE check_reset_values("reset asserted");
    end

    always @(posedge rst_n) begin
        #SETTLE check_reset_values("reset released");
    end

    // stimulus, driven on the falling edge
    task automatic step(input logic tx, input logic we = 1'b0, input logic [5:0] data = 6'd0);
        @(negedge clk);
        tx_en      = tx;
        trim_we    = we;
        trim_wdata = data;
    endtask

    task automatic idle(input int count);
        repeat (count) step(1'b0);
    endtask

    task automatic packet(input int length);
        repeat (length) step(1'b1);
    endtask

    // a reset glitch between two edges
    // Both offsets must stay clear of the rising edge, because a release at the edge races it.
    task automatic pulse_reset(input int assert_at, input int hold);
        @(negedge clk);
        #assert_at rst_n = 1'b0;
        #hold rst_n = 1'b1;
    endtask

    // random source
    logic [31:0] random_state = SEED;

    function automatic int unsigned next_random(input int unsigned range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    function automatic int random_offset();
        int offset;
        offset = next_random(2 * (HALF - 2000)) + 1000;
        if (offset > HALF - 1000)
            offset += 3000;
        return offset;
    endfunction

    task automatic random_sequence(input int count);
        int remaining = 0;
        int gap = 0;
        int reset_left = 0;
        repeat (count) begin
            logic tx;
            logic we;
            if (remaining == 0 && gap == 0) begin
                remaining = next_random(4) == 0 ? next_random(3) + 1 : next_random(60) + 4;
                gap = next_random(12) + 1;
            end
            if (remaining > 0) begin
                tx = 1'b1;
                remaining--;
            end else begin
                tx = 1'b0;
                gap--;
            end
            we = next_random(6) == 0;
            step(tx, we, 6'(next_random(64)));

            // resets asserted and released between edges, held for 1 to 4 cycles
            if (reset_left > 0) begin
                reset_left--;
                if (reset_left == 0)
                    #(random_offset()) rst_n = 1'b1;
            end else if (next_random(400) == 0) begin
                reset_left = next_random(4) + 1;
                #(random_offset()) rst_n = 1'b0;
            end
        end
        if (!rst_n) begin
            step(1'b0);
            #(random_offset()) rst_n = 1'b1;
        end
    endtask

    // directed sequences
    initial begin
        #1;
        if (pa_en === 1'bz || ready === 1'bz || trim[0] === 1'bz || trim[1] === 1'bz
            || trim[2] === 1'bz || ton[0] === 1'bz || ton[1] === 1'bz || ton[2] === 1'bz) begin
            unknowns++;
            $display("mismatch at %0t ps: an output floats before reset", $time);
        end

        #(HALF / 4) rst_n = 1'b0;
        idle(2);
        #(HALF / 3) rst_n = 1'b1;
        idle(3);

        // a write, then a packet
        step(1'b0, 1'b1, {3'd3, 3'd5});
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd0, 3'd0, "write: pending only");
        step(1'b1);
        expect_outputs(1'b0, 1'b0, 3'd5, 3'd3, "write: applied while idle");
        step(1'b1);
        expect_outputs(1'b1, 1'b0, 3'd5, 3'd3, "packet: pa_en");
        step(1'b1);
        expect_outputs(1'b1, 1'b0, 3'd5, 3'd3, "packet: waking");
        step(1'b1);
        expect_outputs(1'b1, 1'b1, 3'd5, 3'd3, "packet: ready");
        packet(4);
        step(1'b0);
        expect_outputs(1'b1, 1'b1, 3'd5, 3'd3, "packet: last edge high");
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd5, 3'd3, "packet: ready falls with pa_en");
        idle(2);

        // writes during a packet are held
        packet(3);
        step(1'b1, 1'b1, {3'd7, 3'd2});
        step(1'b1, 1'b1, {3'd4, 3'd6});
        step(1'b1);
        expect_outputs(1'b1, 1'b1, 3'd5, 3'd3, "held write");
        packet(5);
        expect_outputs(1'b1, 1'b1, 3'd5, 3'd3, "held write");
        step(1'b0);
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd5, 3'd3, "held write: not at the falling edge");
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd6, 3'd4, "held write: last code applied");
        idle(3);

        // a write that changes only the on-time code
        packet(3);
        step(1'b1, 1'b1, {3'd1, 3'd6});
        packet(3);
        expect_outputs(1'b1, 1'b1, 3'd6, 3'd4, "held on-time write");
        step(1'b0);
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd6, 3'd4, "held on-time write: not at the falling edge");
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd6, 3'd1, "held on-time write: applied");
        idle(3);

        // every code in both fields
        // The shunt code is the complement of the on-time code, so swapped fields show as well.
        for (int code = 0; code < 8; code++) begin
            step(1'b0, 1'b1, {3'(code), ~3'(code)});
            step(1'b0);
            step(1'b0);
            expect_outputs(1'b0, 1'b0, ~3'(code), 3'(code), "every code");
        end
        idle(2);

        // writes between packets, back to back
        packet(6);
        idle(1);
        step(1'b0, 1'b1, {3'd5, 3'd1});
        step(1'b0, 1'b1, {3'd0, 3'd7});
        step(1'b0, 1'b1, {3'd6, 3'd3});
        step(1'b0);
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd3, 3'd6, "back-to-back writes");
        packet(8);
        idle(3);

        // pulses shorter than and equal to the wake-up, then one clock longer
        for (int length = 1; length <= 3; length++) begin
            bit seen_ready;
            seen_ready = 1'b0;
            idle(3);
            step(1'b1);
            repeat (length - 1) begin
                step(1'b1);
                seen_ready |= ready;
            end
            step(1'b0);
            seen_ready |= ready;
            step(1'b0);
            seen_ready |= ready;
            checks++;
            if (seen_ready !== (length > WAKE_CYCLES)) begin
                failures++;
                $display("mismatch: a %0d-clock tx_en pulse %s ready", length,
                         seen_ready ? "raised" : "did not raise");
            end
        end
        idle(3);

        // a long packet with writes near both ends
        step(1'b1, 1'b1, {3'd2, 3'd4});
        packet(300);
        step(1'b1, 1'b1, {3'd7, 3'd0});
        step(1'b0);
        idle(4);
        expect_outputs(1'b0, 1'b0, 3'd0, 3'd7, "long packet");

        // writes at the edges where tx_en rises and falls
        step(1'b1, 1'b1, {3'd1, 3'd6});
        step(1'b1);
        expect_outputs(1'b1, 1'b0, 3'd0, 3'd7, "write as tx_en rises");
        packet(5);
        step(1'b0, 1'b1, {3'd5, 3'd2});
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd0, 3'd7, "write as tx_en falls");
        step(1'b0);
        expect_outputs(1'b0, 1'b0, 3'd2, 3'd5, "write as tx_en falls");
        idle(3);

        // reset in the middle of a packet, with a write pending and tx_en held through release
        step(1'b0, 1'b1, {3'd4, 3'd7});
        idle(2);
        step(1'b1, 1'b1, {3'd6, 3'd3});
        packet(6);
        #(HALF / 2) rst_n = 1'b0;
        packet(3);
        #(HALF / 2) rst_n = 1'b1;
        step(1'b1);
        expect_outputs(1'b0, 1'b0, TRIM_RESET, TON_RESET, "release: first edge");
        step(1'b1);
        expect_outputs(1'b0, 1'b0, TRIM_RESET, TON_RESET, "release: second edge");
        step(1'b1);
        expect_outputs(1'b1, 1'b0, TRIM_RESET, TON_RESET, "release: third edge");
        packet(4);
        idle(3);
        expect_outputs(1'b0, 1'b0, TRIM_RESET, TON_RESET, "reset clears the pending codes");

        // reset glitch
        pulse_reset(2000, 4000);
        idle(4);

        random_sequence(RANDOM_CYCLES);
        idle(2);

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $display("ran %0d cycles and %0d checks", cycles, checks);
        $finish;
    end

endmodule
