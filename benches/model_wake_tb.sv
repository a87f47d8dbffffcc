`timescale 1ns / 1ps
`include "groca_params.svh"

// groca model wake: the stimulus of the transistor wake bench, with the model's OUT written
// in that bench's waveform format so that both are measured by the same code
module model_wake_tb;

  localparam real PERIOD_NS = 1e9 / 240e3;
  localparam real DVDD_V    = `GROCA_DVDD;

  real  avdd = `GROCA_VDD;
  real  dvdd = DVDD_V;
  real  vss = 0.0;
  real  vref = 0.9;
  real  signal = 1e-3;
  real  inp;
  real  out;
  logic clk;
  logic pd = 1'b1;
  logic ready;
  integer waves;

  assign inp = vref + signal;

  // The transistor bench's devices are silent in transient, so the model runs without noise
  groca #(`GROCA_PARAMS, .NOISE_NV_RTHZ(0.0)) dut (
      .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .INP(inp), .VREF(vref),
      .CLK(clk), .PD(pd), .TM1(1'b0), .TM0(1'b0), .OUT(out), .READY(ready)
  );

  model_clock #(.PERIOD_NS(PERIOD_NS)) clock (.clk(clk));

  initial begin
    #20001 pd = 1'b0;
    #319999 signal = 0.0;
  end

  initial begin
    waves = $fopen("waves.txt", "w");
    $fwrite(waves, "time v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd\n");
    forever begin
      $fwrite(waves, "%.6e %.9e %.9e %.6e %.3f %.3f %.3f %.6e\n", $realtime * 1e-9, out, vref, signal,
              pd ? DVDD_V : 0.0, ready ? DVDD_V : 0.0, DVDD_V, dut.supply_ua * 1e-6);
      #20;
    end
  end

  initial begin
    #560000;
    $fclose(waves);
    $finish;
  end

endmodule
