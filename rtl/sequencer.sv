// Measurement sequencer of the kenit channel: reset, signal window, hold, reset, reference window, hold, done.
`timescale 1ns / 1ps
module sequencer #(
    parameter longint CLK_HZ    = 10_000_000,
    parameter longint RESET_NS  = 2_000,   // RST1 and RST2
    parameter longint WINDOW_NS = 30_000,  // SIG and REF, 99 periods of 3.3 MHz
    parameter longint HOLD_NS   = 2_000,   // HOLD1 and HOLD2
    parameter longint SPLIT_NS  = 1_000,   // init_split within RST1
    parameter longint BIAS_NS   = 1_100    // init_bias within RST1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic init_split,
    output logic init_bias,
    output logic rst_int,
    output logic intg,
    output logic hold,
    output logic ref_window,
    output logic done
);

    // CYCLE COUNTS
    function automatic longint cycles(input longint ns);
        return (ns * CLK_HZ + 64'd999_999_999) / 64'd1_000_000_000;
    endfunction

    localparam longint RESET_CYCLES  = cycles(RESET_NS);
    localparam longint WINDOW_CYCLES = cycles(WINDOW_NS);
    localparam longint HOLD_CYCLES   = cycles(HOLD_NS);
    localparam longint SPLIT_CYCLES  = cycles(SPLIT_NS);
    localparam longint BIAS_CYCLES   = cycles(BIAS_NS);
    localparam int COUNT_BITS = $clog2(WINDOW_CYCLES + 1);

    typedef enum logic [2:0] {IDLE, RST1, SIG, HOLD1, RST2, REF, HOLD2, DONE} phase_t;

    phase_t phase, phase_next;
    logic [COUNT_BITS-1:0] count, count_next, count_last;
    logic [2:0] start_sync;
    logic start_rise;

    // START SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_sync <= '0;
        else        start_sync <= {start_sync[1:0], start};

    assign start_rise = start_sync[1] && !start_sync[2];

    // NEXT PHASE
    always_comb begin
        case (phase)
            RST1, RST2: count_last = COUNT_BITS'(RESET_CYCLES - 1);
            SIG, REF:   count_last = COUNT_BITS'(WINDOW_CYCLES - 1);
            default:    count_last = COUNT_BITS'(HOLD_CYCLES - 1);
        endcase

        phase_next = phase;
        count_next = '0;
        if (phase == IDLE || phase == DONE) begin
            if (start_rise) phase_next = RST1;
        end else if (count == count_last) begin
            phase_next = phase_t'(phase + 3'd1);
        end else begin
            count_next = count + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end

    // OUTPUTS
    // Registered from the next phase, so every switch edge follows one clock edge and never glitches.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            init_split <= 1'b1;
            init_bias  <= 1'b1;
            rst_int    <= 1'b1;
            intg       <= 1'b0;
            hold       <= 1'b0;
            ref_window <= 1'b0;
            done       <= 1'b0;
        end else begin
            init_split <= (phase_next == IDLE || phase_next == DONE) || phase_next == RST1 && count_next < SPLIT_CYCLES;
            init_bias  <= (phase_next == IDLE || phase_next == DONE) || phase_next == RST1 && count_next < BIAS_CYCLES;
            rst_int    <= (phase_next == IDLE || phase_next == RST1 || phase_next == RST2 || phase_next == DONE);
            intg       <= (phase_next == SIG || phase_next == REF);
            hold       <= (phase_next == HOLD1 || phase_next == HOLD2);
            ref_window <= (phase_next == RST2 || phase_next == REF || phase_next == HOLD2);
            done       <= phase_next == DONE;
        end

endmodule
