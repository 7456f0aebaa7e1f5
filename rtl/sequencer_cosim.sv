// Wrapper of the sequencer for ngspice d_cosim, with one input vector and one output vector.
// The 1 ns precision is wider than the time reversals of tens of ps that the Icarus shim reports
// near control edges, which would void the run at a finer precision.
`timescale 1ns / 1ns
module sequencer_cosim (
    input  wire [5:0] pins_in,   // clk, rst_n, start, pd, win[1:0]
    output wire [9:0] pins_out   // init_split, init_bias, dump, null, rst_int, intg, hold, ref, done, pre
);

    // ngspice can reject a time step after Icarus has taken an input edge from it, and then sends
    // the edge again within a nanosecond. The inertial delay swallows the repeat.
    wire #2 clk = pins_in[5];
    wire #2 rst_n = pins_in[4];
    wire #2 start = pins_in[3];
    wire #2 pd = pins_in[2];
    wire [1:0] #2 win = pins_in[1:0];

    sequencer #(.CLK_HZ(`KENIT_CLK_HZ)) core (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .pd(pd),
        .win(win),
        .init_split(pins_out[9]),
        .init_bias(pins_out[8]),
        .dump(pins_out[7]),
        .null_sink(pins_out[6]),
        .rst_int(pins_out[5]),
        .intg(pins_out[4]),
        .hold(pins_out[3]),
        .ref_window(pins_out[2]),
        .done(pins_out[1]),
        .pre(pins_out[0])
    );

endmodule
