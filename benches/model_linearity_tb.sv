`timescale 1ns / 1ps
`include "groca_params.svh"

// groca model gain over the input range, one settled OUT average a level
module model_linearity_tb;

  localparam real    PERIOD_NS      = 1e9 / 240e3;
  localparam real    STEP_NS        = 20.0;
  localparam real    VREF_V         = 0.9;
  localparam real    FIRST_MV       = -4.0;
  localparam real    LEVEL_MV       = 0.1;
  localparam integer LEVELS         = 81;
  localparam real    READY_LIMIT_NS = 2e6;

  // A level lasts 500 us, about 20 time constants at ss_cold, and OUT is averaged over its
  // last 100 us (12 chopper periods). Both are whole model steps, and OUT is read halfway
  // between two of its updates, so the mean of the samples is the mean of OUT.
  localparam integer HOLD_STEPS    = 25000;
  localparam integer AVERAGE_STEPS = 5000;

  real    avdd = `GROCA_VDD;
  real    dvdd = `GROCA_DVDD;
  real    vss = 0.0;
  real    vref = VREF_V;
  real    level_mv = FIRST_MV;
  real    inp;
  real    out;
  real    sum;
  logic   clk;
  logic   pd = 1'b1;
  logic   ready;
  logic   measuring = 1'b0;
  integer record;

  assign inp = vref + level_mv * 1e-3;

  // Noise off: this record shows the shape of the gain, and the spectrum record has the noise.
  // With it on, each 100 us mean would scatter by tens of uV at OUT and hide the bow.
  groca #(`GROCA_PARAMS, .NOISE_NV_RTHZ(0.0), .STEP_NS(STEP_NS)) dut (
      .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .INP(inp), .VREF(vref),
      .CLK(clk), .PD(pd), .TM1(1'b0), .TM0(1'b0), .OUT(out), .READY(ready)
  );

  model_clock #(.PERIOD_NS(PERIOD_NS)) clock (.clk(clk));

  initial #20001 pd = 1'b0;

  initial begin
    #(READY_LIMIT_NS);
    if (!measuring) $fatal(1, "model_linearity_tb: READY has not risen 2 ms after the start");
  end

  always @(negedge ready)
    if (measuring) $fatal(1, "model_linearity_tb: READY fell at %.3f mV", level_mv);

  initial begin
    wait (ready === 1'b1);
    measuring = 1'b1;
    #((($rtoi($realtime / STEP_NS) + 1) * STEP_NS + STEP_NS / 2) - $realtime);

    record = $fopen("linearity.txt", "w");
    $fwrite(record, "level_mv out_v\n");
    for (int index = 0; index < LEVELS; index++) begin
      level_mv = FIRST_MV + index * LEVEL_MV;
      repeat (HOLD_STEPS - AVERAGE_STEPS) #(STEP_NS);
      sum = 0.0;
      repeat (AVERAGE_STEPS) begin
        sum += out;
        #(STEP_NS);
      end
      $fwrite(record, "%.4f %.9e\n", level_mv, sum / AVERAGE_STEPS);
    end
    $fclose(record);
    $finish;
  end

endmodule
