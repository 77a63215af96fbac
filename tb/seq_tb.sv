`timescale 1ns / 1ps

module seq_tb;

    localparam int period = 500;
    localparam int wake_limit = 6 * period;
    localparam int time_limit = 20_000_000;

    logic clk = 1'b0;
    logic en;
    logic range = 1'b0;
    logic iref_lost = 1'b0;
    logic iref_on;
    real  vin = 0.0;

    logic ready, pd, rst, run, rngq;
    logic pok, valid;
    real  vout;

    assign iref_on = en & ~iref_lost;

    sh_seq dut (
        .clk  (clk),
        .en   (en),
        .pok  (pok),
        .range(range),
        .ready(ready),
        .pd   (pd),
        .rst  (rst),
        .run  (run),
        .rngq (rngq)
    );

    sh_model model (
        .clk    (clk),
        .pd     (pd),
        .rst    (rst),
        .run    (run),
        .rngq   (rngq),
        .iref_on(iref_on),
        .vin    (vin),
        .vout   (vout),
        .pok    (pok),
        .valid  (valid)
    );

    // clock and input
    always #(period / 2) clk = ~clk;

    always #10 vin = 0.5 * $sin(2.0 * 3.14159265358979 * 13.0e3 * $realtime * 1.0e-9);

    // bookkeeping
    int    failures = 0;
    int    cases = 0;
    int    reads = 0;
    int    marked = 0;
    int    wake_ns = 0;
    int    longest_wake = 0;
    string case_name = "power-up";
    logic  waiting = 1'b0;
    logic  pok_fell = 1'b0;
    time   wake_start = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns, %s: %s", $time, case_name, what);
    endtask

    // 0 waits for pok, 1 pok up, 2 armed, 3 phases running in reset, 4 first sample, 5 ready
    function automatic int seq_state();
        if (en !== 1'b1) return -1;
        if (pok !== 1'b1) return 0;
        if (dut.armed !== 1'b1) return 1;
        if (run !== 1'b1) return 2;
        if (rst !== 1'b0) return 3;
        if (ready !== 1'b1) return 4;
        return 5;
    endfunction

    // range is taken at each falling edge unless it moves at that instant
    logic range_at_edge;
    logic running_at_edge;
    time  range_changed = 0;

    always @(range) range_changed = $time;

    // reads, 5 ns after each falling clock edge
    always @(negedge clk) begin
        range_at_edge = range;
        running_at_edge = en === 1'b1 && pok === 1'b1;
        #5;
        reads++;
        if (ready !== 1'b0 && ready !== 1'b1)
            fail("ready is unknown at the read");
        else if (ready) begin
            marked++;
            if (valid !== 1'b1)
                fail("ready marks a sample that the model does not mark valid");
        end
        if (running_at_edge && en === 1'b1 && pok === 1'b1 && range_changed != $time - 5
                && rngq !== range_at_edge)
            fail("rngq does not hold the range of the last falling edge");
        if (waiting && ready !== 1'b1 && $time - 5 >= wake_start + wake_limit) begin
            fail($sformatf("ready not up within six periods of %0t ns", wake_start));
            waiting = 1'b0;
        end
    end

    // wake count, restarted where the reference returns and again where pok returns
    always @(posedge en) begin
        wake_start = $time;
        waiting = ~iref_lost;
        pok_fell = 1'b0;
    end

    always @(negedge en) begin
        if (waiting && $time > wake_start + wake_limit)
            fail($sformatf("ready not up within six periods of %0t ns", wake_start));
        waiting = 1'b0;
        pok_fell = 1'b0;
    end

    always @(posedge iref_lost or negedge pok) begin
        if (en === 1'b1) begin
            if (waiting && $time > wake_start + wake_limit)
                fail($sformatf("ready not up within six periods of %0t ns", wake_start));
            waiting = 1'b0;
            pok_fell = pok_fell | ~pok;
        end
    end

    always @(negedge iref_lost) begin
        if (en === 1'b1) begin
            wake_start = $time;
            waiting = 1'b1;
        end
    end

    always @(posedge pok) begin
        if (en === 1'b1 && pok_fell) begin
            wake_start = $time;
            waiting = 1'b1;
            pok_fell = 1'b0;
        end
    end

    logic short_pulse = 1'b0;

    always @(posedge ready) begin
        if (short_pulse)
            fail("ready rose in an enable pulse shorter than a period");
        if (waiting) begin
            if ($time - wake_start > longest_wake)
                longest_wake = $time - wake_start;
            waiting = 1'b0;
        end
    end

    // helpers
    task automatic at_phase(input int phase);
        int now;
        now = $time % period;
        #((phase - now + period) % period);
    endtask

    task automatic wait_state(input int state, input int limit);
        time start;
        start = $time;
        while (seq_state() != state && $time < start + limit)
            #1;
    endtask

    task automatic power_down(input int hold);
        en = 1'b0;
        iref_lost = 1'b0;
        #hold;
    endtask

    task automatic expect_state(input int state);
        if (seq_state() != state)
            fail($sformatf("event came in state %0d, meant for state %0d", seq_state(), state));
    endtask

    // bring the sequencer to a state and to a phase of the clock inside it
    task automatic reach(input int state, input int phase);
        int lead;
        case (state)
            0: begin
                lead = wake_ns / 2;
                at_phase((phase - lead % period + period) % period);
                en = 1'b1;
                #lead;
            end
            1: begin
                lead = phase > 40 ? 20 : phase / 2;
                at_phase((phase - (wake_ns + lead) % period + period) % period);
                en = 1'b1;
                wait_state(1, wake_ns + period);
                at_phase(phase);
            end
            5: begin
                en = 1'b1;
                wait_state(5, 2 * wake_limit);
                at_phase(0);
                #1;
                at_phase(phase);
            end
            default: begin
                en = 1'b1;
                wait_state(state, 2 * wake_limit);
                if ($time % period <= phase)
                    #(phase - $time % period);
            end
        endcase
    endtask

    task automatic recover();
        wait_state(5, 2 * wake_limit);
        #(3 * period);
        power_down(2 * period);
    endtask

    int phases[13] = '{1, 5, 60, 125, 200, 249, 250, 251, 255, 375, 450, 495, 499};
    int gaps[3] = '{5, 100, 1500};
    int widths[7] = '{5, 50, 150, 249, 300, 450, 499};
    int starts[5] = '{0, 100, 249, 250, 400};
    string actions[2] = '{"power-down", "reference lost"};

    initial begin
        $timeformat(-9, 0, "", 0);
        en = 1'bx;
        #1 en = 1'b0;
        #(2 * period);

        // first enable, which also measures the model's wake time
        begin
            time start;
            at_phase(100);
            en = 1'b1;
            start = $time;
            while (pok !== 1'b1 && $time < start + wake_limit)
                #1;
            wake_ns = $time - start;
            if (pok !== 1'b1)
                fail("pok never rose");
            recover();
            if (pok !== 1'b0)
                fail("pok stayed up in power-down");
        end

        // enable at each phase of the clock
        for (int offset = 0; offset < period; offset += 10) begin
            case_name = $sformatf("enable at phase %0d ns", offset);
            cases++;
            at_phase(offset);
            en = 1'b1;
            #(8 * period);
            power_down(2 * period);
        end

        // power-down and lost reference in every state
        for (int state = 0; state <= 5; state++)
            foreach (phases[p])
                foreach (gaps[g])
                    for (int lost = 0; lost <= 1; lost++) begin
                        if (state == 1 && phases[p] < 4)
                            continue;
                        case_name = $sformatf("%s in state %0d at phase %0d ns for %0d ns",
                                              actions[lost], state, phases[p], gaps[g]);
                        cases++;
                        reach(state, phases[p]);
                        expect_state(state);
                        if (lost) begin
                            iref_lost = 1'b1;
                            #(gaps[g]);
                            iref_lost = 1'b0;
                        end else begin
                            en = 1'b0;
                            #(gaps[g]);
                            en = 1'b1;
                        end
                        recover();
                    end

        // range changes at each phase, in every state
        for (int state = 0; state <= 5; state++) begin
            case_name = $sformatf("range changes in state %0d", state);
            cases++;
            for (int offset = 1; offset < period; offset += 25) begin
                if (state == 1 && offset < 4)
                    continue;
                reach(state, offset);
                expect_state(state);
                range = ~range;
                if (state == 5)
                    #(2 * period);
                else
                    recover();
            end
            recover();
        end

        case_name = "range changes at the falling edge";
        cases++;
        reach(5, 1);
        for (int n = 0; n < 8; n++) begin
            at_phase(0);
            range = ~range;
            #(2 * period);
        end
        power_down(2 * period);

        // enable pulses shorter than a period
        foreach (widths[w])
            foreach (starts[s]) begin
                case_name = $sformatf("enable pulse of %0d ns at phase %0d ns", widths[w], starts[s]);
                cases++;
                at_phase(starts[s]);
                short_pulse = 1'b1;
                en = 1'b1;
                #(widths[w]);
                en = 1'b0;
                short_pulse = 1'b0;
                #(3 * period);
            end

        // random events, fixed seed
        begin
            int seed;
            int choice;
            seed = 20_240_917;
            case_name = "random events";
            cases++;
            for (int n = 0; n < 1500; n++) begin
                #($unsigned($random(seed)) % 1500 + 1);
                choice = $unsigned($random(seed)) % 10;
                if (choice < 4)
                    en = ~en;
                else if (choice < 6) begin
                    iref_lost = 1'b1;
                    #($unsigned($random(seed)) % 1200 + 1);
                    iref_lost = 1'b0;
                end else if (choice < 9)
                    range = ~range;
                else begin
                    en = ~en;
                    #($unsigned($random(seed)) % 400 + 1);
                    en = ~en;
                end
            end
            en = 1'b1;
            recover();
        end

        $display("cases %0d, reads %0d, marked valid %0d, wake of pok %0d ns, longest wake of ready %0d ns",
                 cases, reads, marked, wake_ns, longest_wake);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #time_limit;
        case_name = "watchdog";
        fail("the bench ran out of time");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
