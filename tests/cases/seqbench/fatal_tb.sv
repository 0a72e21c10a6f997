// Bench stub whose run stops on a fatal error.
module fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stub stops");
    end
endmodule
