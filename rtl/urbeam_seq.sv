// ------------------------------------------------------------------
// urbeam_seq.sv  wake-up sequencer of the readout channel
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module urbeam_seq #(
    parameter int REPLICA_CYCLES = 11,
    parameter int PRESET_CYCLES  = 16,
    parameter int SETTLE_CYCLES  = 19
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_bias,
    output logic replica,
    output logic preset,
    output logic hold,
    output logic arm
);

    localparam int COUNT_BITS = $clog2((PRESET_CYCLES > SETTLE_CYCLES) ? PRESET_CYCLES : SETTLE_CYCLES);

    typedef enum logic [1:0] {
        SLEEP  = 2'd0,
        PRESET = 2'd1,
        SETTLE = 2'd2,
        RUN    = 2'd3
    } state_t;

    // clock gate
    // The clock is stopped at the input while en is low, so an idle channel
    // draws no clock power. The flops are held in reset over the same time,
    // which keeps a runt edge at en's rise from changing any state.
    logic gclk;
    assign gclk = clk & en;

    logic idle_n;
    assign idle_n = rst_n & en;

    // en synchroniser
    logic [1:0] sync;

    always_ff @(posedge gclk or negedge idle_n) begin
        if (!idle_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    logic awake;
    assign awake = sync[1];

    // wake sequence
    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        case (state)
            SLEEP: begin
                count_next = '0;
                if (awake) state_next = PRESET;
            end
            PRESET: begin
                if (count == COUNT_BITS'(PRESET_CYCLES - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end
            end
            SETTLE: begin
                if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                    state_next = RUN;
                    count_next = '0;
                end
            end
            default: begin
                count_next = '0;
            end
        endcase
    end

    // registered outputs
    // arm rises on entering RUN and hold falls one cycle later, so the
    // shunt is never open while the count path is dead. replica covers the
    // first REPLICA_CYCLES of the preset.
    logic en_bias_q, replica_q, preset_q, arm_q, hold_q;
    logic entering_preset, in_replica;

    assign entering_preset = (state == SLEEP) && (state_next == PRESET);
    assign in_replica      = (state == PRESET) && (count < COUNT_BITS'(REPLICA_CYCLES - 1));

    always_ff @(posedge gclk or negedge idle_n) begin
        if (!idle_n) begin
            state     <= SLEEP;
            count     <= '0;
            en_bias_q <= 1'b0;
            replica_q <= 1'b0;
            preset_q  <= 1'b0;
            arm_q     <= 1'b0;
            hold_q    <= 1'b1;
        end else begin
            state     <= state_next;
            count     <= count_next;
            en_bias_q <= (state_next != SLEEP);
            replica_q <= entering_preset || in_replica;
            preset_q  <= (state_next == PRESET);
            arm_q     <= (state_next == RUN);
            hold_q    <= ~arm_q;
        end
    end

    assign en_bias = en_bias_q;
    assign replica = replica_q;
    assign preset  = preset_q;
    assign arm     = arm_q;
    assign hold    = hold_q;

endmodule
