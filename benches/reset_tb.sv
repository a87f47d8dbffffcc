`timescale 1ns / 1ps

// groca controller reset in Icarus: unknown output bits, held by PD and by bias_ok alone
module reset_tb;

  localparam real PERIOD_NS = 1e9 / 240e3;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic        bias_ok = 1'b0;
  wire  [55:0] outputs;
  integer      unknown = 0;

  // Controllers 0 to 3 (TM 00 to 11) are held by PD and bias_ok, 4 to 7 by bias_ok alone with PD
  // low from time 0, as in a supply ramp with PD tied low
  for (genvar n = 0; n < 8; n++) begin : controller
    localparam logic [1:0] TM = n % 4;
    localparam bit         PD_USED = n < 4;
    groca_ctrl dut (
        .clk     (clk),
        .pd      (PD_USED && pd),
        .bias_ok (bias_ok),
        .tm      (TM),
        .chop    (outputs[7*n+6]),
        .sel_inp (outputs[7*n+5]),
        .sel_vref(outputs[7*n+4]),
        .sel_tap (outputs[7*n+3]),
        .div_en  (outputs[7*n+2]),
        .amp_hold(outputs[7*n+1]),
        .ready   (outputs[7*n])
    );
  end

  // The first CLK edge comes half a period in, so time 0 is seen before any edge reaches the flops
  always #(PERIOD_NS / 2) clk = ~clk;

  task automatic sample(input string point);
    integer bits;
    bits = 0;
    for (int i = 0; i < 56; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
    if (bits > 0) $display("%s: %0d unknown output bits, %b", point, bits, outputs);
    unknown += bits;
  endtask

  // any output going unknown between the sample points
  always @(outputs)
    if ($realtime > 0) sample($sformatf("change at %.3f us", $realtime / 1e3));

  // Until the first CLK edge in reset the flops are X, since Icarus does not see hold rise at
  // time 0, and the TM synchroniser is not reset at all. The outputs must be known all the same,
  // READY included, which compares the pins with mode.
  initial begin
    #0.001 sample("time 0");

    repeat (3) @(posedge clk);
    #1 sample("reset, 3 CLK edges");

    #(PERIOD_NS / 2);
    pd = 1'b0;
    #0.001 sample("PD falling, bias_ok low");

    repeat (2) @(posedge clk);
    #(PERIOD_NS / 2);
    bias_ok = 1'b1;
    #0.001 sample("bias_ok rising");

    @(posedge clk);
    #1 sample("first CLK edge after bias_ok");

    @(posedge clk);
    #1 sample("release");
    if (outputs[1] !== 1'b0) $fatal(1, "amp_hold still high at release, the reset test did not run");

    @(posedge clk);
    #1 sample("selects loaded");

    repeat (48) @(posedge clk);
    #1 sample("48 CLK edges after release");
    if (outputs[0] !== 1'b1) $fatal(1, "READY low 48 CLK edges after release, the reset test did not run");

    #(PERIOD_NS / 2);
    pd = 1'b1;
    #0.001 sample("PD rising");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
