`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the pump model in test mode
module calboost_sequencer_tb;

    // pump model corners as the model bench fitted them, one row a corner
    typedef enum int {TT, SS_COLD, FF_HOT, CORNERS} corner_t;
    typedef enum int {VDD, GAIN, R_EQ, C_EQ, C_LOAD, R_DIVIDER, R_DISCHARGE, T_START, PG_RISE, PG_FALL, T_PG} column_t;

    function automatic real corner_value(input int corner, input column_t column);
        case (corner)
            //                        VDD   GAIN   R_EQ     C_EQ      C_LOAD    R_DIVIDER R_DISCHARGE T_START   PG_RISE  PG_FALL  T_PG
            TT:      return row(column, 1.20, 2.897, 10.96e3, 5.66e-12, 10.0e-12, 2.07e6,    12.3e3,      -10.7e-9, 2.505,   2.444,   87.8e-9);
            SS_COLD: return row(column, 1.08, 2.888, 12.43e3, 4.93e-12, 10.0e-12, 3.01e6,    19.0e3,      12.1e-9,  2.506,   2.466,   157.0e-9);
            FF_HOT:  return row(column, 1.32, 2.911, 10.60e3, 6.54e-12, 10.0e-12, 1.24e6,    10.7e3,      -22.9e-9, 2.504,   2.405,   55.4e-9);
            default: return 0.0;
        endcase
    endfunction

    function automatic real row(input column_t column, input real vdd, gain, r_eq, c_eq, c_load, r_divider,
                                r_discharge, t_start, pg_rise, pg_fall, t_pg);
        case (column)
            VDD: return vdd;
            GAIN: return gain;
            R_EQ: return r_eq;
            C_EQ: return c_eq;
            C_LOAD: return c_load;
            R_DIVIDER: return r_divider;
            R_DISCHARGE: return r_discharge;
            T_START: return t_start;
            PG_RISE: return pg_rise;
            PG_FALL: return pg_fall;
            default: return t_pg;
        endcase
    endfunction

    localparam real PERIOD = 40.0;
    localparam real I_LOAD = 2.0e-6;
    localparam real DISCHARGED = 0.1;
    localparam int TIMEOUT_COUNT = 255;

    // The request is taken at the third CLK edge after en rises, two synchroniser stages and
    // the edge detector, then 32 clocks of discharge and one clock with both low.
    localparam int REQUEST_TO_ENABLE = 36;

    // The model steps VOUT on whole nanoseconds, so CLK edges a quarter nanosecond off
    // that grid keep the model's PG crossings clear of them.
    localparam real CLOCK_PHASE = 0.25;
    localparam real EDGE_MARGIN = 0.01;

    // bounds in clocks
    localparam int REQUEST_CLOCKS = 3;
    localparam int ENABLE_BOUND = 48;
    localparam int WORD_BOUND = 264;
    localparam int SHIFT_BOUND = 12;
    localparam int SETTLE_BOUND = 6;
    localparam int IDLE_WATCH = 270;
    localparam int AFTER_DONE_WATCH = 40;
    localparam int BENCH_BOUND = 20000;

    // regulated wake, bounds of the regulated mode's rows
    localparam int WAKE_CLOCKS = 125;
    localparam int DISCHARGE_WATCH = 40;
    localparam int SETTLED_NS = 400;
    localparam real REG_LOW = 2.771;
    localparam real REG_HIGH = 2.943;
    localparam real REG_PEAK = 3.0;

    logic clk = 1'b0;
    logic rst_n;
    logic test = 1'b0;
    logic en = 1'b0;
    logic pg;
    logic [7:0] window_low = 8'd0;
    logic [7:0] window_high = 8'd254;
    logic seq_enable, seq_discharge, shift_out, shift_valid, done;

    int checks = 0;
    int failures = 0;

    calboost_sequencer dut (.*);

    initial begin
        #(CLOCK_PHASE);
        forever #(PERIOD / 2) clk = !clk;
    end

    // pump models and PG selector
    int selected = TT;
    bit pg_from_model = 1'b1;
    logic pg_direct = 1'b0;
    logic [CORNERS-1:0] model_pg;
    real model_vout [CORNERS];
    bit regulated = 1'b0;
    real regulated_peak = 0.0;

    for (genvar corner = 0; corner < CORNERS; corner++) begin : model
        real vdd = corner_value(corner, VDD);
        real i_load = I_LOAD;
        real vout;
        logic driven;

        assign driven = selected == corner;

        calboost_pump_model #(
            .GAIN(corner_value(corner, GAIN)), .R_EQ(corner_value(corner, R_EQ)), .C_EQ(corner_value(corner, C_EQ)),
            .C_LOAD(corner_value(corner, C_LOAD)), .R_DIVIDER(corner_value(corner, R_DIVIDER)),
            .R_DISCHARGE(corner_value(corner, R_DISCHARGE)), .T_START(corner_value(corner, T_START)),
            .PG_RISE(corner_value(corner, PG_RISE)), .PG_FALL(corner_value(corner, PG_FALL)),
            .T_PG(corner_value(corner, T_PG))
        ) pump (
            .vdd(vdd), .i_load(i_load), .en(en), .test(test), .seq_enable(seq_enable && driven),
            .seq_discharge(seq_discharge || !driven), .reg_pin(regulated && driven), .vout(vout),
            .pg(model_pg[corner])
        );

        always @(vout) begin
            model_vout[corner] = vout;
            if (regulated && driven && vout > regulated_peak) regulated_peak = vout;
        end
    end

    assign pg = pg_from_model ? model_pg[selected] : pg_direct;

    // plan of the next run
    real rise_after;
    real glitch_from;
    real glitch_to;
    bit sampled_rule;
    bit restart_in_discharge;
    bit restart_in_count;
    bit restart_in_shift;
    typedef enum int {NO_DROP, DROP_IN_COUNT, DROP_IN_SHIFT} drop_t;
    drop_t drop;

    // results of the last run
    int run_number = 0;
    bit completed;
    int request_to_enable;
    int expected_count;
    logic [8:0] word;

    // reference count
    bit enabled;
    realtime enable_at;
    realtime last_clock_rise = 0.0;
    int edges_after_enable;
    bit pg_rose;
    int rise_count;
    realtime rise_margin;
    int latest_rise_count;
    bit pg_sampled;
    int sampled_count;

    always @(posedge seq_enable) begin
        if (!enabled) begin
            enabled = 1'b1;
            enable_at = $realtime;
            if (!pg_from_model) fork drive_pg(run_number); join_none
        end
    end

    always @(posedge clk) begin
        if (enabled) begin
            if (pg === 1'b1 && !pg_sampled) begin
                pg_sampled = 1'b1;
                sampled_count = latest_rise_count;
            end
            edges_after_enable++;
        end
        last_clock_rise = $realtime;
    end

    always @(posedge pg) begin
        if (enabled) begin
            latest_rise_count = edges_after_enable;
            if (!pg_rose) begin
                pg_rose = 1'b1;
                rise_count = edges_after_enable;
                rise_margin = $realtime - last_clock_rise;
                if (PERIOD - rise_margin < rise_margin) rise_margin = PERIOD - rise_margin;
            end
        end
    end

    // Directly driven PG, timed from the enable. A process left over from an abandoned run does nothing.
    task automatic drive_pg(input int owner);
        if (glitch_from >= 0.0) begin
            #(enable_at + glitch_from - $realtime);
            if (owner != run_number) return;
            pg_direct = 1'b1;
            #(enable_at + glitch_to - $realtime);
            if (owner != run_number) return;
            pg_direct = 1'b0;
        end
        if (rise_after < 0.0) return;
        #(enable_at + rise_after - $realtime);
        if (owner == run_number) pg_direct = 1'b1;
    endtask

    // checks
    task automatic check(input string name, input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    function automatic bit idle();
        return !seq_enable && seq_discharge && !shift_valid && !done && !shift_out;
    endfunction

    function automatic string lower(input string text);
        string result = text;
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] >= "A" && text[i] <= "Z") result[i] = text[i] + 8'd32;
        end
        return result;
    endfunction

    task automatic set_window(input int low, input int high);
        window_low = 8'(low);
        window_high = 8'(high);
    endtask

    task automatic new_plan();
        pg_from_model = 1'b1;
        selected = TT;
        rise_after = -1.0;
        glitch_from = -1.0;
        glitch_to = -1.0;
        sampled_rule = 1'b0;
        restart_in_discharge = 1'b0;
        restart_in_count = 1'b0;
        restart_in_shift = 1'b0;
        drop = NO_DROP;
        set_window(0, 254);
    endtask

    // A run that exceeds a bound fails, and TEST is cycled to put the sequencer back in idle.
    task automatic abandon(input string name, input string what);
        check(name, 1'b0, what);
        en = 1'b0;
        test = 1'b0;
        repeat (SETTLE_BOUND) @(negedge clk);
        test = 1'b1;
        repeat (SETTLE_BOUND) @(negedge clk);
    endtask

    // One start request run to the end of the word, all inputs changing at falling CLK edges
    task automatic run(input string name);
        int clocks;
        int discharge_clocks = 0;
        int gap_clocks = 0;
        int slips = 0;
        int bits = 0;
        real vout_before;
        bit expected_pass;

        run_number++;
        completed = 1'b0;
        word = '0;
        enabled = 1'b0;
        edges_after_enable = 0;
        pg_rose = 1'b0;
        latest_rise_count = 0;
        pg_sampled = 1'b0;
        pg_direct = 1'b0;

        // request, discharge and gap
        @(negedge clk);
        en = 1'b1;
        for (clocks = 1; ; clocks++) begin
            vout_before = model_vout[selected];
            @(negedge clk);
            if (clocks == REQUEST_CLOCKS) en = 1'b0;
            if (seq_enable) break;
            if (clocks == ENABLE_BOUND) begin
                abandon(name, $sformatf("no enable within %0d clocks of the start request", ENABLE_BOUND));
                return;
            end
            if (seq_discharge) begin
                if (gap_clocks > 0) begin
                    discharge_clocks = 0;
                    gap_clocks = 0;
                end
                discharge_clocks++;
            end else begin
                gap_clocks++;
            end
            if (restart_in_discharge && discharge_clocks == 12) en = 1'b1;
            if (restart_in_discharge && discharge_clocks == 12 + REQUEST_CLOCKS) en = 1'b0;
        end
        request_to_enable = clocks;
        check(name, request_to_enable == REQUEST_TO_ENABLE,
              $sformatf("enable %0d clocks after the start request, not %0d", request_to_enable, REQUEST_TO_ENABLE));
        check(name, discharge_clocks >= 32,
              $sformatf("discharge for %0d clocks before the enable, fewer than 32", discharge_clocks));
        check(name, gap_clocks == 1, $sformatf("%0d clocks with discharge and enable low, not 1", gap_clocks));
        check(name, vout_before < DISCHARGED, $sformatf("VOUT %.3f V before the enable", vout_before));

        // count
        for (clocks = 0; !shift_valid; clocks++) begin
            if (!seq_enable || seq_discharge || done || shift_out) slips++;
            if (restart_in_count && clocks == 1) en = 1'b1;
            if (restart_in_count && clocks == 1 + REQUEST_CLOCKS) en = 1'b0;
            if (drop == DROP_IN_COUNT && clocks == 2) begin
                test = 1'b0;
                return;
            end
            if (clocks == WORD_BOUND) begin
                abandon(name, $sformatf("no word within %0d clocks of the enable", WORD_BOUND));
                return;
            end
            @(negedge clk);
        end
        check(name, slips == 0,
              $sformatf("%0d clocks with the pump off, discharge, done or shift_out before the word", slips));

        // word
        slips = 0;
        while (shift_valid) begin
            if (bits == SHIFT_BOUND) begin
                abandon(name, $sformatf("shift_valid high for more than %0d clocks", SHIFT_BOUND));
                return;
            end
            word = {word[7:0], shift_out};
            bits++;
            if (!seq_enable || seq_discharge || done) slips++;
            if (restart_in_shift && bits == 1) en = 1'b1;
            if (restart_in_shift && bits == 1 + REQUEST_CLOCKS) en = 1'b0;
            if (drop == DROP_IN_SHIFT && bits == 3) begin
                test = 1'b0;
                return;
            end
            @(negedge clk);
        end
        check(name, bits == 9, $sformatf("%0d bits with shift_valid high, not 9", bits));
        check(name, slips == 0, $sformatf("%0d clocks with the pump off, discharge or done during the word", slips));
        check(name, done && !seq_enable && !shift_out, "done low, pump on or shift_out high after the last bit");
        @(negedge clk);
        check(name, done && seq_discharge && !seq_enable && !shift_valid,
              "done or discharge low a clock after the word");

        // count and pass flag against the reference
        if (pg_rose) begin
            check(name, rise_margin >= EDGE_MARGIN,
                  $sformatf("PG rises %.3f ns from a CLK edge, too close for a defined count", rise_margin));
        end
        if (sampled_rule) expected_count = pg_sampled ? sampled_count : TIMEOUT_COUNT;
        else expected_count = pg_rose ? rise_count : TIMEOUT_COUNT;
        if (expected_count > TIMEOUT_COUNT) expected_count = TIMEOUT_COUNT;
        expected_pass = expected_count < TIMEOUT_COUNT && window_low <= expected_count && expected_count <= window_high;
        check(name, word[7:0] == expected_count, $sformatf("count %0d, expected %0d", word[7:0], expected_count));
        check(name, word[8] == expected_pass,
              $sformatf("pass %0b in window %0d to %0d, expected %0b for count %0d",
                        word[8], window_low, window_high, expected_pass, expected_count));
        completed = 1'b1;
    endtask

    // After TEST falls the sequencer is idle within a few clocks and stays idle.
    task automatic expect_idle(input string name);
        int slips = 0;

        for (int clocks = 0; clocks < SETTLE_BOUND && !idle(); clocks++) @(negedge clk);
        check(name, idle(), $sformatf("not idle within %0d clocks of TEST falling", SETTLE_BOUND));
        repeat (IDLE_WATCH) begin
            @(negedge clk);
            if (!idle()) slips++;
        end
        check(name, slips == 0, $sformatf("%0d clocks out of idle with TEST low", slips));

        slips = 0;
        test = 1'b1;
        repeat (SETTLE_BOUND) begin
            @(negedge clk);
            if (!idle()) slips++;
        end
        check(name, slips == 0, $sformatf("%0d clocks out of idle after TEST returned", slips));
    endtask

    // cases
    int tt_count = -1;
    int tt_request_to_enable = -1;

    task automatic model_corner(input corner_t corner);
        string name = {"model ", lower(corner.name())};
        int count;

        new_plan();
        selected = corner;
        run({name, " count"});
        if (!completed) return;
        check({name, " count"}, pg_rose, $sformatf("PG did not rise within %0d edges", TIMEOUT_COUNT));
        count = expected_count;
        if (corner == TT) begin
            tt_count = word[7:0];
            tt_request_to_enable = request_to_enable;
        end
        if (count < 1 || count > 253) begin
            check(name, 1'b0, $sformatf("count %0d leaves no room for the window cases", count));
            return;
        end

        set_window(count > 2 ? count - 2 : 0, count + 2);
        run({name, " window inside"});
        set_window(count + 1, count + 2);
        run({name, " count just below the window"});
        set_window(count > 2 ? count - 2 : 0, count - 1);
        run({name, " count just above the window"});
        set_window(count, count);
        run({name, " window of the count alone"});
    endtask

    task automatic direct(input string name, input real rise, input int intended, input int low, input int high);
        new_plan();
        pg_from_model = 1'b0;
        rise_after = rise;
        set_window(low, high);
        run(name);
        if (completed) begin
            check(name, expected_count == intended,
                  $sformatf("reference count %0d, intended %0d", expected_count, intended));
        end
    endtask

    // PG is sampled at CLK rising edges only. A pulse that no edge finds high is not seen,
    // and a pulse that an edge finds high is taken as the crossing, counted from its rise.
    task automatic glitch(input string name, input real from, input real to, input int intended);
        new_plan();
        pg_from_model = 1'b0;
        sampled_rule = 1'b1;
        glitch_from = from;
        glitch_to = to;
        rise_after = 20.5 * PERIOD;
        set_window(0, 254);
        run(name);
        if (completed) begin
            check(name, expected_count == intended,
                  $sformatf("reference count %0d, intended %0d", expected_count, intended));
        end
    endtask

    task automatic test_dropped(input string name, input drop_t when);
        new_plan();
        drop = when;
        run(name);
        if (when == NO_DROP) test = 1'b0;
        else check(name, test == 1'b0, "the run ended before TEST was dropped");
        expect_idle(name);
    endtask

    task automatic second_request();
        string name = "second start request";
        int slips = 0;

        new_plan();
        restart_in_discharge = 1'b1;
        restart_in_count = 1'b1;
        restart_in_shift = 1'b1;
        run(name);
        if (!completed) return;
        check(name, pg_rose, $sformatf("PG did not rise within %0d edges", TIMEOUT_COUNT));
        check(name, request_to_enable == tt_request_to_enable,
              $sformatf("enable %0d clocks after the request, %0d without a second request",
                        request_to_enable, tt_request_to_enable));
        check(name, word[7:0] == tt_count, $sformatf("count %0d, %0d without a second request", word[7:0], tt_count));
        repeat (AFTER_DONE_WATCH) begin
            @(negedge clk);
            if (seq_enable || !seq_discharge || !done) slips++;
        end
        check(name, slips == 0, $sformatf("%0d clocks out of the finished state after the word", slips));
    endtask

    // With TEST low EN drives the pumps directly, so the tt model wakes with REG high as a PMU would wake
    // it, and the sequencer stays idle. The last run leaves VOUT discharging, so the wake waits for it.
    task automatic regulated_wake();
        string name = "regulated wake";
        bit rose = 1'b0;
        real settled = 0.0;

        new_plan();
        test = 1'b0;
        repeat (DISCHARGE_WATCH) @(negedge clk);
        regulated = 1'b1;
        regulated_peak = 0.0;
        en = 1'b1;
        repeat (WAKE_CLOCKS - SETTLED_NS / int'(PERIOD)) begin
            @(negedge clk);
            if (pg === 1'b1) rose = 1'b1;
        end
        repeat (SETTLED_NS) begin
            #1;
            settled += model_vout[TT] / SETTLED_NS;
            if (pg === 1'b1) rose = 1'b1;
        end
        check(name, rose, $sformatf("PG did not rise within %0d clocks of EN", WAKE_CLOCKS));
        check(name, settled >= REG_LOW && settled <= REG_HIGH,
              $sformatf("VOUT settled at %.4f V, outside %.3f to %.3f V", settled, REG_LOW, REG_HIGH));
        check(name, regulated_peak <= REG_PEAK, $sformatf("VOUT reached %.4f V, above %.1f V", regulated_peak, REG_PEAK));

        @(negedge clk);
        en = 1'b0;
        repeat (DISCHARGE_WATCH) @(negedge clk);
        regulated = 1'b0;
        test = 1'b1;
        repeat (SETTLE_BOUND) @(negedge clk);
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    endtask

    initial begin
        #0.5 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        test = 1'b1;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("reset", idle(), "not idle after reset with TEST high");

        for (int corner = 0; corner < CORNERS; corner++) model_corner(corner_t'(corner));

        direct("pg 1 ns before an edge", 15 * PERIOD - 1.0, 14, 5, 25);
        direct("pg 1 ns after an edge", 15 * PERIOD + 1.0, 15, 5, 25);
        direct("pg in the first clock", 0.5 * PERIOD, 0, 5, 25);
        direct("pg before the last count", 254.5 * PERIOD, 254, 250, 254);
        direct("pg at the timeout", 255.5 * PERIOD, 255, 250, 255);
        direct("pg stuck low", -1.0, 255, 0, 255);

        glitch("pg glitch between edges", 10.25 * PERIOD, 10.75 * PERIOD, 20);
        glitch("pg glitch across an edge", 10.75 * PERIOD, 11.25 * PERIOD, 10);

        test_dropped("test dropped in the count", DROP_IN_COUNT);
        test_dropped("test dropped in the word", DROP_IN_SHIFT);
        test_dropped("test dropped after done", NO_DROP);

        second_request();

        direct("window low above high, count 5", 5.5 * PERIOD, 5, 20, 5);
        direct("window low above high, count 12", 12.5 * PERIOD, 12, 20, 5);
        direct("window low above high, count 20", 20.5 * PERIOD, 20, 20, 5);

        regulated_wake();

        finish();
    end

    initial begin
        repeat (BENCH_BOUND) @(posedge clk);
        check("bench", 1'b0, $sformatf("no end within %0d clocks", BENCH_BOUND));
        finish();
    end

endmodule
