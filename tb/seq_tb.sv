`timescale 1ns / 1ps

// SEQUENCER AROUND THE MODEL AT ONE CLOCK RATE
module seq_lane #(
    parameter longint CLK_HZ = 10_000_000
) (
    output int failures,
    output bit finished
);

    localparam real CLK_NS = 1e9 / CLK_HZ;
    localparam real STEP_NS = 0.5;
    localparam longint MHZ = CLK_HZ / 1_000_000;

    // Phase table in nanoseconds
    localparam longint WAKE_NS = 10_000;
    localparam longint PRECHARGE_NS = 1_000;
    localparam longint RESET_NS = 2_000;
    localparam longint WINDOW_NS = 30_000;     // WIN 00
    localparam longint WINDOW_01_NS = 15_000;
    localparam longint WINDOW_10_NS = 7_500;
    localparam longint WINDOW_11_NS = 60_000;
    localparam longint HOLD_NS = 2_000;
    localparam longint SPLIT_NS = 1_000;
    localparam longint BIAS_NS = 1_100;
    localparam longint NULL_START_NS = 1_200;
    localparam longint NULL_END_NS = 1_800;
    localparam longint DUMP_CLOSE_NS = 1_900;

    localparam int WAKE = WAKE_NS * CLK_HZ / 1_000_000_000;
    localparam int PRECHARGE = PRECHARGE_NS * CLK_HZ / 1_000_000_000;
    localparam int RESET = RESET_NS * CLK_HZ / 1_000_000_000;
    localparam int WINDOW = WINDOW_NS * CLK_HZ / 1_000_000_000;
    localparam int WINDOW_01 = WINDOW_01_NS * CLK_HZ / 1_000_000_000;
    localparam int WINDOW_10 = WINDOW_10_NS * CLK_HZ / 1_000_000_000;
    localparam int WINDOW_11 = WINDOW_11_NS * CLK_HZ / 1_000_000_000;
    localparam int HOLD = HOLD_NS * CLK_HZ / 1_000_000_000;
    localparam int SPLIT = SPLIT_NS * CLK_HZ / 1_000_000_000;
    localparam int BIAS = BIAS_NS * CLK_HZ / 1_000_000_000;
    localparam int NULL_START = NULL_START_NS * CLK_HZ / 1_000_000_000;
    localparam int NULL_END = NULL_END_NS * CLK_HZ / 1_000_000_000;
    localparam int DUMP_CLOSE = DUMP_CLOSE_NS * CLK_HZ / 1_000_000_000;
    localparam int MEASUREMENT = 2 * RESET + 2 * WINDOW + 2 * HOLD;

    // The release of RST_N or PD crosses two synchroniser flops before the wake count starts.
    localparam int RELEASE_SYNC = 2;
    localparam int WAKE_CLOCKS = RELEASE_SYNC + WAKE;
    localparam int PRECHARGE_FIRST = RELEASE_SYNC + 1;   // the first clock of the wake count

    // START crosses two synchroniser flops and the output register, so DONE falls three clocks after it
    // and SIG opens when RST1 has run its length from there.
    localparam int START_TO_RST1 = 3;
    localparam int START_TO_SIG = START_TO_RST1 + RESET;
    localparam int START_LIMIT = 5;      // clocks the bench waits for DONE to fall
    localparam int LANE_LIMIT = 30 * WAKE + 30 * MEASUREMENT;

    // Both windows start from vcm and integrate the same residual current, so the zero step is rounding
    // alone; one clock more in either window would show as 0.4 uV at 50 MHz on the sample parameters.
    localparam real ZERO_STEP_LIMIT = 1e-7;

    logic clk = 0, rst_n, start = 0;
    logic pd = 0;
    logic [1:0] win = 2'b00;
    real vin = 0.0, vout;
    logic hold, ref_window, done;

    kenit_model #(.CLK_HZ(CLK_HZ), .STEP_NS(STEP_NS)) dut (.*);

    wire precharge = dut.precharge;

    // init_split, init_bias, dump, null, rst_int, intg, hold, ref, done
    wire [8:0] outputs = {dut.init_split, dut.init_bias, dut.dump, dut.null_sink, dut.rst_int, dut.intg,
                          hold, ref_window, done};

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

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0d MHz: %s", MHZ, message);
    endtask

    // CLOCK
    int cycle = 0;            // rising edges so far
    int release_cycle = -1;   // at the RST_N release
    int rst1_cycle = -1;      // at the fall of DONE, the first clock of RST1
    int accepted_start = -1;  // a START raised while DONE was high
    int launch_cycle = -1;    // START of the measurement under way
    int window = WINDOW;      // clocks of SIG and REF in the measurement under way
    int next_window = WINDOW; // of the START taken, until DONE falls
    bit clock_running = 1;    // cleared to stop the clock low

    always #(CLK_NS / 2.0) if (clock_running || clk) clk = ~clk;

    always @(posedge clk) begin
        cycle++;
        if (cycle > LANE_LIMIT) $fatal(1, "seq_tb: the %0d MHz lane ran past %0d clocks", MHZ, LANE_LIMIT);
    end

    `include "tb/bench_io.svh"

    // WINDOW LENGTHS
    function automatic int window_clocks(input logic [1:0] code);
        case (code)
            2'b01:   return WINDOW_01;
            2'b10:   return WINDOW_10;
            2'b11:   return WINDOW_11;
            default: return WINDOW;
        endcase
    endfunction

    function automatic real window_ns(input logic [1:0] code);
        return 1e9 * window_clocks(code) / CLK_HZ;
    endfunction

    // PHASE TABLE, EVERY CLOCK
    // Expected outputs n clocks after the fall of DONE, or before the first measurement
    function automatic logic [8:0] expected_outputs();
        int n;
        logic [8:0] rest;
        rest = 9'b111_0_1_0_000;
        if (rst1_cycle < 0) begin
            rest[0] = release_cycle >= 0 && cycle - release_cycle >= WAKE_CLOCKS;
            return rest;
        end
        n = cycle - rst1_cycle;
        if (n < RESET)
            return {n < SPLIT, n < BIAS, n < BIAS || n >= DUMP_CLOSE, n >= NULL_START && n < NULL_END,
                    1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
        n -= RESET;
        if (n < window) return 9'b000_0_0_1_000;
        n -= window;
        if (n < HOLD) return 9'b001_0_0_0_100;
        n -= HOLD;
        if (n < RESET) return 9'b001_0_1_0_010;
        n -= RESET;
        if (n < window) return 9'b000_0_0_1_010;
        n -= window;
        if (n < HOLD) return 9'b001_0_0_0_110;
        rest[0] = 1'b1;
        return rest;
    endfunction

    function automatic string phase_name();
        int n;
        if (rst1_cycle < 0 && release_cycle < 0) return "reset";
        if (rst1_cycle < 0) return $sformatf("clock %0d after the release", cycle - release_cycle);
        n = cycle - rst1_cycle;
        if (n < RESET) return $sformatf("clock %0d of RST1", n);
        n -= RESET;
        if (n < window) return $sformatf("clock %0d of SIG", n);
        n -= window;
        if (n < HOLD) return $sformatf("clock %0d of HOLD1", n);
        n -= HOLD;
        if (n < RESET) return $sformatf("clock %0d of RST2", n);
        n -= RESET;
        if (n < window) return $sformatf("clock %0d of REF", n);
        n -= window;
        if (n < HOLD) return $sformatf("clock %0d of HOLD2", n);
        return $sformatf("clock %0d of DONE", n - HOLD);
    endfunction

    // A run of wrong clocks counts once, from its first clock.
    logic [8:0] wrong = '0;

    always @(negedge clk) begin
        logic [8:0] expected;
        expected = expected_outputs();
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] !== expected[i] && !wrong[i])
                fail($sformatf("%s is %b, expected %b, at %s", output_name(i), outputs[i], expected[i], phase_name()));
            wrong[i] = outputs[i] !== expected[i];
        end
    end

    // START AND DONE
    always @(negedge done) begin
        if (rst_n === 1'b1 && pd === 1'b0 && release_cycle >= 0) begin
            if (accepted_start < 0 || cycle - accepted_start > START_LIMIT)
                fail($sformatf("DONE fell with no START before it, at %s", phase_name()));
            else if (cycle - accepted_start != START_TO_RST1)
                fail($sformatf("DONE fell %0d clocks after START, expected %0d", cycle - accepted_start, START_TO_RST1));
            rst1_cycle = cycle;
            window = next_window;
            accepted_start = -1;
        end
    end

    task automatic pulse_start(input int clocks);
        @(negedge clk);
        start = 1;
        if (done === 1'b1) begin
            accepted_start = cycle;
            launch_cycle = cycle;
            next_window = window_clocks(win);
        end
        repeat (clocks) @(negedge clk);
        start = 0;
    endtask

    // The microcontroller fires the transducer a fixed time after START, so SIG must open exactly
    // START_TO_SIG clocks after every START.
    always @(posedge dut.intg)
        if (!ref_window && launch_cycle >= 0 && cycle - launch_cycle != START_TO_SIG)
            fail($sformatf("SIG began %0d clocks after START, expected %0d", cycle - launch_cycle, START_TO_SIG));

    // SWITCH OVERLAP
    // Each change is checked 1 ps later, when every register of that clock edge has been written.
    bit overlapping = 0;

    task automatic check_overlap(input string when);
        int closed;
        closed = (dut.dump !== 1'b0) + (dut.null_sink !== 1'b0) + (dut.intg !== 1'b0);
        if (closed > 1 && !overlapping)
            fail($sformatf("dump %b, null_sink %b and intg %b closed together at %s (%s)",
                           dut.dump, dut.null_sink, dut.intg, when, phase_name()));
        overlapping = closed > 1;
    endtask

    always @(posedge clk or negedge clk) check_overlap("a clock edge");

    always @(dut.dump or dut.null_sink or dut.intg) begin
        #0.001;
        check_overlap("a change");
    end

    // NULL ONLY IN RST1
    bit null_outside = 0;

    task automatic check_null(input string when);
        bit outside;
        outside = dut.null_sink !== 1'b0 && (rst1_cycle < 0 || cycle - rst1_cycle >= RESET);
        if (outside && !null_outside) fail($sformatf("null_sink closed outside RST1, at %s (%s)", phase_name(), when));
        null_outside = outside;
    endtask

    always @(negedge clk) check_null("a clock edge");

    always @(dut.null_sink) begin
        #0.001;
        check_null("a change");
    end

    // PRECHARGE
    // PRE is high for exactly PRECHARGE clocks from the first clock of the wake count, and low in reset,
    // in power-down and from RST1 on.
    function automatic logic expected_precharge();
        int n;
        if (release_cycle < 0 || rst1_cycle >= 0) return 1'b0;
        n = cycle - release_cycle;
        return n >= PRECHARGE_FIRST && n < PRECHARGE_FIRST + PRECHARGE;
    endfunction

    bit precharge_wrong = 0;

    always @(negedge clk) begin
        logic expected;
        expected = expected_precharge();
        if (precharge !== expected && !precharge_wrong)
            fail($sformatf("pre is %b, expected %b, at %s", precharge, expected, phase_name()));
        precharge_wrong = precharge !== expected;
    end

    // A PRE that a reset cuts short is not counted.
    real precharge_rise;
    int precharges = 0;

    always @(posedge precharge) precharge_rise = $realtime;

    always @(negedge precharge)
        if (rst_n === 1'b1 && pd === 1'b0) begin
            check_length("PRE", precharge_rise, $realtime, PRECHARGE);
            precharges++;
        end

    // EDGES OF ONE MEASUREMENT
    real rise_time [0:8][0:3];
    real fall_time [0:8][0:3];
    int rises [0:8];
    int falls [0:8];
    logic [8:0] last_outputs;
    real rst1_time;

    always @(outputs) begin
        if (last_outputs[0] === 1'b1 && outputs[0] === 1'b0 && rst_n === 1'b1 && pd === 1'b0) begin
            rst1_time = $realtime;
            for (int i = 0; i < 9; i++) begin
                rises[i] = 0;
                falls[i] = 0;
            end
        end
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] === 1'b1 && last_outputs[i] !== 1'b1) begin
                if (rises[i] < 4) rise_time[i][rises[i]] = $realtime;
                rises[i]++;
            end else if (outputs[i] === 1'b0 && last_outputs[i] !== 1'b0) begin
                if (falls[i] < 4) fall_time[i][falls[i]] = $realtime;
                falls[i]++;
            end
        end
        last_outputs = outputs;
    end

    function automatic int clocks_between(input real earlier, input real later);
        return $rtoi((later - earlier) / CLK_NS + 0.5);
    endfunction

    task automatic check_length(input string what, input real earlier, input real later, input int expected);
        int length;
        length = clocks_between(earlier, later);
        if (length != expected) fail($sformatf("%s lasted %0d clocks, expected %0d", what, length, expected));
    endtask

    task automatic check_edges();
        // rises and falls from the fall of DONE to its rise
        int expected_rises [0:8] = '{1, 1, 3, 1, 2, 2, 2, 1, 1};
        int expected_falls [0:8] = '{1, 1, 3, 1, 2, 2, 2, 1, 1};
        bit counted;
        counted = 1;
        for (int i = 0; i < 9; i++) begin
            if (rises[8-i] != expected_rises[i] || falls[8-i] != expected_falls[i]) begin
                fail($sformatf("%s rose %0d and fell %0d times in one measurement, expected %0d and %0d",
                               output_name(8-i), rises[8-i], falls[8-i], expected_rises[i], expected_falls[i]));
                counted = 0;
            end
        end
        if (!counted) return;

        check_length("RST1", rst1_time, rise_time[3][0], RESET);
        check_length("SIG", rise_time[3][0], fall_time[3][0], window);
        check_length("HOLD1", rise_time[2][0], fall_time[2][0], HOLD);
        check_length("RST2", rise_time[1][0], rise_time[3][1], RESET);
        check_length("REF", rise_time[3][1], fall_time[3][1], window);
        if (clocks_between(rise_time[3][0], fall_time[3][0]) != clocks_between(rise_time[3][1], fall_time[3][1]))
            fail($sformatf("SIG lasted %0d clocks and REF %0d", clocks_between(rise_time[3][0], fall_time[3][0]),
                           clocks_between(rise_time[3][1], fall_time[3][1])));
        check_length("HOLD2", rise_time[2][1], fall_time[2][1], HOLD);
        check_length("the gap from SIG to HOLD1", fall_time[3][0], rise_time[2][0], 0);
        check_length("the gap from HOLD1 to RST2", fall_time[2][0], rise_time[1][0], 0);
        check_length("the gap from REF to HOLD2", fall_time[3][1], rise_time[2][1], 0);
        check_length("the gap from HOLD2 to DONE", fall_time[2][1], rise_time[0][0], 0);
        check_length("init_split in RST1", rst1_time, fall_time[8][0], SPLIT);
        check_length("init_bias in RST1", rst1_time, fall_time[7][0], BIAS);
        check_length("dump before its opening in RST1", rst1_time, fall_time[6][0], BIAS);
        check_length("RST1 before the null", rst1_time, rise_time[5][0], NULL_START);
        check_length("RST1 to the end of the null", rst1_time, fall_time[5][0], NULL_END);
        check_length("RST1 before dump closes", rst1_time, rise_time[6][0], DUMP_CLOSE);
    endtask

    // MEASUREMENT
    task automatic wait_done(input logic level, input int limit, output bit reached);
        int clocks;
        clocks = 0;
        while (done !== level && clocks <= limit) begin
            @(negedge clk);
            clocks++;
        end
        reached = done === level;
    endtask

    // START pulses that the sequencer must ignore, in RST1, SIG, HOLD1, RST2, REF and HOLD2 (ns after RST1 starts)
    localparam int IGNORED_STARTS = 6;

    function automatic longint ignored_start_ns(input int index);
        case (index)
            0: return 1_000;
            1: return 10_000;
            2: return 33_000;
            3: return 35_000;
            4: return 50_000;
            default: return 67_000;
        endcase
    endfunction

    // DONE low for the wake time after a release, with a START 2 us in that must be ignored
    task automatic wake(input string what, output bit reached);
        int precharges_before;
        precharges_before = precharges;
        repeat (2_000 * CLK_HZ / 1_000_000_000 - 1) @(negedge clk);
        pulse_start(500 * CLK_HZ / 1_000_000_000);
        wait_done(1, WAKE_CLOCKS, reached);
        if (!reached) fail($sformatf("DONE did not rise after %s", what));
        else if (cycle - release_cycle != WAKE_CLOCKS)
            fail($sformatf("DONE rose %0d clocks after %s, expected %0d", cycle - release_cycle, what, WAKE_CLOCKS));
        if (precharges != precharges_before + 1)
            fail($sformatf("%0d full PRE pulses in the wake after %s, expected 1", precharges - precharges_before, what));
    endtask

    // RST_N released after 10 clocks, and the wake
    task automatic release_with_early_start(input string what, output bit reached);
        repeat (10) @(negedge clk);
        rst_n = 1;
        release_cycle = cycle;
        wake(what, reached);
    endtask

    // A 500 ns START with DONE high, which must take DONE low
    task automatic start_measurement(output bit reached);
        pulse_start(500 * CLK_HZ / 1_000_000_000);
        wait_done(0, START_LIMIT, reached);
        if (!reached) fail("START with DONE high did not start a measurement");
    endtask

    // WIN is set to the code before START, and with change_win it is inverted once DONE has fallen,
    // which must not move the windows.
    task automatic measure(input real volts, input logic [1:0] code, input bit extra_starts, input bit change_win,
                           output real step, output real burst_energy);
        bit reached;
        int elapsed;
        win = code;
        echo_ns = window_ns(code);
        amplitude = volts;
        sampled_sig = 0;
        sampled_ref = 0;
        burst_start = -1.0;
        step = 0.0;

        energy = 0.0;
        start_measurement(reached);
        if (!reached) return;
        if (change_win) win = ~code;

        if (extra_starts) begin
            elapsed = cycle - rst1_cycle;
            for (int i = 0; i < IGNORED_STARTS; i++) begin
                repeat (ignored_start_ns(i) * CLK_HZ / 1_000_000_000 - elapsed) @(negedge clk);
                elapsed = ignored_start_ns(i) * CLK_HZ / 1_000_000_000;
                pulse_start(200 * CLK_HZ / 1_000_000_000);
                elapsed += 1 + 200 * CLK_HZ / 1_000_000_000;
            end
        end

        wait_done(1, 2 * RESET + 2 * window_clocks(code) + 2 * HOLD + START_LIMIT, reached);
        if (!reached) begin
            fail("DONE did not rise at the end of the measurement");
            return;
        end
        check_edges();
        burst_energy = energy;
        if (!(sampled_sig && sampled_ref)) fail("a HOLD sample is missing");
        else step = vout_sig - vout_ref;
        launch_cycle = -1;
    endtask

    task automatic forget_measurement();
        rst1_cycle = -1;
        release_cycle = -1;
        launch_cycle = -1;
        accepted_start = -1;
        amplitude = 0.0;
    endtask

    // RST_N IN SIG
    // RST_N falls a quarter clock after a falling edge, away from every register update, and every output
    // must be at rest 1 ps later. After the release DONE stays low for the wake time, and a START 2 us in
    // is ignored.
    localparam logic [8:0] AT_REST = 9'b111_0_1_0_000;

    task automatic reset_in_sig(input real volts);
        bit reached;
        win = 2'b00;
        echo_ns = WINDOW_NS;
        amplitude = volts;
        burst_start = -1.0;
        start_measurement(reached);
        if (!reached) return;

        repeat (RESET + WINDOW / 3 - (cycle - rst1_cycle)) @(negedge clk);
        if (dut.intg !== 1'b1) fail($sformatf("SIG is not open before RST_N, at %s", phase_name()));
        #(CLK_NS / 4.0);
        rst_n = 0;
        reset_at_once("RST_N fell in SIG");

        release_with_early_start("the RST_N release in SIG", reached);
    endtask

    // POWER-DOWN
    // PD rises a quarter clock after a falling edge while the clock runs. Every output must be at rest 1 ps
    // later and VOUT at zero one model step later, and both must stay so until the release.
    localparam int PD_CLOCKS = 1_000 * CLK_HZ / 1_000_000_000;  // 1 us
    localparam logic [1:0] SHORT = 2'b10;                       // measurements that PD cuts short

    real window_step [4];     // 150 mV step of each code, 106 mV at code 11

    // Reset or power-down taken at once: every output at rest and PRE low 1 ps after the edge
    task automatic reset_at_once(input string when);
        forget_measurement();
        #0.001;
        if (outputs !== AT_REST || precharge !== 1'b0)
            fail($sformatf("outputs %b and pre %b 1 ps after %s, expected %b and 0", outputs, precharge, when, AT_REST));
    endtask

    task automatic power_down(input string where);
        if (clock_running) #(CLK_NS / 4.0);
        pd = 1;
        reset_at_once($sformatf("PD rose %s", where));
        #(STEP_NS);
        if (vout != 0.0) fail($sformatf("VOUT is %.6f V one model step after PD rose %s", vout, where));
    endtask

    // PD held for 1 us with a START in it, and released on a falling edge
    task automatic power_down_for_a_while(input string where);
        power_down(where);
        repeat (PD_CLOCKS / 4) @(negedge clk);
        pulse_start(PD_CLOCKS / 4);
        repeat (PD_CLOCKS / 2) @(negedge clk);
        if (outputs !== AT_REST || vout != 0.0)
            fail($sformatf("outputs %b and VOUT %.6f V at the end of PD %s", outputs, vout, where));
        pd = 0;
        release_cycle = cycle;
    endtask

    // A PD pulse of the given clocks, released on a falling edge
    task automatic power_down_briefly(input int clocks, input string where);
        power_down(where);
        repeat (clocks) @(negedge clk);
        pd = 0;
        release_cycle = cycle;
    endtask

    // Halfway through PRE, counted in falling edges from the release
    task automatic wait_inside_precharge(input string what);
        repeat (PRECHARGE_FIRST + PRECHARGE / 2) @(negedge clk);
        if (precharge !== 1'b1) fail($sformatf("pre is %b halfway through the PRE after %s", precharge, what));
    endtask

    // The measurement after a wake must give the same step as a clean one.
    task automatic measure_after(input string what, input logic [1:0] code);
        real step, burst_energy;
        repeat (20) @(negedge clk);
        measure(code == 2'b11 ? 0.106 : 0.150, code, 0, 0, step, burst_energy);
        if (step != window_step[code])
            fail($sformatf("the step at WIN %b after %s is %.9f V, a clean one %.9f V", code, what, step,
                           window_step[code]));
    endtask

    // A full-scale measurement at the short window, stopped at the given clock after the fall of DONE
    task automatic start_short(input int clocks, output bit reached);
        win = SHORT;
        echo_ns = window_ns(SHORT);
        amplitude = 0.150;
        burst_start = -1.0;
        start_measurement(reached);
        if (!reached) return;
        repeat (clocks - (cycle - rst1_cycle)) @(negedge clk);
    endtask

    task automatic power_down_in(input int clocks, input logic [1:0] next_code);
        bit reached;
        string where;
        start_short(clocks, reached);
        if (!reached) return;
        where = {"at ", phase_name()};
        power_down_for_a_while(where);
        wake({"the PD release ", where}, reached);
        if (reached) measure_after({"PD ", where}, next_code);
    endtask

    // CLOSED FORM
    function automatic real follower_slope();
        return (dut.analog.follower(dut.analog.vcm + 0.01) - dut.analog.follower(dut.analog.vcm - 0.01)) / 0.02;
    endfunction

    // F'(vcm) k ((gain_pos + gain_neg)/2)^2 integral(vin^2 dt) / cout
    function automatic real closed_form_step(input real integral);
        real gain;
        gain = (dut.analog.gain_pos + dut.analog.gain_neg) / 2.0;
        return follower_slope() * dut.analog.k * gain * gain * integral / dut.analog.cout;
    endfunction

    // SCENARIO
    task automatic check_closed_form(input string what, input real step, input real burst_energy);
        real closed;
        closed = closed_form_step(burst_energy);
        if (step < 0.98 * closed || step > 1.02 * closed)
            fail($sformatf("the %s step is %.6f V, the closed form %.6f V allows %.6f to %.6f V",
                           what, step, closed, 0.98 * closed, 1.02 * closed));
    endtask

    initial begin
        bit reached;
        real step_full, step_zero, step_again, step_reset, energy_full, energy_zero, energy_again, energy_reset;
        real burst_energy;
        failures = 0;
        finished = 0;

        if (WAKE * 64'd1_000_000_000 != WAKE_NS * CLK_HZ || RESET * 64'd1_000_000_000 != RESET_NS * CLK_HZ
            || WINDOW * 64'd1_000_000_000 != WINDOW_NS * CLK_HZ
            || WINDOW_01 * 64'd1_000_000_000 != WINDOW_01_NS * CLK_HZ
            || WINDOW_10 * 64'd1_000_000_000 != WINDOW_10_NS * CLK_HZ
            || WINDOW_11 * 64'd1_000_000_000 != WINDOW_11_NS * CLK_HZ
            || BIAS * 64'd1_000_000_000 != BIAS_NS * CLK_HZ
            || NULL_START * 64'd1_000_000_000 != NULL_START_NS * CLK_HZ
            || DUMP_CLOSE * 64'd1_000_000_000 != DUMP_CLOSE_NS * CLK_HZ
            || NULL_END * 64'd1_000_000_000 != NULL_END_NS * CLK_HZ
            || PRECHARGE * 64'd1_000_000_000 != PRECHARGE_NS * CLK_HZ)
            $fatal(1, "seq_tb: the phase table is not whole clocks at %0d Hz", CLK_HZ);

        // RST_N falls after a #0, so that the sequencer's reset process is already waiting for the edge.
        #0 rst_n = 0;

        // Reset, and a START before DONE that must be ignored
        release_with_early_start("the RST_N release", reached);
        if (!reached) begin
            finished = 1;
        end else begin
            repeat (20) @(negedge clk);

            // Full scale, the first START after reset
            measure(0.150, 2'b00, 0, 0, step_full, energy_full);
            window_step[0] = step_full;
            repeat (20) @(negedge clk);

            // Zero input, with START pulses in every phase
            measure(0.0, 2'b00, 1, 0, step_zero, energy_zero);

            // Full scale again after a long DONE, with WIN changed during the measurement
            repeat (20_000 * CLK_HZ / 1_000_000_000) @(negedge clk);
            measure(0.150, 2'b00, 0, 1, step_again, energy_again);

            // RST_N in the SIG of a full-scale measurement, then full scale again
            repeat (20) @(negedge clk);
            reset_in_sig(0.150);
            repeat (20) @(negedge clk);
            measure(0.150, 2'b00, 0, 0, step_reset, energy_reset);

            // The sample table is the square law in vd, which the model's cubic rule reproduces exactly, and
            // linear in vc, whose mean over a burst is zero; 2% either side holds the residual current
            // (1.1 mV) and the follower's slope against the closed form.
            check_closed_form("150 mV", step_full, energy_full);
            if (step_zero > ZERO_STEP_LIMIT || step_zero < -ZERO_STEP_LIMIT)
                fail($sformatf("the zero-input step is %.3e V, beyond %.1e V", step_zero, ZERO_STEP_LIMIT));
            if (step_again != step_full)
                fail($sformatf("the 150 mV step after a long DONE is %.9f V, the first was %.9f V", step_again, step_full));
            if (step_reset != step_full)
                fail($sformatf("the 150 mV step after RST_N in SIG is %.9f V, the first was %.9f V", step_reset, step_full));

            // The other window lengths at full scale, each with WIN changed during the measurement. Full
            // scale at 60 us is 106 mV, which takes in the energy of 150 mV in 30 us.
            for (int code = 1; code < 4; code++) begin
                repeat (20) @(negedge clk);
                measure(code == 3 ? 0.106 : 0.150, code[1:0], 0, 1, window_step[code], burst_energy);
                check_closed_form($sformatf("WIN %b", code[1:0]), window_step[code], burst_energy);
            end

            // PD in DONE, again halfway through the wake that follows, and the measurement after it
            repeat (20) @(negedge clk);
            power_down_for_a_while("in DONE");
            repeat (WAKE / 2) @(negedge clk);
            power_down_for_a_while({"at ", phase_name()});
            wake("the PD release in the wake", reached);
            if (reached) measure_after("PD in DONE and in the wake", 2'b00);

            // PD in each phase of a measurement: RST1 with the null closed, then halfway through each
            // later phase
            repeat (20) @(negedge clk);
            power_down_in(RESET * 3 / 4, SHORT);
            power_down_in(RESET + WINDOW_10 / 2, 2'b01);
            power_down_in(RESET + WINDOW_10 + HOLD / 2, SHORT);
            power_down_in(RESET + WINDOW_10 + HOLD + RESET / 2, SHORT);
            power_down_in(2 * RESET + WINDOW_10 + HOLD + WINDOW_10 / 2, SHORT);
            power_down_in(2 * RESET + 2 * WINDOW_10 + HOLD + HOLD / 2, SHORT);

            // PD and RST_N together in SIG, released together
            start_short(RESET + WINDOW_10 / 2, reached);
            if (reached) begin
                #(CLK_NS / 4.0);
                pd = 1;
                rst_n = 0;
                reset_at_once("PD and RST_N in SIG");
                repeat (PD_CLOCKS) @(negedge clk);
                pd = 0;
                rst_n = 1;
                release_cycle = cycle;
                wake("the release of PD and RST_N together", reached);
                if (reached) measure_after("PD and RST_N together", SHORT);
            end

            // RST_N released while PD holds the reset: the wake counts from the PD release
            repeat (20) @(negedge clk);
            #(CLK_NS / 4.0);
            rst_n = 0;
            forget_measurement();
            repeat (PD_CLOCKS / 2) @(negedge clk);
            power_down("in RST_N");
            repeat (PD_CLOCKS / 2) @(negedge clk);
            rst_n = 1;
            power_down_for_a_while("after the RST_N release");
            wake("the PD release after RST_N", reached);

            // PD released while RST_N holds the reset: the wake counts from the RST_N release
            repeat (20) @(negedge clk);
            power_down("in DONE before RST_N");
            repeat (PD_CLOCKS / 2) @(negedge clk);
            rst_n = 0;
            repeat (PD_CLOCKS / 2) @(negedge clk);
            pd = 0;
            repeat (PD_CLOCKS) @(negedge clk);
            rst_n = 1;
            release_cycle = cycle;
            wake("the RST_N release after PD", reached);
            if (reached) measure_after("PD then RST_N", SHORT);

            // PD for half a microsecond in DONE, then PD for a quarter inside the PRE that follows
            repeat (20) @(negedge clk);
            power_down_briefly(PD_CLOCKS / 2, "in DONE for 0.5 us");
            wait_inside_precharge("a 0.5 us PD");
            power_down_briefly(PD_CLOCKS / 4, "inside PRE");
            wake("a 0.25 us PD inside PRE", reached);
            if (reached) measure_after("PD inside PRE", SHORT);

            // RST_N inside PRE
            repeat (20) @(negedge clk);
            #(CLK_NS / 4.0);
            rst_n = 0;
            forget_measurement();
            repeat (10) @(negedge clk);
            rst_n = 1;
            release_cycle = cycle;
            wait_inside_precharge("an RST_N release");
            #(CLK_NS / 4.0);
            rst_n = 0;
            reset_at_once("RST_N fell inside PRE");
            release_with_early_start("the RST_N release after RST_N inside PRE", reached);
            if (reached) measure_after("RST_N inside PRE", SHORT);

            // PD with the clock stopped in SIG, and released before the clock runs again
            start_short(RESET + WINDOW_10 / 2, reached);
            if (reached) begin
                clock_running = 0;
                #(2.0 * CLK_NS);
                power_down("with the clock stopped in SIG");
                #(1_000.0);
                if (outputs !== AT_REST || vout != 0.0)
                    fail($sformatf("outputs %b and VOUT %.6f V in PD with the clock stopped", outputs, vout));
                pd = 0;
                release_cycle = cycle;
                #(1_000.0);
                clock_running = 1;
                wake("the PD release with the clock stopped", reached);
                if (reached) measure_after("PD with the clock stopped", SHORT);
            end

            $display("lane %0d MHz: step %.6f V at 150 mV (closed form %.6f V), %.3e V at zero input", MHZ,
                     step_full, closed_form_step(energy_full), step_zero);
            $display("lane %0d MHz: full-scale step %.6f, %.6f, %.6f and %.6f V at WIN 00, 01, 10 and 11", MHZ,
                     window_step[0], window_step[1], window_step[2], window_step[3]);
            finished = 1;
        end
    end

endmodule


module seq_tb;

    // +kenit_params names the parameter file, tests/cases/model_params_sample.txt, which is hand-made test
    // input and not the result of a simulation.
    int failures_slow, failures_fast;
    bit finished_slow, finished_fast;

    seq_lane #(.CLK_HZ(10_000_000)) slow (.failures(failures_slow), .finished(finished_slow));
    seq_lane #(.CLK_HZ(50_000_000)) fast (.failures(failures_fast), .finished(finished_fast));

    initial begin
        wait (finished_slow && finished_fast);
        $display("failures = %0d", failures_slow + failures_fast);
        $finish;
    end

endmodule
