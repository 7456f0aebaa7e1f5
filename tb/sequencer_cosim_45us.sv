// Co-simulation wrapper of the sequencer with WIN 11 giving a 45 us window, for the window records.
`timescale 1ns / 1ns
module sequencer_cosim_45us (
    input  wire [5:0] pins_in,
    output wire [9:0] pins_out
);

    sequencer_cosim window (
        .pins_in(pins_in),
        .pins_out(pins_out)
    );
    defparam window.core.WINDOW_11_NS = 45_000;

endmodule
