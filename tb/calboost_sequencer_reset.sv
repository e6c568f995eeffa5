`timescale 1ns / 1ps

// Sequencer outputs from reset with unknown inputs
module calboost_sequencer_reset;

    localparam real PERIOD = 40.0;
    localparam int RESET_CLOCKS = 4;
    localparam int RUN_CLOCKS = 100;
    localparam int REQUEST_CLOCKS = 3;
    localparam int PG_CLOCK = 60;
    localparam int OUTPUTS = 5;

    logic clk = 1'b0;
    logic rst_n;
    logic test;
    logic en;
    logic pg;
    logic [7:0] window_low;
    logic [7:0] window_high;
    logic seq_enable, seq_discharge, shift_out, shift_valid, done;

    calboost_sequencer dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // unknown bits
    logic [OUTPUTS-1:0] unknown = '0;

    function automatic string output_name(input int index);
        case (index)
            4: return "seq_enable";
            3: return "seq_discharge";
            2: return "shift_out";
            1: return "shift_valid";
            default: return "done";
        endcase
    endfunction

    // Each bit is compared with 0 and 1 on its own, since Icarus 13 takes any concatenation
    // as unknown in $isunknown.
    task automatic inspect();
        logic [OUTPUTS-1:0] outputs;

        outputs = {seq_enable, seq_discharge, shift_out, shift_valid, done};
        for (int index = 0; index < OUTPUTS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown output %s (%b) at %.1f ns", output_name(index), outputs[index], $realtime);
            end
        end
    endtask

    initial begin
        int total;

        // reset with unknown inputs
        #0.5 rst_n = 1'b0;
        #0.5 inspect();
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            inspect();
        end

        // release with defined inputs, then one start request run to its word
        test = 1'b1;
        en = 1'b0;
        pg = 1'b0;
        window_low = 8'd5;
        window_high = 8'd25;
        @(negedge clk);
        rst_n = 1'b1;
        for (int clocks = 0; clocks < RUN_CLOCKS; clocks++) begin
            @(negedge clk);
            inspect();
            if (clocks == 4) en = 1'b1;
            if (clocks == 4 + REQUEST_CLOCKS) en = 1'b0;
            if (clocks == PG_CLOCK) pg = 1'b1;
        end

        total = 0;
        for (int index = 0; index < OUTPUTS; index++) total += unknown[index];
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule
