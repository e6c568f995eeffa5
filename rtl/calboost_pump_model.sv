`timescale 1ns / 1ps

// Real-number model of calboost: pump, power-good detector and output discharge.
// The pump is the equivalent circuit of a Dickson pump with a capacitive load, an ideal
// source GAIN * VDD behind R_EQ into C_EQ and the load, which also carries the divider,
// the load current and, while discharging, the discharge device. Pumping starts T_START
// after the enable, and PG follows VOUT through a comparator with hysteresis and a delay.
// A negative T_START stands for the charge that the precharged pump nodes share onto VOUT
// at the enable, so the output starts as if it had been pumped for that long.
module calboost_pump_model #(
    parameter real GAIN = 2.85,           // ideal (N + 1) less the parasitic division
    parameter real R_EQ = 10.0e3,         // ohm, N / (C f)
    parameter real C_EQ = 5.0e-12,        // F, pump capacitance seen at VOUT
    parameter real C_LOAD = 10.0e-12,     // F, gate of the load switch
    parameter real R_DIVIDER = 2.0e6,     // ohm, detector divider from VOUT to ground
    parameter real R_DISCHARGE = 20.0e3,  // ohm, discharge path while disabled
    parameter real T_START = 60.0e-9,     // s, enable to the start of pumping, fitted
    parameter real PG_RISE = 2.5,         // V, rising threshold
    parameter real PG_FALL = 2.45,        // V, falling threshold
    parameter real T_PG = 20.0e-9,        // s, detector delay
    parameter real STEP = 1.0e-9          // s, time step
) (
    input  real  vdd,
    input  real  i_load,
    input  logic en,
    input  logic test,
    input  logic seq_enable,
    input  logic seq_discharge,
    output real  vout,
    output logic pg
);

    // The load current falls to zero below 50 mV, as the leakage of a gate does.
    localparam real LOAD_KNEE = 0.05;
    localparam real NS = 1.0e-9;

    logic enable;
    logic discharge;
    logic started = 1'b0;
    logic pumping;
    logic above = 1'b0;
    logic pg_raw = 1'b0;

    // mode select
    assign enable = test ? seq_enable : en;
    assign discharge = test ? seq_discharge : !en;

    // Pumping starts T_START after the enable and stops with it.
    localparam real DELAY = (T_START > 0.0) ? T_START : 0.0;
    localparam real HEAD_START = (T_START < 0.0) ? -T_START : 0.0;

    always @(enable) started <= #(DELAY / NS) (enable === 1'b1);
    assign pumping = started && (enable === 1'b1);

    // Output node: one exact exponential step of the linear circuit each STEP, so the result
    // does not depend on the step as long as the inputs hold still across it.
    logic head_start_due = 1'b0;
    real capacitance;
    real span;
    real conductance;
    real current;
    real load;
    real settled;

    initial begin
        vout = 0.0;
        capacitance = C_EQ + C_LOAD;
        forever begin
            #(STEP / NS);
            load = i_load * ((vout >= LOAD_KNEE) ? 1.0 : ((vout > 0.0) ? vout / LOAD_KNEE : 0.0));
            conductance = 1.0 / R_DIVIDER;
            current = -load;
            if (pumping) begin
                conductance = conductance + 1.0 / R_EQ;
                current = current + GAIN * vdd / R_EQ;
            end
            if (discharge === 1'b1) begin
                conductance = conductance + 1.0 / R_DISCHARGE;
            end
            span = STEP;
            if (pumping && head_start_due) span = span + HEAD_START;
            head_start_due = !pumping;
            settled = current / conductance;
            vout = settled + (vout - settled) * $exp(-span * conductance / capacitance);
            if (vout < 0.0) vout = 0.0;
        end
    end

    // detector with hysteresis, gated by the enable
    always @(vout, enable) begin
        if (enable !== 1'b1) above = 1'b0;
        else if (vout > PG_RISE) above = 1'b1;
        else if (vout < PG_FALL) above = 1'b0;
    end

    always @(above) pg_raw <= #(T_PG / NS) above;

    // The detector's output stage clears PG at once when it is disabled.
    assign pg = pg_raw && (enable === 1'b1);

endmodule
