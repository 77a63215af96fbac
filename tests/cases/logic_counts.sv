module logic_counts;
    initial begin
        $display("FAIL 5 ns, toy: one of three");
        $display("failures = 3");
        $finish;
    end
endmodule
