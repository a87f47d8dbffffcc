`timescale 1ns / 1ps

// groca real-number model for SoC simulations. The settled output is
// VREF + GAIN (amp_in - VREF + offset + noise), and OUT approaches it through the
// chopped loop's single pole, limited by the output's slew rate and swing, with
// the chopper ripple on top. The real controller sequences it: while it holds
// the amplifier (power-down, bias start-up, until release) OUT sits at VREF, and
// at release OUT starts settling as the transistor loop does. The defaults are the
// parameters at tt, and benches/model.py writes them for each corner from block runs.
module groca #(
    parameter real    GAIN            = 99.95,   // closed loop, V/V
    parameter real    TAU_US          = 17.39,   // chopped loop's settling time constant
    parameter real    RELEASE_LEAD_US = 0.27,    // start of the settling before release (< 0: after)
    parameter real    SLEW_V_PER_US   = 0.208,
    parameter real    OUT_MIN_V       = 0.003,
    parameter real    OUT_MAX_V       = 1.796,
    parameter real    OFFSET_UV       = -15.3,   // residual input offset
    parameter real    RIPPLE_MVPP     = 4.56,    // at the chopper frequency, CLK / 2
    parameter real    NOISE_NV_RTHZ   = 33.76,   // input density, white in the band
    parameter real    BIAS_OK_US      = 16.19,   // PD falling to bias_ok
    parameter real    TAP_RATIO       = 1.0 / 900.0,
    parameter real    SUPPLY_MIN_V    = 1.62,
    parameter real    RUN_UA          = 35.09,
    parameter real    POWERDOWN_NA    = 0.22,
    parameter integer SEED            = 1,
    parameter real    STEP_NS         = 20.0,
    parameter real    NOISE_STEP_NS   = 2000.0
) (
    input  real  AVDD,
    input  real  DVDD,
    input  real  VSS,
    input  real  INP,
    input  real  VREF,
    input  logic CLK,
    input  logic PD,
    input  logic TM1,
    input  logic TM0,
    output real  OUT,
    output logic READY
);

  // controller outputs
  logic chop;
  logic sel_inp;
  logic sel_vref;
  logic sel_tap;
  logic div_en;
  logic amp_hold;

  logic      powered;
  logic      power_down;
  logic      bias_ok = 1'b0;
  realtime   pd_fall;
  realtime   chop_edge;
  realtime   release_time;
  real       amp_in;
  real       tap;
  real       target;
  real       pole;
  real       slewed;
  realtime   chop_half;
  logic      released = 1'b0;
  logic      chopping = 1'b0;
  real       noise;
  real       ripple;
  real       supply_ua;
  integer    seed = SEED;

  // Supplies and power-down. A supply below its range is taken as power-down,
  // since the bias and the controller are then unpowered.
  assign powered    = AVDD - VSS >= SUPPLY_MIN_V && DVDD - VSS >= SUPPLY_MIN_V;
  assign power_down = PD !== 1'b0 || !powered;

  groca_ctrl controller (
      .clk     (CLK),
      .pd      (power_down),
      .bias_ok (bias_ok),
      .tm      ({TM1, TM0}),
      .chop    (chop),
      .sel_inp (sel_inp),
      .sel_vref(sel_vref),
      .sel_tap (sel_tap),
      .div_en  (div_en),
      .amp_hold(amp_hold),
      .ready   (READY)
  );

  // bias start-up
  initial pd_fall = 0;
  always @(negedge power_down) pd_fall = $realtime;
  always @(posedge power_down) bias_ok = 1'b0;
  always #(STEP_NS) if (!power_down && $realtime - pd_fall >= BIAS_OK_US * 1e3) bias_ok = 1'b1;

  // input mux and test divider; with every switch open amp_in keeps its charge
  assign tap = div_en ? VREF * (1.0 - TAP_RATIO) : VREF;
  initial amp_in = 0.0;
  always #(STEP_NS)
    if (sel_inp)       amp_in = INP;
    else if (sel_vref) amp_in = VREF;
    else if (sel_tap)  amp_in = tap;

  // Seeded input noise, held for NOISE_STEP_NS, so its density is flat up to
  // 1 / (2 NOISE_STEP_NS), far above the loop's bandwidth.
  initial noise = 0.0;
  always #(NOISE_STEP_NS)
    noise = NOISE_NV_RTHZ * 1e-9 * $sqrt(1e9 / (2.0 * NOISE_STEP_NS))
          * $dist_normal(seed, 0, 1000000) / 1.0e6;

  // Chopper ripple, a triangle in phase with chop from the first chop edge after
  // release on
  initial begin
    chop_edge = 0;
    chop_half = 1e9 / 240e3;
  end
  always @(chop) begin
    if (chopping) chop_half = $realtime - chop_edge;
    chop_edge = $realtime;
    chopping  = !amp_hold;
  end

  // Release: the settling that the transistor loop shows, extrapolated back from
  // its tail, starts RELEASE_LEAD_US before release, so OUT is preloaded part of
  // the way. A negative lead holds OUT at VREF for that long after release.
  initial release_time = 0;
  always @(negedge amp_hold) release_time = $realtime;

  // output stage: the loop's pole, then the slew limit
  initial begin
    pole = 0.0;
    slewed = 0.0;
  end
  always #(STEP_NS) begin
    target = VREF + GAIN * (amp_in - VREF + OFFSET_UV * 1e-6 + noise);
    ripple = 0.0;
    if (!powered) begin
      pole     = VSS;
      slewed   = VSS;
      released = 1'b0;
    end else if (amp_hold) begin
      pole     = VREF;
      slewed   = VREF;
      released = 1'b0;
      chopping = 1'b0;
    end else begin
      if (!released && $realtime - release_time >= -RELEASE_LEAD_US * 1e3) begin
        released  = 1'b1;
        if (RELEASE_LEAD_US > 0.0) pole = VREF + (target - VREF) * (1.0 - $exp(-RELEASE_LEAD_US / TAU_US));
      end
      if (released) pole = pole + (target - pole) * (1.0 - $exp(-STEP_NS * 1e-3 / TAU_US));
      if (pole > OUT_MAX_V) pole = OUT_MAX_V;
      if (pole < OUT_MIN_V) pole = OUT_MIN_V;
      slewed = slewed + clip(pole - slewed, SLEW_V_PER_US * STEP_NS * 1e-3);
      if (chopping)
        ripple = RIPPLE_MVPP * 1e-3 * (chop ? 1.0 : -1.0) * (($realtime - chop_edge) / chop_half - 0.5);
    end
    OUT = slewed + ripple;
  end

  function automatic real clip(input real value, input real limit);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  // supply current, for power estimates
  always @* supply_ua = !powered || power_down ? POWERDOWN_NA * 1e-3 : RUN_UA;

endmodule
