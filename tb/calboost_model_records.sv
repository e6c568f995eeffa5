`timescale 1ns / 1ps

// The pump at the bench's parameters, on the vdd, i_load, en, vout, vdrv and pg of the scope it stands in
`define RECORDS_PUMP \
    calboost_pump_model #( \
        .GAIN(GAIN), .R_EQ(R_EQ), .C_EQ(C_EQ), .C_LOAD(C_LOAD), .R_DIVIDER(R_DIVIDER), \
        .R_DISCHARGE(R_DISCHARGE), .T_START(T_START), .PG_RISE(PG_RISE), .PG_FALL(PG_FALL), .T_PG(T_PG), \
        .VREF(VREF), .DIVIDER(DIVIDER), .EA_GM(EA_GM), .EA_GAIN(EA_GAIN), .C_C(C_C), .R_Z(R_Z), \
        .VDRV_OFFSET(VDRV_OFFSET), .APPROACH(APPROACH) \
    ) model ( \
        .vdd(vdd), .i_load(i_load), .en(en), .test(1'b0), .seq_enable(1'b0), .seq_discharge(1'b0), \
        .reg_pin(REG), .vout(vout), .vdrv(vdrv), .pg(pg) \
    );

// Long runs of the pump model: supply sweep, load steps, duty-cycled rail and the regulate bench's run
module calboost_model_records;

    parameter SCENARIO = "supply";
    parameter real VDD = 1.2;
    parameter real I_LOAD = 2.0e-6;
    parameter real GAIN = 2.85;
    parameter real R_EQ = 10.0e3;
    parameter real C_EQ = 5.0e-12;
    parameter real C_LOAD = 10.0e-12;
    parameter real R_DIVIDER = 2.0e6;
    parameter real R_DISCHARGE = 20.0e3;
    parameter real T_START = 60.0e-9;
    parameter real PG_RISE = 2.5;
    parameter real PG_FALL = 2.45;
    parameter real T_PG = 20.0e-9;
    parameter bit REG = 1'b0;
    parameter real VREF = 0.8;
    parameter real DIVIDER = 7.0 / 25.0;
    parameter real EA_GM = 10.7e-6;
    parameter real EA_GAIN = 28.18;
    parameter real C_C = 3.0e-12;
    parameter real R_Z = 100.0e3;
    parameter real VDRV_OFFSET = 0.056;
    parameter real APPROACH = 0.07;

    // Enables and load changes fall half a step off the model's 1 ns grid, so they never race its update.
    localparam real ENABLE_AT = 110.5;

    // supply sweep
    localparam int SUPPLY_POINTS = 13;
    localparam real SUPPLY_LOW = 1.08;
    localparam real SUPPLY_STEP = 0.02;
    localparam real WAKE_STOP = 3000.0;
    localparam int SETTLED_SAMPLES = 400;

    // load step
    localparam real LOAD_STEP = 20.0e-6;
    localparam int LOAD_ON_TICKS = 30000;
    localparam int LOAD_OFF_TICKS = 70000;
    localparam int LOAD_STOP_TICKS = 110000;
    localparam int TRACE_EVERY = 20;

    // load steps of the regulated mode, 2 to 12 to 2 uA
    localparam real EXTRA_LOAD = 10.0e-6;
    localparam int STEP_UP_TICKS = 50000;
    localparam int STEP_DOWN_TICKS = 100000;
    localparam int STEPS_STOP_TICKS = 150000;

    // the regulate bench's run: enable at 110 ns, 10 uA more from 2.4 us, 4 us in all
    localparam int REGULATE_STEP_TICKS = 2400;
    localparam int REGULATE_STOP_TICKS = 4000;

    // duty-cycled rail
    localparam int CYCLES = 200;
    localparam real ON_NS = 3000.0;
    localparam real OFF_NS = 2000.0;
    localparam real RISE_LIMIT_NS = 1000.0;
    localparam real FALL_LIMIT_NS = 100.0;

    int rows = 0;

    function automatic int open_csv(string name, string header);
        string folder;
        int handle;
        if (!$value$plusargs("out=%s", folder) || folder.len() == 0) $fatal(1, "ERROR: no +out=FOLDER for the CSV files");
        handle = $fopen({folder, "/", name}, "w");
        if (handle == 0) $fatal(1, "ERROR: can't write %s/%s", folder, name);
        $fdisplay(handle, "%s", header);
        return handle;
    endfunction

    function automatic string number(real value, bit valid);
        if (!valid) return "none";
        return $sformatf("%.6g", value);
    endfunction

    // One pump for every scenario but the supply sweep, which runs a pump of its own at each point.
    real vdd = VDD;
    real i_load = SCENARIO == "load_step" ? 0.0 : I_LOAD;
    logic en = 1'b0;
    real vout;
    real vdrv;
    logic pg;

    if (SCENARIO != "supply") begin : pump
        `RECORDS_PUMP
    end

    generate
        if (SCENARIO == "supply") begin : supply

            real rise_ns [SUPPLY_POINTS];
            real settled [SUPPLY_POINTS];
            real settled_drive [SUPPLY_POINTS];
            real peak [SUPPLY_POINTS];
            bit rose [SUPPLY_POINTS];
            logic en = 1'b0;

            initial #(ENABLE_AT) en = 1'b1;

            for (genvar point = 0; point < SUPPLY_POINTS; point++) begin : point_run
                localparam real SUPPLY = SUPPLY_LOW + SUPPLY_STEP * point;
                real vdd = SUPPLY;
                real i_load = I_LOAD;
                real vout;
                real vdrv;
                logic pg;
                real sum = 0.0;
                real drive_sum = 0.0;
                real highest = 0.0;

                `RECORDS_PUMP

                always @(posedge pg) if (!rose[point]) begin
                    rose[point] = 1'b1;
                    rise_ns[point] = $realtime - ENABLE_AT;
                end

                always @(vout) if (vout > highest) highest = vout;

                initial begin
                    #(WAKE_STOP - SETTLED_SAMPLES + 0.5);
                    repeat (SETTLED_SAMPLES) begin
                        sum += vout;
                        drive_sum += vdrv;
                        #1;
                    end
                    settled[point] = sum / SETTLED_SAMPLES;
                    settled_drive[point] = drive_sum / SETTLED_SAMPLES;
                    peak[point] = highest;
                end
            end

            initial begin : report
                int handle;
                real supply;
                string line;
                #(WAKE_STOP + 1.0);
                handle = open_csv("supply.csv", REG ? "vdd_v,rise_us,vout_v,vout_over_vdd_v,peak_v,vdrv_v"
                                                    : "vdd_v,rise_us,vout_v,vout_over_vdd_v");
                for (int point = 0; point < SUPPLY_POINTS; point++) begin
                    supply = SUPPLY_LOW + SUPPLY_STEP * point;
                    line = $sformatf("%.4f,%s,%.6g,%.6g", supply, number(rise_ns[point] * 1.0e-3, rose[point]),
                                     settled[point], settled[point] - supply);
                    if (REG) line = {line, $sformatf(",%.6g,%.6g", peak[point], settled_drive[point])};
                    $fdisplay(handle, "%s", line);
                    rows++;
                end
                $fclose(handle);
                $display("rows = %0d", rows);
                $finish;
            end

        end else if (SCENARIO == "load_step") begin : load_step

            bit rose = 1'b0;
            realtime rose_at;
            int pg_falls = 0;

            initial #(ENABLE_AT) en = 1'b1;

            always @(posedge pg) if (!rose) begin
                rose = 1'b1;
                rose_at = $realtime;
            end

            always @(negedge pg) if (rose) pg_falls++;

            initial begin : run
                int trace;
                int summary;
                real no_load = 0.0;
                real full_load = 0.0;
                real after_load = 0.0;
                real least = 1.0e9;

                trace = open_csv("load_step.csv", "time_ns,i_load_ua,vout_v,pg");
                #0.5;
                for (int tick = 0; tick < LOAD_STOP_TICKS; tick++) begin
                    i_load = (tick >= LOAD_ON_TICKS && tick < LOAD_OFF_TICKS) ? LOAD_STEP : 0.0;
                    if (tick >= LOAD_ON_TICKS - SETTLED_SAMPLES && tick < LOAD_ON_TICKS) no_load += vout;
                    if (tick >= LOAD_OFF_TICKS - SETTLED_SAMPLES && tick < LOAD_OFF_TICKS) full_load += vout;
                    if (tick >= LOAD_STOP_TICKS - SETTLED_SAMPLES) after_load += vout;
                    if (tick >= LOAD_ON_TICKS && tick < LOAD_OFF_TICKS && vout < least) least = vout;
                    if (tick % TRACE_EVERY == 0) begin
                        $fdisplay(trace, "%.1f,%.4g,%.6g,%0d", $realtime, i_load * 1.0e6, vout, pg);
                        rows++;
                    end
                    #1;
                end
                $fclose(trace);

                summary = open_csv("load_step_summary.csv",
                                   "rise_us,vout_no_load_v,vout_full_load_v,least_vout_full_load_v,vout_after_load_v,pg_falls");
                $fdisplay(summary, "%s,%.6g,%.6g,%.6g,%.6g,%0d", number((rose_at - ENABLE_AT) * 1.0e-3, rose),
                          no_load / SETTLED_SAMPLES, full_load / SETTLED_SAMPLES, least, after_load / SETTLED_SAMPLES,
                          pg_falls);
                $fclose(summary);
                $display("rows = %0d", rows);
                $finish;
            end

        end else if (SCENARIO == "duty_cycle") begin : duty_cycle

            real highest;
            realtime enabled_at;
            realtime disabled_at;
            realtime rose_at = -1.0;
            realtime fell_at = -1.0;
            int falls_on = 0;

            always @(posedge pg) if (rose_at < 0.0) rose_at = $realtime;

            always @(vout) if (en === 1'b1 && vout > highest) highest = vout;

            // PG derives from the enable, so at a disable the enable is already low when PG falls.
            always @(negedge pg) begin
                if (en === 1'b1) falls_on++;
                else if (fell_at < 0.0) fell_at = $realtime;
            end

            initial begin : run
                int handle;
                bit rose_in_time;
                bit fell_in_time;
                bit high_at_disable;
                real vout_at_disable;
                string line;

                handle = open_csv("duty_cycle.csv", REG
                    ? "cycle,rise_us,rose_within_1us,fall_ns,fell_within_100ns,pg_falls_on,vout_next_enable_v,peak_v,vout_at_disable_v"
                    : "cycle,rise_us,rose_within_1us,fall_ns,fell_within_100ns,pg_falls_on,vout_next_enable_v");
                #(ENABLE_AT);
                for (int cycle = 0; cycle < CYCLES; cycle++) begin
                    rose_at = -1.0;
                    fell_at = -1.0;
                    falls_on = 0;
                    highest = 0.0;
                    en = 1'b1;
                    enabled_at = $realtime;
                    #(ON_NS);

                    high_at_disable = (pg === 1'b1);
                    vout_at_disable = vout;
                    en = 1'b0;
                    disabled_at = $realtime;
                    #(FALL_LIMIT_NS);
                    fell_in_time = (pg === 1'b0);
                    #(OFF_NS - FALL_LIMIT_NS);

                    rose_in_time = rose_at >= 0.0 && rose_at - enabled_at <= RISE_LIMIT_NS;
                    line = $sformatf("%0d,%s,%0d,%s,%0d,%0d,%.6g", cycle,
                                     number((rose_at - enabled_at) * 1.0e-3, rose_at >= 0.0), rose_in_time,
                                     number(fell_at - disabled_at, high_at_disable && fell_at >= 0.0), fell_in_time,
                                     falls_on, vout);
                    if (REG) line = {line, $sformatf(",%.6g,%.6g", highest, vout_at_disable)};
                    $fdisplay(handle, "%s", line);
                    rows++;
                end
                $fclose(handle);
                $display("rows = %0d", rows);
                $finish;
            end

        end else if (SCENARIO == "load_steps") begin : load_steps

            bit rose = 1'b0;
            realtime rose_at;
            int pg_falls = 0;

            initial #(ENABLE_AT) en = 1'b1;

            always @(posedge pg) if (!rose) begin
                rose = 1'b1;
                rose_at = $realtime;
            end

            always @(negedge pg) if (rose) pg_falls++;

            initial begin : run
                int trace;
                int summary;
                real before_level = 0.0;
                real loaded_level = 0.0;
                real after_level = 0.0;
                real least = 1.0e9;
                real after_peak = 0.0;
                real peak = 0.0;

                trace = open_csv("load_steps.csv", "time_ns,i_load_ua,vout_v,vdrv_v,pg");
                #0.5;
                for (int tick = 0; tick < STEPS_STOP_TICKS; tick++) begin
                    i_load = (tick >= STEP_UP_TICKS && tick < STEP_DOWN_TICKS) ? I_LOAD + EXTRA_LOAD : I_LOAD;
                    if (tick >= STEP_UP_TICKS - SETTLED_SAMPLES && tick < STEP_UP_TICKS) before_level += vout;
                    if (tick >= STEP_DOWN_TICKS - SETTLED_SAMPLES && tick < STEP_DOWN_TICKS) loaded_level += vout;
                    if (tick >= STEPS_STOP_TICKS - SETTLED_SAMPLES) after_level += vout;
                    if (tick >= STEP_UP_TICKS && tick < STEP_DOWN_TICKS && vout < least) least = vout;
                    if (tick >= STEP_DOWN_TICKS && vout > after_peak) after_peak = vout;
                    if (vout > peak) peak = vout;
                    if (tick % TRACE_EVERY == 0) begin
                        $fdisplay(trace, "%.1f,%.4g,%.6g,%.6g,%0d", $realtime, i_load * 1.0e6, vout, vdrv, pg);
                        rows++;
                    end
                    #1;
                end
                $fclose(trace);

                summary = open_csv("load_steps_summary.csv",
                                   "rise_us,vout_before_v,least_vout_v,vout_loaded_v,most_vout_after_v,vout_after_v,peak_v,pg_falls");
                $fdisplay(summary, "%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%0d", number((rose_at - ENABLE_AT) * 1.0e-3, rose),
                          before_level / SETTLED_SAMPLES, least, loaded_level / SETTLED_SAMPLES, after_peak,
                          after_level / SETTLED_SAMPLES, peak, pg_falls);
                $fclose(summary);
                $display("rows = %0d", rows);
                $finish;
            end

        end else if (SCENARIO == "regulate") begin : regulate

            initial #(ENABLE_AT) en = 1'b1;

            // every nanosecond, so that the regulate bench's period averages can be taken from the trace
            initial begin : run
                int trace;

                trace = open_csv("regulate.csv", "time_ns,en,i_load_ua,vout_v,vdrv_v,pg");
                #0.5;
                for (int tick = 0; tick < REGULATE_STOP_TICKS; tick++) begin
                    i_load = (tick >= REGULATE_STEP_TICKS) ? I_LOAD + EXTRA_LOAD : I_LOAD;
                    $fdisplay(trace, "%.1f,%0d,%.4g,%.6g,%.6g,%0d", $realtime, en, i_load * 1.0e6, vout, vdrv, pg);
                    rows++;
                    #1;
                end
                $fclose(trace);
                $display("rows = %0d", rows);
                $finish;
            end

        end else begin : unknown

            initial $fatal(1, "ERROR: unknown SCENARIO %s", SCENARIO);

        end
    endgenerate

endmodule

`undef RECORDS_PUMP
