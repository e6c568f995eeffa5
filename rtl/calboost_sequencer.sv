`timescale 1ns / 1ps

// Self-test sequencer of calboost, active while TEST is high. A rising en
// discharges VOUT for 32 clocks, enables the pump and counts CLK rising edges
// from the enable edge up to power-good, then shifts out {pass, count} MSB
// first, one bit a clock with shift_valid high, and raises done.
// After done the pump is disabled and VOUT is held discharged, as while idle,
// so a finished test leaves the load switch off.
module calboost_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       en,
    input  logic       pg,
    input  logic [7:0] window_low,
    input  logic [7:0] window_high,
    output logic       seq_enable,
    output logic       seq_discharge,
    output logic       shift_out,
    output logic       shift_valid,
    output logic       done
);

    localparam int DISCHARGE_CYCLES = 32;
    localparam int SYNC_STAGES = 2;
    localparam logic [8:0] EDGE_LIMIT = 9'd255 + 9'(SYNC_STAGES);

    typedef enum logic [2:0] {
        IDLE,
        DISCHARGE,
        COUNT,
        SHIFT,
        FINISHED
    } state_t;

    state_t state;

    logic [1:0] test_sync;
    logic [2:0] en_sync;
    logic [SYNC_STAGES-1:0] pg_sync;
    logic [5:0] cycles;
    logic [8:0] edges;
    logic [8:0] word;
    logic [3:0] bits_left;

    logic start;
    logic pg_seen;
    logic timeout;
    logic [8:0] edges_less_sync;
    logic [7:0] count;
    logic pass;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= '0;
            en_sync <= '0;
            pg_sync <= '0;
        end else begin
            test_sync <= {test_sync[0], test};
            en_sync <= {en_sync[1:0], en};
            pg_sync <= {pg_sync[SYNC_STAGES-2:0], pg};
        end
    end

    assign start = test_sync[1] && en_sync[1] && !en_sync[2];
    assign pg_seen = pg_sync[SYNC_STAGES-1];

    // Result of the count. PG crossing between edges m and m+1 reaches
    // pg_seen at edge m+2, where edges also reads m+2, so the synchroniser
    // stages are taken off. Edge EDGE_LIMIT means a count of 255, the timeout.
    assign timeout = edges >= EDGE_LIMIT;
    assign edges_less_sync = edges - 9'(SYNC_STAGES);
    assign count = (edges < 9'(SYNC_STAGES)) ? 8'd0 : edges_less_sync[7:0];
    assign pass = !timeout && count >= window_low && count <= window_high;

    assign shift_out = word[8];

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            seq_enable <= 1'b0;
            seq_discharge <= 1'b1;
            shift_valid <= 1'b0;
            done <= 1'b0;
            cycles <= '0;
            edges <= '0;
            word <= '0;
            bits_left <= '0;
        end else if (!test_sync[1]) begin
            state <= IDLE;
            seq_enable <= 1'b0;
            seq_discharge <= !seq_enable;
            shift_valid <= 1'b0;
            done <= 1'b0;
            word <= '0;
        end else if (start && (state == IDLE || state == FINISHED)) begin
            state <= DISCHARGE;
            seq_discharge <= 1'b1;
            done <= 1'b0;
            cycles <= '0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    seq_discharge <= !seq_enable;
                end

                // One clock with both low after the discharge, so the
                // discharge stack is off before the pump starts.
                DISCHARGE: begin
                    cycles <= cycles + 6'd1;
                    if (cycles == 6'(DISCHARGE_CYCLES - 1)) begin
                        seq_discharge <= 1'b0;
                    end
                    if (cycles == 6'(DISCHARGE_CYCLES)) begin
                        seq_enable <= 1'b1;
                        edges <= '0;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    if (pg_seen || timeout) begin
                        word <= {pass, count};
                        shift_valid <= 1'b1;
                        bits_left <= 4'd8;
                        state <= SHIFT;
                    end else begin
                        edges <= edges + 9'd1;
                    end
                end

                SHIFT: begin
                    if (bits_left == 4'd0) begin
                        word <= '0;
                        shift_valid <= 1'b0;
                        seq_enable <= 1'b0;
                        done <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        word <= {word[7:0], 1'b0};
                        bits_left <= bits_left - 4'd1;
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
