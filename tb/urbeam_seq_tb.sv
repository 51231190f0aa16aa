// ------------------------------------------------------------------
// urbeam_seq_tb.sv  self-checking testbench of the wake-up sequencer
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module urbeam_seq_tb;

    localparam real PERIOD = 20.0;
    localparam int  PHASES = 20;

    logic clk = 1'b0;
    logic rst_n, en;
    logic en_bias, replica, preset, hold, arm;

    int replica_cycles, preset_cycles, settle_cycles;
    int failures = 0;
    int unknown_outputs = 0;

    // The sequencer runs with its defaults, the numbers the flow builds.
    urbeam_seq dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .en_bias(en_bias),
        .replica(replica),
        .preset (preset),
        .hold   (hold),
        .arm    (arm)
    );

    always #(PERIOD / 2) clk = ~clk;

    // checks
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    task automatic expect_outputs(input logic want_bias, want_replica, want_preset, want_hold,
                                  want_arm, input string when);
        if ({en_bias, replica, preset, hold, arm} !==
            {want_bias, want_replica, want_preset, want_hold, want_arm})
            fail($sformatf("%s: en_bias replica preset hold arm = %b%b%b%b%b, want %b%b%b%b%b", when,
                           en_bias, replica, preset, hold, arm,
                           want_bias, want_replica, want_preset, want_hold, want_arm));
    endtask

    // Sampled on every edge of the bench clock once reset has been applied.
    // The shunt must be closed whenever the count path is dead, and the
    // loop preset must never overlap an armed channel.
    logic started = 1'b0;

    always @(clk) begin
        if (started) begin
            if ((^{en_bias, replica, preset, hold, arm}) === 1'bx) begin
                unknown_outputs++;
                $display("UNKNOWN at %0t ns: en_bias replica preset hold arm = %b%b%b%b%b", $time,
                         en_bias, replica, preset, hold, arm);
            end
            if (!hold && !arm) fail("shunt open while the count path is dead");
            if (preset && arm) fail("preset and arm together");
            if (preset && !hold) fail("preset without hold");
            if (replica && !preset) fail("replica outside the preset");
            if (arm && !en_bias) fail("armed without bias");
        end
    end

    // one wake from enable
    // Counts the clock edges from en's rise to each output edge and checks
    // them against the plan. The synchroniser may take two or three edges,
    // depending on where en lands in the cycle.
    task automatic wake_and_check(input real phase_ns);
        int edges, bias_edge, replica_fall, preset_fall, arm_rise, hold_fall;

        bias_edge    = -1;
        replica_fall = -1;
        preset_fall  = -1;
        arm_rise    = -1;
        hold_fall   = -1;

        #(phase_ns);
        en = 1'b1;
        for (edges = 1; edges <= preset_cycles + settle_cycles + 8; edges++) begin
            @(posedge clk);
            #1;
            if (bias_edge < 0 && en_bias) begin
                bias_edge = edges;
                if (!replica || !preset || !hold || arm) fail("wrong outputs when bias comes on");
            end
            if (bias_edge > 0 && replica_fall < 0 && !replica) replica_fall = edges;
            if (bias_edge > 0 && preset_fall < 0 && !preset) preset_fall = edges;
            if (arm_rise < 0 && arm) arm_rise = edges;
            if (hold_fall < 0 && !hold) hold_fall = edges;
        end

        if (bias_edge < 2 || bias_edge > 3)
            fail($sformatf("en_bias after %0d edges, want 2 or 3", bias_edge));
        if (replica_fall - bias_edge != replica_cycles)
            fail($sformatf("replica lasted %0d cycles, want %0d", replica_fall - bias_edge, replica_cycles));
        if (preset_fall - bias_edge != preset_cycles)
            fail($sformatf("preset lasted %0d cycles, want %0d", preset_fall - bias_edge, preset_cycles));
        if (arm_rise - preset_fall != settle_cycles)
            fail($sformatf("free settling lasted %0d cycles, want %0d", arm_rise - preset_fall, settle_cycles));
        if (hold_fall - arm_rise != 1)
            fail($sformatf("hold fell %0d cycles after arm, want 1", hold_fall - arm_rise));
        expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, 1'b1, "running");
    endtask

    // one sleep from a running or waking channel
    task automatic sleep_and_check(input real phase_ns);
        #(phase_ns);
        en = 1'b0;
        #0.5;
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, "just after en fell");
        repeat (3) @(posedge clk);
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, "asleep");
    endtask

    initial begin
        int phase;

        replica_cycles = dut.REPLICA_CYCLES;
        preset_cycles  = dut.PRESET_CYCLES;
        settle_cycles  = dut.SETTLE_CYCLES;

        // reset test
        en    = 1'b0;
        rst_n = 1'b0;
        #1;
        started = 1'b1;
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, "in reset");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, "idle after reset");

        // wake from gated idle at every phase of the clock
        for (phase = 0; phase < PHASES; phase++) begin
            wake_and_check(phase * PERIOD / PHASES);
            repeat (4) @(posedge clk);
            sleep_and_check(phase * PERIOD / PHASES);
        end

        // en falling in the middle of a wake
        for (phase = 2; phase < preset_cycles + settle_cycles + 2; phase += 7) begin
            #(3.3);
            en = 1'b1;
            repeat (phase) @(posedge clk);
            sleep_and_check(7.1);
        end

        // reset while running
        wake_and_check(4.0);
        #2 rst_n = 1'b0;
        #0.5;
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, "reset while running");
        #10 rst_n = 1'b1;
        en = 1'b0;
        repeat (2) @(posedge clk);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
