`timescale 1ns / 1ps

// ONE SEQUENCER THROUGH RESET AND ONE MEASUREMENT
module reset_lane #(
    parameter longint CLK_HZ = 10_000_000,
    parameter bit BY_PD = 0     // PD instead of RST_N is the first reset
) (
    output int unknowns,
    output bit finished
);

    localparam real CLK_NS = 1e9 / CLK_HZ;
    localparam int WAKE = 10_000 * CLK_HZ / 1_000_000_000 + 2;
    localparam int MEASUREMENT = 68_000 * CLK_HZ / 1_000_000_000;

    function automatic string reset_name();
        if (BY_PD) return "PD";
        return "RST_N";
    endfunction

    logic clk = 0, rst_n, start, pd;
    logic [1:0] win;
    logic init_split, init_bias, dump, null_sink, rst_int, intg, hold, ref_window, done, pre;

    sequencer #(.CLK_HZ(CLK_HZ)) dut (.*);

    wire [9:0] outputs = {init_split, init_bias, dump, null_sink, rst_int, intg, hold, ref_window, done, pre};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            9: return "init_split";
            8: return "init_bias";
            7: return "dump";
            6: return "null_sink";
            5: return "rst_int";
            4: return "intg";
            3: return "hold";
            2: return "ref_window";
            1: return "done";
            default: return "pre";
        endcase
    endfunction

    always #(CLK_NS / 2.0) clk = ~clk;

    // UNKNOWN OUTPUTS
    bit asserted = 0;
    bit [9:0] unknown = '0;

    task automatic check(input string when);
        if (!asserted) return;
        for (int i = 0; i < 10; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1;
                unknowns++;
                $display("UNKNOWN %0d MHz, %s: %s is %b at %0t ns (%s)", CLK_HZ / 1_000_000, reset_name(),
                         output_name(i), outputs[i], $realtime, when);
            end
    endtask

    always @(posedge clk or negedge clk) check("a clock edge");
    always @(outputs) check("a change");

    task automatic wait_done(input logic level, input int limit);
        int clocks;
        clocks = 0;
        while (done !== level) begin
            @(negedge clk);
            clocks++;
            if (clocks > limit) $fatal(1, "seq_reset_tb: DONE was not %b within %0d clocks", level, limit);
        end
    endtask

    task automatic measure(input logic [1:0] code, input int length);
        win = code;
        repeat (5) @(negedge clk);
        start = 1;
        repeat (5) @(negedge clk);
        start = 0;
        wait_done(0, 5);
        win = 2'bxx;
        wait_done(1, length + 5);
        repeat (5) @(negedge clk);
    endtask

    // The first reset falls after a #0, so that the sequencer's reset process is already waiting for the
    // edge. The outputs are checked from then on. START and WIN are unknown while in reset, and WIN
    // whenever no START takes it.
    initial begin
        unknowns = 0;
        finished = 0;
        start = 0;
        win = 2'bxx;
        if (BY_PD) begin
            rst_n = 1;
            #0 pd = 1;
        end else begin
            pd = 0;
            #0 rst_n = 0;
        end
        asserted = 1;
        #0.001 check({"1 ps after ", reset_name(), " asserted"});
        repeat (10) @(negedge clk);
        start = 1'bx;
        repeat (10) @(negedge clk);
        start = 0;
        rst_n = 1;
        pd = 0;

        wait_done(1, WAKE + 5);
        measure(2'b00, MEASUREMENT);

        // PD in the SIG of a short measurement, with START unknown while it is high
        win = 2'b10;
        repeat (5) @(negedge clk);
        start = 1;
        repeat (5) @(negedge clk);
        start = 0;
        wait_done(0, 5);
        repeat (3_000 * CLK_HZ / 1_000_000_000) @(negedge clk);
        pd = 1;
        start = 1'bx;
        #0.001 check("1 ps after PD asserted in SIG");
        repeat (10) @(negedge clk);
        start = 0;
        pd = 0;

        wait_done(1, WAKE + 5);
        // The 30 us measurement's limit, because the window lengths are the self-checking bench's to check
        measure(2'b10, MEASUREMENT);
        finished = 1;
    end

endmodule


module seq_reset_tb;

    // The sequencer at the nominal and the highest clock, since the counter widths follow CLK_HZ, first
    // reset by RST_N and by PD. The figure counts the outputs of all four that were ever unknown.
    int unknowns_slow, unknowns_fast, unknowns_slow_pd, unknowns_fast_pd;
    bit finished_slow, finished_fast, finished_slow_pd, finished_fast_pd;

    reset_lane #(.CLK_HZ(10_000_000)) slow (.unknowns(unknowns_slow), .finished(finished_slow));
    reset_lane #(.CLK_HZ(50_000_000)) fast (.unknowns(unknowns_fast), .finished(finished_fast));
    reset_lane #(.CLK_HZ(10_000_000), .BY_PD(1)) slow_pd (.unknowns(unknowns_slow_pd), .finished(finished_slow_pd));
    reset_lane #(.CLK_HZ(50_000_000), .BY_PD(1)) fast_pd (.unknowns(unknowns_fast_pd), .finished(finished_fast_pd));

    initial begin
        wait (finished_slow && finished_fast && finished_slow_pd && finished_fast_pd);
        $display("reset_unknowns = %0d", unknowns_slow + unknowns_fast + unknowns_slow_pd + unknowns_fast_pd);
        $finish;
    end

endmodule
