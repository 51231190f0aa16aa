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

    // phase ends
    // The outputs themselves hold the phase. The counter runs from the
    // first cycle of the preset to arm and is never cleared, so each phase
    // ends when it reaches that phase's last cycle modulo its length. It
    // only has to be as long as the longest phase.
    localparam int PRESET_PHASE = PRESET_CYCLES - REPLICA_CYCLES;
    localparam int LONGEST      = (REPLICA_CYCLES > PRESET_PHASE)
                                ? ((REPLICA_CYCLES > SETTLE_CYCLES) ? REPLICA_CYCLES : SETTLE_CYCLES)
                                : ((PRESET_PHASE > SETTLE_CYCLES) ? PRESET_PHASE : SETTLE_CYCLES);
    localparam int COUNT_BITS   = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    if (REPLICA_CYCLES < 1 || PRESET_PHASE < 1 || SETTLE_CYCLES < 1) begin : g_check
        $error("urbeam_seq needs 0 < REPLICA_CYCLES < PRESET_CYCLES and SETTLE_CYCLES > 0");
    end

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
    logic                  en_bias_q, replica_q, preset_q, arm_q, released_q;
    logic [COUNT_BITS-1:0] count, last;
    logic                  start, done;

    always_comb begin
        if (replica_q)     last = COUNT_BITS'(REPLICA_CYCLES - 1);
        else if (preset_q) last = COUNT_BITS'(PRESET_CYCLES - 1);
        else               last = COUNT_BITS'(PRESET_CYCLES + SETTLE_CYCLES - 1);
    end

    assign start = awake & ~en_bias_q;
    assign done  = (count == last);

    // Every flop is reset by idle_n, and at en's rise every D input except
    // sync[0]'s already equals its reset value, so only the synchroniser
    // sees the release race.
    always_ff @(posedge gclk or negedge idle_n) begin
        if (!idle_n) begin
            count      <= '0;
            en_bias_q  <= 1'b0;
            replica_q  <= 1'b0;
            preset_q   <= 1'b0;
            arm_q      <= 1'b0;
            released_q <= 1'b0;
        end else begin
            count      <= count + COUNT_BITS'(en_bias_q & ~arm_q);
            en_bias_q  <= awake;
            replica_q  <= start | (replica_q & ~done);
            preset_q   <= start | (preset_q & ~(done & ~replica_q));
            arm_q      <= arm_q | (en_bias_q & ~preset_q & done);
            released_q <= arm_q;
        end
    end

    // arm rises on leaving the settling phase and hold falls one cycle
    // later, so the shunt is never open while the count path is dead
    assign en_bias = en_bias_q;
    assign replica = replica_q;
    assign preset  = preset_q;
    assign arm     = arm_q;
    assign hold    = ~released_q;

endmodule
