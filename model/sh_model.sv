`timescale 1ns / 1ps

module sh_model #(
    parameter real GAIN1 = 1.0,            // C1/C2 in range 1
    parameter real GAIN2 = 2.0,            // C1/C2 in range 2
    parameter real OFFSET1_MV = 0.0,       // output offset, range 1
    parameter real OFFSET2_MV = 0.0,       // output offset, range 2
    parameter real C3_C2 = 1.0,            // drawn ratio, four units each
    parameter real MEMORY1 = 0.0,          // memory beyond 1 - C3/C2 (mismatch, the OTA's finite gain), range 1
    parameter real MEMORY2 = 0.0,          // the same, range 2
    parameter real APERTURE_NS = 0.7,      // rising clk to the opening of the top-plate switches
    parameter real TRACK1_NS = 2.5,        // input tracking time constant, range 1
    parameter real TRACK2_NS = 4.0,        // input tracking time constant, range 2 (C1b added)
    parameter real HOLD_START_NS = 4.0,    // rising clk to the start of p2
    parameter real SAMPLE_START_NS = 6.0,  // falling clk to the start of p1
    parameter real TAU1_NS = 12.0,         // closed-loop time constant in p2, range 1
    parameter real TAU2_NS = 15.0,         // closed-loop time constant in p2, range 2
    parameter real SLEW_V_PER_US = 40.0,   // differential output slew rate
    parameter real SWING_V = 1.5,          // differential output limit
    parameter real RECOVERY = 0.33,        // share of an overdrive left in the next sample
    parameter real WAKE_NS = 300.0,        // bias on to pok
    parameter real NOISE_UV = 200.0,       // input-referred rms noise of one sample
    parameter bit  NOISE = 1'b1,
    parameter int  SEED = 1
) (
    input  logic clk,
    input  logic pd,
    input  logic rst,
    input  logic run,
    input  logic rngq,
    input  logic iref_on,
    input  real  vin,
    output real  vout,
    output logic pok,
    output logic valid
);

    localparam real STEP_NS = 0.25;
    localparam real SETTLED_V = 1.2e-3;
    localparam real READ_NS = 200.0;

    logic bias_on;
    integer wake_request = 0;
    integer wake_tick = 0;

    real track = 0.0;
    real track_vin = 0.0;
    real track_slope = 0.0;
    realtime track_time = 0.0;
    real held_in = 0.0;
    real start = 0.0;
    real target = 0.0;
    real overdrive = 0.0;
    realtime hold_at;
    logic holding = 1'b0;

    logic sampled = 1'b0;
    logic good = 1'b0;
    logic sample_range = 1'b0;
    logic settled = 1'b0;
    integer seed = SEED;

    initial begin
        pok = 1'b0;
        valid = 1'b0;
    end

    // bias: pok a wake time after pd low with the reference on
    assign bias_on = !pd && iref_on;

    always @(bias_on) begin
        if (bias_on) begin
            wake_request += 1;
            wake_tick <= #(WAKE_NS) wake_request;
        end else begin
            pok = 1'b0;
        end
    end

    // only the latest request counts, since the bias may have dropped and returned meanwhile
    always @(wake_tick)
        if (bias_on && wake_tick == wake_request)
            pok = 1'b1;

    // valid only while every condition of a sample holds
    function automatic logic running();
        return pok && run && !rst && !pd;
    endfunction

    always @(pok or run or rst or pd or rngq)
        if (!running() || rngq != sample_range)
            good = 1'b0;

    always @(pok or pd)
        if (!pok || pd)
            valid = 1'b0;

    // bottom plates of C1 track the input through the switches, exact for an input linear between steps
    function automatic real tracked(real dt);
        real tau;
        tau = rngq ? TRACK2_NS : TRACK1_NS;
        if (tau <= 0.0)
            return track_vin + track_slope * dt;
        return track_vin + track_slope * (dt - tau) + (track - track_vin + track_slope * tau) * $exp(-dt / tau);
    endfunction

    // the input is read after its own update at each step
    always begin
        #(STEP_NS);
        #0;
        track_slope = (vin - track_vin) / STEP_NS;
        track = tracked(STEP_NS);
        track_vin = vin;
        track_time = $realtime;
    end

    // hold phase ends: the held sample is read
    always @(negedge clk) begin
        valid = good && sampled && settled && pok && !pd;
        sampled = 1'b0;
        good = 1'b0;
        holding = 1'b0;
        #(SAMPLE_START_NS);
        sample_range = rngq;
        good = running();
    end

    // top-plate switches open: the input is frozen on C1
    always @(posedge clk) begin
        #(APERTURE_NS);
        held_in = tracked($realtime - track_time);
        if (NOISE)
            held_in += NOISE_UV * 1e-6 * $dist_normal(seed, 0, 1000000) / 1.0e6;
        #(HOLD_START_NS - APERTURE_NS);
        if (running() && !holding)
            hold_phase();
    end

    // one period of the stage equation
    task automatic hold_phase();
        real gain, offset, memory, ideal;
        gain = sample_range ? GAIN2 : GAIN1;
        offset = 1e-3 * (sample_range ? OFFSET2_MV : OFFSET1_MV);
        memory = 1.0 - C3_C2 + (sample_range ? MEMORY2 : MEMORY1);

        ideal = memory * vout + gain * held_in + offset + RECOVERY * overdrive;
        target = ideal > SWING_V ? SWING_V : (ideal < -SWING_V ? -SWING_V : ideal);
        overdrive = ideal - target;

        start = vout;
        hold_at = $realtime;
        holding = 1'b1;
        sampled = 1'b1;
        settled = settling_time(target - start) <= READ_NS;
    endtask

    // slew at the rate limit until the remaining step is slew times tau, then a single pole
    function automatic real settle(real step, real t);
        real tau, rate, linear, slewing;
        tau = 1e-9 * (sample_range ? TAU2_NS : TAU1_NS);
        rate = SLEW_V_PER_US * 1e6;
        t *= 1e-9;
        linear = rate * tau;
        if (step > linear || step < -linear) begin
            slewing = (step > 0 ? step : -step) / rate - tau;
            if (t < slewing)
                return step > 0 ? step - rate * t : step + rate * t;
            return (step > 0 ? linear : -linear) * $exp(-(t - slewing) / tau);
        end
        return step * $exp(-t / tau);
    endfunction

    function automatic real settling_time(real step);
        real tau, rate, size, slewing;
        tau = sample_range ? TAU2_NS : TAU1_NS;
        rate = SLEW_V_PER_US * 1e-3;
        size = step > 0 ? step : -step;
        if (size <= SETTLED_V)
            return 0.0;
        if (size > rate * tau) begin
            slewing = size / rate - tau;
            return slewing + tau * $ln(rate * tau / SETTLED_V);
        end
        return tau * $ln(size / SETTLED_V);
    endfunction

    // output: reset and power-down hold it at zero, p2 moves it, p1 holds it
    always begin
        #(STEP_NS);
        if (pd || rst) begin
            vout = 0.0;
            overdrive = 0.0;
            holding = 1'b0;
            settled = 1'b0;
        end else if (holding) begin
            vout = target - settle(target - start, $realtime - hold_at);
        end
    end

endmodule
