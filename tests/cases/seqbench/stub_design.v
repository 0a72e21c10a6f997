// Empty design for the runner's own tests.
module stub_design;
endmodule
