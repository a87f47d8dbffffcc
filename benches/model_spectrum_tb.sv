`timescale 1ns / 1ps
`include "groca_params.svh"

// groca model output record for its spectrum, INP at VREF, noise and ripple on
module model_spectrum_tb;

  // At 100 ns the model still draws each half period of the 120 kHz ripple in about 42 steps,
  // and 2 s then takes about a minute instead of five. SAMPLE_NS must be a whole number of steps.
  parameter real    RECORD_S  = 2.0;
  parameter real    SAMPLE_NS = 2000.0;
  parameter real    STEP_NS   = 100.0;
  parameter integer SEED      = 1;

  localparam real    PERIOD_NS      = 1e9 / 240e3;
  localparam real    VREF_V         = 0.9;
  localparam integer SAMPLES        = $rtoi(RECORD_S * 1e9 / SAMPLE_NS + 0.5);
  localparam real    READY_LIMIT_NS = 2e6;

  // The wake's offset step (about 1 mV at OUT, tau up to 24 us) has died out 100 us after READY
  localparam real    SETTLE_NS = 100000.0;

  real    avdd = `GROCA_VDD;
  real    dvdd = `GROCA_DVDD;
  real    vss = 0.0;
  real    vref = VREF_V;
  real    out;
  logic   clk;
  logic   pd = 1'b1;
  logic   ready;
  logic   recording = 1'b0;
  integer record;

  // No input signal: a tone in the band would have to be cut out of the noise integral, and
  // the gain has its own record
  groca #(`GROCA_PARAMS, .NOISE_NV_RTHZ(`GROCA_NOISE_NV_RTHZ), .SEED(SEED), .STEP_NS(STEP_NS)) dut (
      .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .INP(vref), .VREF(vref),
      .CLK(clk), .PD(pd), .TM1(1'b0), .TM0(1'b0), .OUT(out), .READY(ready)
  );

  model_clock #(.PERIOD_NS(PERIOD_NS)) clock (.clk(clk));

  initial #20001 pd = 1'b0;

  initial begin
    #(READY_LIMIT_NS);
    if (!recording) $fatal(1, "model_spectrum_tb: READY has not risen 2 ms after the start");
  end

  always @(negedge ready)
    if (recording) $fatal(1, "model_spectrum_tb: READY fell at %.6f s", $realtime * 1e-9);

  // OUT is read halfway between two of its updates, on a grid of whole model steps
  initial begin
    wait (ready === 1'b1);
    recording = 1'b1;
    #(SETTLE_NS);
    #((($rtoi($realtime / SAMPLE_NS) + 1) * SAMPLE_NS + STEP_NS / 2) - $realtime);

    record = $fopen("spectrum.txt", "w");
    $fwrite(record, "time out\n");
    repeat (SAMPLES) begin
      $fwrite(record, "%.9e %.9e\n", $realtime * 1e-9, out);
      #(SAMPLE_NS);
    end
    $fclose(record);
    $finish;
  end

endmodule
