// Measurement sequencer of the kenit channel: reset with current null, signal window, hold, reset, reference window, hold, done.
`timescale 1ns / 1ns
module sequencer #(
    parameter longint CLK_HZ        = 10_000_000,
    parameter longint WAKE_NS       = 10_000,  // after the RST_N or PD release, before DONE rises
    parameter longint PRECHARGE_NS  = 1_000,   // PRE at the start of the wake
    parameter longint RESET_NS      = 2_000,   // RST1 and RST2
    parameter longint WINDOW_NS     = 30_000,  // SIG and REF at WIN 00, 99 periods of 3.3 MHz
    parameter longint WINDOW_01_NS  = 15_000,
    parameter longint WINDOW_10_NS  = 7_500,
    parameter longint WINDOW_11_NS  = 60_000,
    parameter longint HOLD_NS       = 2_000,   // HOLD1 and HOLD2
    parameter longint SPLIT_NS      = 1_000,   // init_split within RST1
    parameter longint BIAS_NS       = 1_100,   // init_bias within RST1, and the dump path opens
    parameter longint NULL_START_NS = 1_200,
    parameter longint NULL_END_NS   = 1_800,
    parameter longint DUMP_CLOSE_NS = 1_900
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic pd,
    input  logic [1:0] win,
    output logic init_split,
    output logic init_bias,
    output logic dump,
    output logic null_sink,
    output logic rst_int,
    output logic intg,
    output logic hold,
    output logic ref_window,
    output logic done,
    output logic pre
);

    // CYCLE COUNTS
    function automatic longint cycles(input longint ns);
        return (ns * CLK_HZ + 64'd999_999_999) / 64'd1_000_000_000;
    endfunction

    function automatic longint larger(input longint a, input longint b);
        return a > b ? a : b;
    endfunction

    localparam longint WAKE_CYCLES       = cycles(WAKE_NS);
    localparam longint PRECHARGE_CYCLES  = cycles(PRECHARGE_NS);
    localparam longint RESET_CYCLES      = cycles(RESET_NS);
    localparam longint WINDOW_00_CYCLES  = cycles(WINDOW_NS);
    localparam longint WINDOW_01_CYCLES  = cycles(WINDOW_01_NS);
    localparam longint WINDOW_10_CYCLES  = cycles(WINDOW_10_NS);
    localparam longint WINDOW_11_CYCLES  = cycles(WINDOW_11_NS);
    localparam longint HOLD_CYCLES       = cycles(HOLD_NS);
    localparam longint SPLIT_CYCLES      = cycles(SPLIT_NS);
    localparam longint BIAS_CYCLES       = cycles(BIAS_NS);
    localparam longint NULL_START_CYCLES = cycles(NULL_START_NS);
    localparam longint NULL_END_CYCLES   = cycles(NULL_END_NS);
    localparam longint DUMP_CLOSE_CYCLES = cycles(DUMP_CLOSE_NS);
    localparam longint LONGEST_CYCLES    = larger(larger(larger(WINDOW_00_CYCLES, WINDOW_01_CYCLES),
                                                         larger(WINDOW_10_CYCLES, WINDOW_11_CYCLES)),
                                                  larger(WAKE_CYCLES, larger(RESET_CYCLES, HOLD_CYCLES)));
    localparam int COUNT_BITS = $clog2(LONGEST_CYCLES + 1);

    // The dump, null and integrate paths must never be closed together, so each of them opens at
    // least one clock before the next one closes.
    initial begin
        assert (BIAS_CYCLES < NULL_START_CYCLES && NULL_START_CYCLES < NULL_END_CYCLES
                && NULL_END_CYCLES < DUMP_CLOSE_CYCLES && DUMP_CLOSE_CYCLES < RESET_CYCLES)
            else $fatal(1, "sequencer: RST1 sub-phases out of order at %0d Hz", CLK_HZ);
        assert (PRECHARGE_CYCLES < WAKE_CYCLES)
            else $fatal(1, "sequencer: PRE does not end within the wake at %0d Hz", CLK_HZ);
    end

    // IDLE is the wake time after a reset, in which START is ignored.
    typedef enum logic [2:0] {IDLE, RST1, SIG, HOLD1, RST2, REF, HOLD2, DONE} phase_t;

    phase_t phase, phase_next;
    logic [COUNT_BITS-1:0] count, count_next, count_last, window_last;
    logic [2:0] start_sync;
    logic [1:0] win_sync [2];
    logic [1:0] window_code;   // WIN taken with the START of the measurement
    logic start_rise, start_taken;

    // RESET
    // RST_N low or PD high clears the synchroniser at once and, through it, every other register. The
    // release reaches them two clock edges later, so the phase and the counter leave reset together.
    logic arst_n, rst_sync_n;
    logic [1:0] release_sync;
    assign arst_n = rst_n && !pd;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) release_sync <= '0;
        else         release_sync <= {release_sync[0], 1'b1};

    assign rst_sync_n = release_sync[1];

    // START AND WIN SYNCHRONISERS
    // WIN crosses in step with START, so the code taken is the one set when START rose.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            start_sync  <= '0;
            win_sync[0] <= '0;
            win_sync[1] <= '0;
        end else begin
            start_sync  <= {start_sync[1:0], start};
            win_sync[0] <= win;
            win_sync[1] <= win_sync[0];
        end

    assign start_rise = start_sync[1] && !start_sync[2];
    assign start_taken = phase == DONE && start_rise;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)      window_code <= 2'b00;
        else if (start_taken) window_code <= win_sync[1];

    // WINDOW LENGTH
    always_comb
        case (window_code)
            2'b01:   window_last = COUNT_BITS'(WINDOW_01_CYCLES - 1);
            2'b10:   window_last = COUNT_BITS'(WINDOW_10_CYCLES - 1);
            2'b11:   window_last = COUNT_BITS'(WINDOW_11_CYCLES - 1);
            default: window_last = COUNT_BITS'(WINDOW_00_CYCLES - 1);
        endcase

    // NEXT PHASE
    always_comb begin
        case (phase)
            IDLE:       count_last = COUNT_BITS'(WAKE_CYCLES - 1);
            RST1, RST2: count_last = COUNT_BITS'(RESET_CYCLES - 1);
            SIG, REF:   count_last = window_last;
            default:    count_last = COUNT_BITS'(HOLD_CYCLES - 1);
        endcase

        phase_next = phase;
        count_next = '0;
        if (phase == DONE) begin
            if (start_taken) phase_next = RST1;
        end else if (count == count_last) begin
            phase_next = phase_t'(phase + 3'd1);
            if (phase == IDLE) phase_next = DONE;
        end else begin
            count_next = count + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end

    // OUTPUTS
    // Registered from the next phase, so every switch edge follows one clock edge and never glitches.
    // PRE rises on the first clock that the phase register takes after a release and stays high for
    // PRECHARGE_CYCLES clocks. The reset clears it at once, so it is never high in reset or power-down.
    logic resting, in_rst1;
    assign resting = phase_next == IDLE || phase_next == DONE;
    assign in_rst1 = phase_next == RST1;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            init_split <= 1'b1;
            init_bias  <= 1'b1;
            dump       <= 1'b1;
            null_sink  <= 1'b0;
            rst_int    <= 1'b1;
            intg       <= 1'b0;
            hold       <= 1'b0;
            ref_window <= 1'b0;
            done       <= 1'b0;
            pre        <= 1'b0;
        end else begin
            init_split <= resting || in_rst1 && count_next < SPLIT_CYCLES;
            init_bias  <= resting || in_rst1 && count_next < BIAS_CYCLES;
            dump       <= resting || phase_next == HOLD1 || phase_next == RST2 || phase_next == HOLD2
                          || in_rst1 && (count_next < BIAS_CYCLES || count_next >= DUMP_CLOSE_CYCLES);
            null_sink  <= in_rst1 && count_next >= NULL_START_CYCLES && count_next < NULL_END_CYCLES;
            rst_int    <= resting || in_rst1 || phase_next == RST2;
            intg       <= phase_next == SIG || phase_next == REF;
            hold       <= phase_next == HOLD1 || phase_next == HOLD2;
            ref_window <= phase_next == RST2 || phase_next == REF || phase_next == HOLD2;
            done       <= phase_next == DONE;
            pre        <= phase_next == IDLE && count_next <= PRECHARGE_CYCLES;
        end

endmodule
