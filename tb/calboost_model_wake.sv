`timescale 1ns / 1ps

// Wake of the pump model as the transistor wake bench runs it: enable at 110 ns, 3 us in all
module calboost_model_wake;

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

    localparam real ENABLE_AT = 110.5;
    localparam real STOP_AT = 3000.0;
    localparam real SETTLED_FROM = 2600.0;

    real vdd = VDD;
    real i_load = I_LOAD;
    logic en = 1'b0;
    real vout;
    logic pg;
    realtime pg_at = -1.0;
    real settled_sum = 0.0;
    int settled_samples = 0;

    calboost_pump_model #(
        .GAIN(GAIN), .R_EQ(R_EQ), .C_EQ(C_EQ), .C_LOAD(C_LOAD), .R_DIVIDER(R_DIVIDER),
        .R_DISCHARGE(R_DISCHARGE), .T_START(T_START), .PG_RISE(PG_RISE), .PG_FALL(PG_FALL), .T_PG(T_PG)
    ) model (
        .vdd(vdd), .i_load(i_load), .en(en), .test(1'b0), .seq_enable(1'b0), .seq_discharge(1'b0),
        .vout(vout), .pg(pg)
    );

    always @(posedge pg) if (pg_at < 0.0) pg_at = $realtime;

    // enable and settled output
    initial begin
        #(ENABLE_AT) en = 1'b1;
        #(SETTLED_FROM - ENABLE_AT);
        while ($realtime < STOP_AT) begin
            settled_sum += vout;
            settled_samples++;
            #1;
        end
        if (pg_at < 0.0) begin
            $display("ERROR: PG did not rise by %0.1f ns", STOP_AT);
            $fatal(1);
        end
        $display("rise_us = %.6g", (pg_at - ENABLE_AT) * 1.0e-3);
        $display("vout_over_vdd_v = %.6g", settled_sum / settled_samples - VDD);
        $finish;
    end

endmodule
