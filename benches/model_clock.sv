`timescale 1ns / 1ps

// CLK for the model testbenches. It crosses half DVDD 1 ns into each period, as the
// transistor benches' 2 ns edges do, and so never meets one of the model's 20 ns steps.
module model_clock #(
    parameter real PERIOD_NS = 1e9 / 240e3
) (
    output logic clk
);

  initial begin
    clk = 1'b0;
    #1;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

endmodule
