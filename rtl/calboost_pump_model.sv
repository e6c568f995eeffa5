`timescale 1ns / 1ps

// Real-number model of calboost: pump, power-good detector, output discharge and the regulated mode.
// The pump is the equivalent circuit of a Dickson pump, an ideal source VDD + (GAIN - 1) VCK behind
// R_EQ into C_EQ and the load, which also carries the divider, the load current and, while
// discharging, the discharge device. Pumping starts T_START after the enable, and PG follows VOUT
// through a comparator with hysteresis and a delay. VCK, the swing of the plates, is VDD unless
// reg_pin is high and the regulator has taken over, and then it is the regulator's VDRV.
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
    parameter real VREF = 0.8,            // V
    parameter real DIVIDER = 7.0 / 25.0,  // VFB over VOUT, the detector's tap
    parameter real EA_GM = 10.7e-6,       // S, error amplifier at tt, about 0.5 uA a side
    parameter real EA_GAIN = 28.18,       // its loaded DC gain at tt, 29 dB
    parameter real C_C = 3.0e-12,         // F, integrating capacitor on ctrl
    parameter real R_Z = 100.0e3,         // ohm, in series with C_C
    parameter real VDRV_OFFSET = 0.056,   // V, VDRV below ctrl at tt
    parameter real APPROACH = 0.07,       // V, approach trip below VREF at VFB
    parameter real STEP = 1.0e-9          // s, time step
) (
    input  real  vdd,
    input  real  i_load,
    input  logic en,
    input  logic test,
    input  logic seq_enable,
    input  logic seq_discharge,
    input  logic reg_pin = 1'b0,
    output real  vout,
    output real  vdrv,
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

    // Pumping starts T_START after the enable and stops with it. A negative T_START stands for the
    // charge that the precharged pump nodes share onto VOUT at the enable, so the output starts as if
    // it had been pumped for that long.
    localparam real DELAY = (T_START > 0.0) ? T_START : 0.0;
    localparam real HEAD_START = (T_START < 0.0) ? -T_START : 0.0;

    always @(enable) started <= #(DELAY / NS) (enable === 1'b1);
    assign pumping = started && (enable === 1'b1);

    // Regulator, written as deviations from its preset, where ctrl and C_C sit at VREF:
    //   ctrl - VREF = EA_GM (VREF - DIVIDER VOUT) x R_O || (R_Z + 1 / (s C_C))
    //   VDRV = ctrl - VDRV_OFFSET, within 0 to VDD
    // Its state v_cc is C_C's voltage above the preset. With the amplifier's current i held over a
    // step, v_cc relaxes to R_O i with the time constant (R_O + R_Z) C_C, and ctrl - VREF is
    // v_cc + (R_O || R_Z) (i - v_cc / R_O).
    localparam real R_O = EA_GAIN / EA_GM;
    localparam real R_PARALLEL = R_O * R_Z / (R_O + R_Z);
    localparam real TAU_C = (R_O + R_Z) * C_C;

    logic reg_on;
    logic in_charge = 1'b0;
    real amplifier;
    real v_cc = 0.0;
    real ctrl;

    assign reg_on = (reg_pin === 1'b1) && (enable === 1'b1);

    // Output node: one exact exponential step of the linear circuit each STEP, so the result
    // does not depend on the step as long as the inputs hold still across it.
    logic head_start_due = 1'b0;
    real capacitance;
    real span;
    real conductance;
    real current;
    real load;
    real source;
    real settled;

    initial begin
        vout = 0.0;
        vdrv = 0.0;
        capacitance = C_EQ + C_LOAD;
        forever begin
            #(STEP / NS);

            // handover at the earlier of PG and the approach comparator, kept until REG_ON falls
            if (!reg_on) in_charge = 1'b0;
            else if (pg === 1'b1 || DIVIDER * vout > VREF - APPROACH) in_charge = 1'b1;

            // VDRV, bypassed to VDD while the loop is not in charge
            if (in_charge) begin
                amplifier = EA_GM * (VREF - DIVIDER * vout);
                ctrl = VREF + v_cc + R_PARALLEL * (amplifier - v_cc / R_O);
                vdrv = ctrl - VDRV_OFFSET;
                if (vdrv > vdd) vdrv = vdd;
                if (vdrv < 0.0) vdrv = 0.0;
            end else begin
                amplifier = 0.0;
                v_cc = 0.0;
                ctrl = VREF;
                vdrv = vdd;
            end

            // VDD + (GAIN - 1) VCK with VCK = VDRV, written about GAIN VDD so that VDRV = VDD gives
            // exactly the source of normal mode
            source = GAIN * vdd - (GAIN - 1.0) * (vdd - vdrv);

            load = i_load * ((vout >= LOAD_KNEE) ? 1.0 : ((vout > 0.0) ? vout / LOAD_KNEE : 0.0));
            conductance = 1.0 / R_DIVIDER;
            current = -load;
            if (pumping) begin
                conductance = conductance + 1.0 / R_EQ;
                current = current + source / R_EQ;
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

            // The integrator and VOUT each hold the other's value from the step's start, a lag of one
            // 1 ns step that costs a loop crossing over near 300 kHz about 0.1 degree.
            if (in_charge) v_cc = R_O * amplifier + (v_cc - R_O * amplifier) * $exp(-STEP / TAU_C);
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
