`timescale 1ns / 1ps

module model_tb;

    parameter real GAIN1 = 1.0;
    parameter real GAIN2 = 2.0;
    parameter real OFFSET1_MV = 0.0;
    parameter real OFFSET2_MV = 0.0;
    parameter real C3_C2 = 1.0;
    parameter real MEMORY1 = 0.0;
    parameter real MEMORY2 = 0.0;
    parameter real APERTURE_NS = 0.7;
    parameter real TRACK1_NS = 2.5;
    parameter real TRACK2_NS = 4.0;
    parameter real HOLD_START_NS = 4.0;
    parameter real SAMPLE_START_NS = 6.0;
    parameter real TAU1_NS = 12.0;
    parameter real TAU2_NS = 15.0;
    parameter real SLEW_V_PER_US = 40.0;
    parameter real SWING_V = 1.5;
    parameter real RECOVERY = 0.33;
    parameter real WAKE_NS = 300.0;
    parameter real NOISE_UV = 200.0;
    parameter bit  NOISE = 1'b0;
    parameter int  SEED = 1;

    // clock of the transistor benches: 1 ns edges from 250 ns, read at their mid-points
    parameter real CLK_RISE_NS = 250.5;
    parameter real PERIOD_NS = 500.0;
    parameter real READ_NS = 5.0;

    localparam real STEP_NS = 0.25;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic range_pin = 1'b0;
    logic iref_on = 1'b0;
    real vin = 0.0;

    logic pok, ready, pd, rst, run, rngq, valid;
    real vout;

    sh_seq sequencer (
        .clk, .en, .pok, .range(range_pin), .ready, .pd, .rst, .run, .rngq
    );

    sh_model #(
        .GAIN1(GAIN1), .GAIN2(GAIN2), .OFFSET1_MV(OFFSET1_MV), .OFFSET2_MV(OFFSET2_MV),
        .C3_C2(C3_C2), .MEMORY1(MEMORY1), .MEMORY2(MEMORY2), .APERTURE_NS(APERTURE_NS),
        .TRACK1_NS(TRACK1_NS), .TRACK2_NS(TRACK2_NS), .HOLD_START_NS(HOLD_START_NS),
        .SAMPLE_START_NS(SAMPLE_START_NS), .TAU1_NS(TAU1_NS), .TAU2_NS(TAU2_NS),
        .SLEW_V_PER_US(SLEW_V_PER_US), .SWING_V(SWING_V), .RECOVERY(RECOVERY),
        .WAKE_NS(WAKE_NS), .NOISE_UV(NOISE_UV), .NOISE(NOISE), .SEED(SEED)
    ) stage (
        .clk, .pd, .rst, .run, .rngq, .iref_on, .vin, .vout, .pok, .valid
    );

    initial begin
        #(CLK_RISE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // stimulus: time_ns vin_v range en iref, input linear between points, pins stepped at each point
    integer stimulus, samples, count;
    string stimulus_path, samples_path;
    real now_ns, start_ns, next_ns, next_vin, last_vin;
    integer next_range, next_en, next_iref;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("samples=%s", samples_path)) begin
            $display("model_tb: +stimulus= and +samples= are required");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        samples = $fopen(samples_path, "w");
        if (stimulus == 0 || samples == 0) begin
            $display("model_tb: cannot open %s or %s", stimulus_path, samples_path);
            $fatal(1);
        end
        $fdisplay(samples, "time_ns vout_v valid ready");

        now_ns = 0.0;
        last_vin = 0.0;
        forever begin
            count = $fscanf(stimulus, "%f %f %d %d %d\n", next_ns, next_vin, next_range, next_en, next_iref);
            if (count != 5) begin
                if (!$feof(stimulus)) begin
                    $display("model_tb: unreadable stimulus line after %f ns", now_ns);
                    $fatal(1);
                end
                $fclose(samples);
                $display("model_tb: done at %f ns", now_ns);
                $finish;
            end
            if (next_ns < now_ns) begin
                $display("model_tb: stimulus time goes back at %f ns", next_ns);
                $fatal(1);
            end
            start_ns = now_ns;
            while (now_ns + STEP_NS < next_ns) begin
                #(STEP_NS);
                now_ns += STEP_NS;
                vin = last_vin + (next_vin - last_vin) * (now_ns - start_ns) / (next_ns - start_ns);
            end
            #(next_ns - now_ns);
            now_ns = next_ns;
            vin = next_vin;
            last_vin = next_vin;
            range_pin = next_range[0];
            en = next_en[0];
            iref_on = next_iref[0];
        end
    end

    always @(negedge clk) begin
        #(READ_NS);
        $fdisplay(samples, "%.4f %.9f %0d %0d", $realtime, vout, valid, ready);
    end

endmodule
