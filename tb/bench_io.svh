// ECHO
// Bursts of A*exp(-alpha*tau)*sin(2*pi*f*tau) for echo_ns from the rise of intg into SIG, tau restarting
// every 3 us, on the model's own step; energy integrates vin^2 until the bench clears it
localparam real BURST_NS = 3_000.0;
localparam real ALPHA = 1e6;
localparam real FREQUENCY = 4e6;
localparam real PI = 3.14159265358979323846;

real amplitude = 0.0;
real echo_ns = 30_000.0;  // ten bursts, the 30 us window
real burst_start = -1.0;
real energy = 0.0;        // V^2 s

always @(posedge dut.intg)
    if (!ref_window) burst_start = $realtime;

initial forever begin
    real tau;
    if (burst_start >= 0.0 && $realtime >= burst_start && $realtime < burst_start + echo_ns) begin
        tau = $realtime - burst_start;
        tau = (tau - BURST_NS * $floor(tau / BURST_NS)) * 1e-9;
        vin = amplitude * $exp(-ALPHA * tau) * $sin(2.0 * PI * FREQUENCY * tau);
    end else begin
        vin = 0.0;
    end
    energy = energy + vin * vin * STEP_NS * 1e-9;
    #(STEP_NS);
end

// ADC SAMPLES
// 50 ns before the end of each HOLD; a HOLD that ends early leaves its sample flag low, which the bench
// reports as a missing sample
localparam real SAMPLE_LEAD_NS = 50.0;

real vout_sig, vout_ref;
bit sampled_sig, sampled_ref;

always @(posedge hold) begin
    bit reference;
    reference = ref_window;
    #(HOLD_NS - SAMPLE_LEAD_NS);
    if (hold === 1'b1) begin
        if (reference) begin
            vout_ref = vout;
            sampled_ref = 1;
        end else begin
            vout_sig = vout;
            sampled_sig = 1;
        end
    end
end
