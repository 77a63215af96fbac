module sh_seq (
    input  logic clk,
    input  logic en,
    input  logic pok,
    input  logic range,
    output logic ready,
    output logic pd,
    output logic rst,
    output logic run,
    output logic rngq
);

    logic gclk;
    logic arst_n;
    logic armed;
    logic released;

    assign pd = ~en;
    assign arst_n = en & pok;

    // kit cell, simulated from the kit's verilog models (FUNCTIONAL)
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en),
        .GCLK(gclk)
    );

    // reset release synchroniser
    always_ff @(negedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            armed <= 1'b0;
            run   <= 1'b0;
        end else begin
            armed <= 1'b1;
            run   <= armed;
        end
    end

    // rst is stored inverted, so that every flip-flop maps to the kit's falling-edge type with reset
    always_ff @(negedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            released <= 1'b0;
            ready    <= 1'b0;
            rngq     <= 1'b0;
        end else begin
            released <= run;
            ready    <= released;
            rngq     <= range;
        end
    end

    assign rst = ~released;

endmodule
