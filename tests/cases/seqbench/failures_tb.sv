// Bench stub that reports one failure.
module failures_tb;
    initial begin
        $display("FAILURE at 5.000 ns: stub");
        $display("failures = 1");
        $finish(0);
    end
endmodule
