`timescale 1ns / 1ps
module model_sweep_tb;

    localparam longint CLK_HZ = 10_000_000;
    localparam real CLK_NS = 1e9 / CLK_HZ;
    localparam real STEP_NS = 0.5;
    localparam int AMPLITUDES = 16;
    localparam real AMPLITUDE_STEP = 0.010;
    localparam real START_NS = 500.0;
    localparam real HOLD_NS = 2_000.0;
    localparam int WAKE_LIMIT = 200;      // clocks from the RST_N release to DONE, 102 expected
    localparam int MEASURE_LIMIT = 800;   // clocks from the end of START to DONE at 30 us, 683 expected
    localparam real FULL_SCALE = 0.150;
    localparam real FULL_SCALE_60US = 0.106;  // the energy of 150 mV in 30 us
    localparam real SHORT_ECHO_NS = 6_000.0;  // two bursts in the 7.5 us window

    logic clk = 0, rst_n, start = 0;
    logic pd = 0;
    logic [1:0] win = 2'b00;
    real echo_limit_ns = -1.0;  // bursts for the whole window unless set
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

    function automatic real window_ns(input logic [1:0] code);
        case (code)
            2'b01:   return 15_000.0;
            2'b10:   return 7_500.0;
            2'b11:   return 60_000.0;
            default: return 30_000.0;
        endcase
    endfunction

    // One measurement at a WIN code
    task automatic measure(input logic [1:0] code, input real volts, output real step);
        int limit;
        win = code;
        echo_ns = echo_limit_ns > 0.0 ? echo_limit_ns : window_ns(code);
        amplitude = volts;
        sampled_sig = 0;
        sampled_ref = 0;
        burst_start = -1.0;

        repeat (5) @(negedge clk);
        start = 1;
        #(START_NS);
        start = 0;
        wait_done(0, 1, "of the end of START");
        limit = MEASURE_LIMIT + $rtoi(2.0 * (window_ns(code) - 30_000.0) / CLK_NS);
        wait_done(1, limit, "of START");

        if (!(sampled_sig && sampled_ref))
            $fatal(1, "model_sweep_tb: a HOLD sample is missing at %g V, WIN %b", amplitude, code);
        if (burst_start < 0.0)
            $fatal(1, "model_sweep_tb: the signal window never opened at %g V, WIN %b", amplitude, code);
        step = vout_sig - vout_ref;
    endtask

    // SWEEP
    // RST_N falls after a #0, so that the sequencer's reset process is already waiting for the edge.
    // +kenit_first=N starts the sweep at amplitude index N, +kenit_windows adds full scale at each WIN
    // code after it, and +kenit_short two 150 mV bursts in the 7.5 us window.
    initial begin
        int first;
        real step;
        first = 0;
        if ($value$plusargs("kenit_first=%d", first) && (first < 0 || first >= AMPLITUDES))
            $fatal(1, "model_sweep_tb: +kenit_first=%0d is outside 0 to %0d", first, AMPLITUDES - 1);
        #0 rst_n = 0;
        repeat (5) @(negedge clk);
        rst_n = 1;
        wait_done(1, WAKE_LIMIT, "of the RST_N release");

        for (int index = first; index < AMPLITUDES; index++) begin
            measure(2'b00, index * AMPLITUDE_STEP, step);
            $display("step amp=%.9e sig=%.9e ref=%.9e step=%.9e", amplitude, vout_sig, vout_ref, step);
        end

        if ($test$plusargs("kenit_windows")) begin
            for (int code = 0; code < 4; code++) begin
                measure(code[1:0], FULL_SCALE, step);
                $display("window code=%b ns=%.1f amp=%.9e step=%.9e", code[1:0], window_ns(code[1:0]), amplitude, step);
            end
            measure(2'b11, FULL_SCALE_60US, step);
            $display("window code=11 ns=%.1f amp=%.9e step=%.9e", window_ns(2'b11), amplitude, step);
        end

        if ($test$plusargs("kenit_short")) begin
            echo_limit_ns = SHORT_ECHO_NS;
            measure(2'b10, FULL_SCALE, step);
            $display("short code=10 ns=%.1f echo=%.1f amp=%.9e step=%.9e", window_ns(2'b10), echo_ns, amplitude, step);
            echo_limit_ns = -1.0;
        end
        $finish;
    end

endmodule
