`timescale 1ns / 1ps
module model_sweep_tb;

    localparam longint CLK_HZ = 10_000_000;
    localparam real CLK_NS = 1e9 / CLK_HZ;
    localparam real STEP_NS = 0.5;
    localparam int AMPLITUDES = 16;
    localparam real AMPLITUDE_STEP = 0.010;
    localparam real START_NS = 500.0;
    localparam real HOLD_NS = 2_000.0;
    localparam real WINDOW_NS = 30_000.0;
    localparam int WAKE_LIMIT = 200;      // clocks from the RST_N release to DONE, 100 expected
    localparam int MEASURE_LIMIT = 800;   // clocks from the end of START to DONE, 683 expected

    logic clk = 0, rst_n, start = 0;
    real vin = 0.0, vout;
    logic hold, ref_window, done;


    kenit_model #(.CLK_HZ(CLK_HZ), .STEP_NS(STEP_NS)) dut (.*);

    always #(CLK_NS / 2.0) clk = ~clk;

    `include "tb/bench_io.svh"

    task automatic wait_done(input logic level, input int limit, input string what);
        int clocks;
        clocks = 0;
        while (done !== level) begin
            @(posedge clk);
            clocks++;
            if (clocks > limit)
                $fatal(1, "model_sweep_tb: DONE was not %b within %0d clocks %s", level, limit, what);
        end
    endtask

    // SWEEP
    // RST_N falls after a #0, so that the sequencer's reset process is already waiting for the edge.
    // +kenit_first=N starts the sweep at amplitude index N.
    initial begin
        int first;
        first = 0;
        if ($value$plusargs("kenit_first=%d", first) && (first < 0 || first >= AMPLITUDES))
            $fatal(1, "model_sweep_tb: +kenit_first=%0d is outside 0 to %0d", first, AMPLITUDES - 1);
        #0 rst_n = 0;
        repeat (5) @(negedge clk);
        rst_n = 1;
        wait_done(1, WAKE_LIMIT, "of the RST_N release");

        for (int index = first; index < AMPLITUDES; index++) begin
            amplitude = index * AMPLITUDE_STEP;
            sampled_sig = 0;
            sampled_ref = 0;
            burst_start = -1.0;

            repeat (5) @(negedge clk);
            start = 1;
            #(START_NS);
            start = 0;
            wait_done(0, 1, "of the end of START");
            wait_done(1, MEASURE_LIMIT, "of START");

            if (!(sampled_sig && sampled_ref))
                $fatal(1, "model_sweep_tb: a HOLD sample is missing at %g V", amplitude);
            if (burst_start < 0.0)
                $fatal(1, "model_sweep_tb: the signal window never opened at %g V", amplitude);
            $display("step amp=%.9e sig=%.9e ref=%.9e step=%.9e", amplitude, vout_sig, vout_ref, vout_sig - vout_ref);
        end
        $finish;
    end

endmodule
