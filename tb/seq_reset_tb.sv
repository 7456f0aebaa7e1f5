`timescale 1ns / 1ps

// ONE SEQUENCER THROUGH RESET AND ONE MEASUREMENT
module reset_lane #(
    parameter longint CLK_HZ = 10_000_000
) (
    output int unknowns,
    output bit finished
);

    localparam real CLK_NS = 1e9 / CLK_HZ;
    localparam int WAKE = 10_000 * CLK_HZ / 1_000_000_000;
    localparam int MEASUREMENT = 68_000 * CLK_HZ / 1_000_000_000;

    logic clk = 0, rst_n, start;
    logic pd = 1'b0;
    logic [1:0] win = 2'b00;
    logic init_split, init_bias, dump, null_sink, rst_int, intg, hold, ref_window, done;

    sequencer #(.CLK_HZ(CLK_HZ)) dut (.*);

    wire [8:0] outputs = {init_split, init_bias, dump, null_sink, rst_int, intg, hold, ref_window, done};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            8: return "init_split";
            7: return "init_bias";
            6: return "dump";
            5: return "null_sink";
            4: return "rst_int";
            3: return "intg";
            2: return "hold";
            1: return "ref_window";
            default: return "done";
        endcase
    endfunction

    always #(CLK_NS / 2.0) clk = ~clk;

    // UNKNOWN OUTPUTS
    bit asserted = 0;
    bit [8:0] unknown = '0;

    task automatic check(input string when);
        if (!asserted) return;
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1;
                unknowns++;
                $display("UNKNOWN %0d MHz: %s is %b at %0t ns (%s)", CLK_HZ / 1_000_000, output_name(i), outputs[i],
                         $realtime, when);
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

    // RST_N falls after a #0, so that the sequencer's reset process is already waiting for the edge. The
    // outputs are checked from then on, START first low and then unknown while in reset.
    initial begin
        unknowns = 0;
        finished = 0;
        start = 0;
        #0 rst_n = 0;
        asserted = 1;
        #0.001 check("1 ps after RST_N asserted");
        repeat (10) @(negedge clk);
        start = 1'bx;
        repeat (10) @(negedge clk);
        start = 0;
        rst_n = 1;

        wait_done(1, WAKE + 5);
        repeat (5) @(negedge clk);
        start = 1;
        repeat (5) @(negedge clk);
        start = 0;
        wait_done(0, 5);
        wait_done(1, MEASUREMENT + 5);
        repeat (5) @(negedge clk);
        finished = 1;
    end

endmodule


module seq_reset_tb;

    // The sequencer at the nominal and the highest clock, since the counter widths follow CLK_HZ. The
    // figure counts the outputs of both that were ever unknown.
    int unknowns_slow, unknowns_fast;
    bit finished_slow, finished_fast;

    reset_lane #(.CLK_HZ(10_000_000)) slow (.unknowns(unknowns_slow), .finished(finished_slow));
    reset_lane #(.CLK_HZ(50_000_000)) fast (.unknowns(unknowns_fast), .finished(finished_fast));

    initial begin
        wait (finished_slow && finished_fast);
        $display("reset_unknowns = %0d", unknowns_slow + unknowns_fast);
        $finish;
    end

endmodule
