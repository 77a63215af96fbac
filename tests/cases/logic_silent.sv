module logic_silent;
    initial begin
        $display("cases 1");
        $finish;
    end
endmodule
