// Bench stub that ends before its count.
module cut_tb;
    initial begin
        $display("FAILURE at 5.000 ns: stub");
        $finish(0);
    end
endmodule
