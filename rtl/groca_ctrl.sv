`timescale 1ns / 1ps

// groca controller. While PD is high it parks the chopper, opens the input
// mux and holds READY low. Once PD falls the mux follows the TM pins, and the
// controller releases two CLK edges after the bias is good (bias_ok), and
// holds stage 2 at its operating point (amp_hold) until then. Once
// released it chops at CLK / 2, drives the
// input mux from the TM pins (in TM=10 alternating VREF and the divider tap
// every 128 CLK cycles with a one-cycle break) and raises READY 48 CLK cycles
// after release, after each TM change and after each TM=10 swap.
module groca_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic [1:0] tm,
    output logic       chop,
    output logic       sel_inp,
    output logic       sel_vref,
    output logic       sel_tap,
    output logic       div_en,
    output logic       amp_hold,
    output logic       ready
);

  localparam logic [6:0] SETTLE = 7'd48;

  logic       hold;
  logic [1:0] release_sync;
  logic       run;
  logic [1:0] handover;
  logic [1:0] tm_meta;
  logic [1:0] tm_sync;
  logic [1:0] mode;
  logic       change;
  logic       toggle;
  logic [6:0] count;
  logic [6:0] count_next;
  logic       half;
  logic       half_next;
  logic       gap;
  logic       chop_q;
  logic       sel_inp_q;
  logic       sel_vref_q;
  logic       sel_tap_q;
  logic       div_en_q;
  logic       ready_q;

  assign hold = pd | ~bias_ok;

  // reset synchroniser
  always_ff @(posedge clk or posedge hold)
    if (hold) release_sync <= 2'b00;
    else      release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // The registered selects are first loaded on the edge after release. The mux
  // is handed over to them one edge later still, once they are stable, so the
  // handover never opens it even for a flop's skew.
  always_ff @(posedge clk or negedge run)
    if (!run) handover <= 2'b00;
    else      handover <= {handover[0], 1'b1};

  // TM synchroniser, deliberately not reset
  always_ff @(posedge clk) begin
    tm_meta <= tm;
    tm_sync <= tm_meta;
  end

  // Until release the mode follows the synchronised pins, so a level set in
  // power-down is no change. After release a new mode is taken only once
  // ready_q is already low, so the READY gate never sees its equality rise
  // on the same edge as ready_q falls.
  assign change = tm_sync != mode;

  always_ff @(posedge clk or posedge hold)
    if (hold)                              mode <= 2'b00;
    else if (!run || (change && !ready_q)) mode <= tm_sync;

  assign toggle = mode == 2'b10;

  // sequence count, frozen once settled outside TM=10
  always_comb begin
    count_next = count;
    half_next  = half;
    if (change) begin
      count_next = '0;
      half_next  = 1'b0;
    end else if (toggle || !ready_q) begin
      count_next = count + 7'd1;
      if (&count) half_next = ~half;
    end
  end

  // count 0 is the break cycle with every select open
  assign gap = count_next == '0;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      chop_q     <= 1'b0;
      count      <= '0;
      half       <= 1'b0;
      sel_inp_q  <= 1'b0;
      sel_vref_q <= 1'b0;
      sel_tap_q  <= 1'b0;
      div_en_q   <= 1'b0;
      ready_q    <= 1'b0;
    end else begin
      chop_q     <= ~chop_q;
      count      <= count_next;
      half       <= half_next;
      sel_inp_q  <= !gap && (mode == 2'b00 || mode == 2'b11);
      sel_vref_q <= !gap && (mode == 2'b01 || (toggle && !half_next));
      sel_tap_q  <= !gap && toggle && half_next;
      div_en_q   <= toggle;
      if (change)      ready_q <= 1'b0;
      else if (toggle) ready_q <= count_next >= SETTLE;
      else             ready_q <= ready_q || count_next == SETTLE;
    end

  // The raw pins gate READY so that a tester never reads a stale high after
  // changing TM. tm to ready is at most three gate delays (xor2, nand3, nor2).
  assign ready = ready_q && tm == mode && !hold;

  // Outputs are also gated by the reset request, so they are low from time
  // zero, before the first edge of hold or clk reaches the flops.
  assign chop     = chop_q && !hold;
  assign amp_hold = hold || !run;
  assign sel_tap  = sel_tap_q && !hold;
  assign div_en   = div_en_q && !hold;

  // From PD falling until the handover the mux follows the raw pins, because an
  // open mux leaves the core's input floating while the bias starts and the core
  // then rails out1 and drags OUT to ground. TM=10 starts in VREF. The reset
  // request picks the raw pins at once, also before the first edge, when the
  // handover flops can still be unknown.
  assign sel_inp  = handover[1] && !hold ? sel_inp_q : !pd && (tm == 2'b00 || tm == 2'b11);
  assign sel_vref = handover[1] && !hold ? sel_vref_q : !pd && (tm == 2'b01 || tm == 2'b10);

endmodule
