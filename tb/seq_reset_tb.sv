`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int period = 500;
    localparam int copies = 4;

    // copy 0 and 1 are reset by en, 2 and 3 by pok with en high; odd copies while the clock is high
    int reset_at[copies] = '{100, 300, 120, 320};
    int release_at[copies] = '{1_130, 1_380, 1_220, 1_470};

    logic clk = 1'b0;
    logic [copies-1:0] en;
    logic [copies-1:0] pok;
    logic [copies-1:0] range;
    logic [copies-1:0] ready, pd, rst, run, rngq;

    always #(period / 2) clk = ~clk;

    for (genvar n = 0; n < copies; n++) begin : copy
        sh_seq dut (
            .clk  (clk),
            .en   (en[n]),
            .pok  (pok[n]),
            .range(range[n]),
            .ready(ready[n]),
            .pd   (pd[n]),
            .rst  (rst[n]),
            .run  (run[n]),
            .rngq (rngq[n])
        );
    end

    // inputs unknown until each copy's reset
    initial begin
        en = 'x;
        pok = 'x;
        range = 'x;
    end

    for (genvar n = 0; n < copies; n++) begin : stimulus
        initial begin
            #(reset_at[n]);
            if (n < 2)
                en[n] = 1'b0;
            else begin
                en[n] = 1'b1;
                pok[n] = 1'b0;
            end
            range[n] = 1'b0;
            #(release_at[n] - reset_at[n]);
            en[n] = 1'b1;
            pok[n] = 1'b1;
            forever #(3 * period + 70) range[n] = ~range[n];
        end
    end

    // each output of each copy counts once after reset and once after the release
    localparam int windows = 2;
    string names[5] = '{"ready", "pd", "rst", "run", "rngq"};
    string stages[windows] = '{"in reset", "after the release"};
    logic flagged[copies][windows][5];
    int unknown_outputs = 0;

    task automatic check(input int n, input int window);
        logic [4:0] outputs;
        outputs = {ready[n], pd[n], rst[n], run[n], rngq[n]};
        for (int k = 0; k < 5; k++)
            if ((outputs[4 - k] !== 1'b0 && outputs[4 - k] !== 1'b1) && !flagged[n][window][k]) begin
                flagged[n][window][k] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %0t ns, copy %0d %s: %s is %b", $time, n, stages[window], names[k],
                         outputs[4 - k]);
            end
    endtask

    initial begin
        $timeformat(-9, 0, "", 0);
        foreach (flagged[n, w, k])
            flagged[n][w][k] = 1'b0;
    end

    for (genvar n = 0; n < copies; n++) begin : monitor
        initial begin
            #(reset_at[n] + 1);
            while ($time < release_at[n]) begin
                check(n, 0);
                #5;
            end
            #1;
            while ($time < release_at[n] + 12 * period) begin
                check(n, 1);
                #5;
            end
        end
    end

    initial begin
        #(release_at[copies - 1] + 13 * period);
        $display("checked %0d copies in reset and after the release", copies);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
