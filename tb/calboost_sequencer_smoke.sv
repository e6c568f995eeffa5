`timescale 1ns / 1ps

// Icarus smoke test of the sequencer
module calboost_sequencer_smoke;

    localparam real PERIOD = 40.0;

    logic clk = 1'b0;
    logic rst_n;
    logic test = 1'b0;
    logic en = 1'b0;
    logic pg = 1'b0;
    logic [7:0] window_low = 8'd5;
    logic [7:0] window_high = 8'd25;
    logic seq_enable, seq_discharge, shift_out, shift_valid, done;

    int passed = 0;
    int failed = 0;

    calboost_sequencer dut (.*);

    always #(PERIOD / 2) clk = !clk;

    task automatic check(input string what, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // One start request with PG rising (delay) periods after the enable edge,
    // or never for a negative delay. Returns the shifted word.
    task automatic run_case(input real delay, output logic [8:0] word);
        realtime enabled;
        int discharge_clocks;
        int gap_clocks;
        int bits;

        en = 1'b1;
        discharge_clocks = 0;
        gap_clocks = 0;
        while (!seq_enable) begin
            @(posedge clk);
            #1;
            if (seq_discharge) discharge_clocks++;
            else if (!seq_enable) gap_clocks++;
        end
        enabled = $realtime - 1.0;
        check("discharge for at least 32 clocks", discharge_clocks >= 32);
        check("one clock between discharge and enable", gap_clocks == 1);
        check("discharge off while enabled", !seq_discharge);
        en = 1'b0;

        if (delay >= 0.0) begin
            #(enabled + delay * PERIOD - $realtime) pg = 1'b1;
        end

        word = '0;
        bits = 0;
        @(posedge shift_valid);
        while (bits < 12) begin
            @(posedge clk);
            if (!shift_valid) break;
            word = {word[7:0], shift_out};
            bits++;
        end
        check("nine bits shifted", bits == 9);
        @(negedge clk);
        check("done after the shift", done && !seq_enable);
        @(negedge clk);
        check("discharge after the test", seq_discharge);
        pg = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic expect_count(input real delay, input int count, input logic pass);
        logic [8:0] word;
        run_case(delay, word);
        check($sformatf("count %0d for PG at %.2f periods (read %0d)", count, delay, word[7:0]),
              word[7:0] == count[7:0]);
        check($sformatf("pass %0b for count %0d", pass, count), word[8] == pass);
    endtask

    // Reset falls after time 0, so no process misses the edge
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        // Icarus 13 takes any concatenation as unknown in $isunknown, so the
        // outputs are reduced with XOR, which gives x for any unknown bit.
        check("outputs known in reset", (^{seq_enable, seq_discharge, shift_out, shift_valid, done}) !== 1'bx);
        #(PERIOD * 2.3) rst_n = 1'b1;
        test = 1'b1;
        repeat (4) @(posedge clk);
        check("idle after reset", !seq_enable && seq_discharge && !done && !shift_valid);

        expect_count(15.25, 15, 1'b1);
        expect_count(15.02, 15, 1'b1);
        expect_count(14.98, 14, 1'b1);
        expect_count(0.5, 0, 1'b0);
        expect_count(4.5, 4, 1'b0);
        expect_count(5.5, 5, 1'b1);
        expect_count(25.5, 25, 1'b1);
        expect_count(26.5, 26, 1'b0);
        expect_count(254.5, 254, 1'b0);
        expect_count(-1.0, 255, 1'b0);

        test = 1'b0;
        repeat (4) @(posedge clk);
        check("idle with test low", !seq_enable && !done && !shift_valid);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #(PERIOD * 5000);
        $display("FAIL time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
