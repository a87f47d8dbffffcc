`timescale 1ns / 1ps

// groca controller around the real-number model, self-checking
module logic_tb;

  localparam real    PERIOD_NS   = 1e9 / 240e3;
  localparam real    VREF_V      = 0.9;
  localparam real    SIGNAL_V    = 1e-3;
  localparam real    GAIN_V      = 0.1;         // OUT - VREF for a 1 mV input
  localparam integer SETTLE      = 48;
  localparam integer HALF        = 128;
  localparam integer BIAS_CYCLES = 16;          // PD falling to bias_ok, generous for any corner
  localparam integer WATCHDOG    = 3000;        // whole run, in CLK cycles
  localparam integer SAMPLES     = 400;         // OUT samples a chopper period

  localparam integer BIAS_OK   = 0;
  localparam integer AMP_HOLD  = 1;
  localparam integer READY_PIN = 2;

  real  avdd = 0.0;
  real  dvdd = 0.0;
  real  vss = 0.0;
  real  vref = VREF_V;
  real  inp;
  real  out;
  logic clk;
  logic pd = 1'b0;
  logic tm1 = 1'b0;
  logic tm0 = 1'b0;
  logic ready;

  assign inp = vref + SIGNAL_V;

  // The model's input noise is switched off because at a gain of 100 it moves the averaged OUT
  // by a few tenths of a mV, a good part of the 2 mV window of the gain check, and the result
  // would then hang on the seed rather than on the controller.
  groca #(.NOISE_NV_RTHZ(0.0)) dut (
      .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .INP(inp), .VREF(vref),
      .CLK(clk), .PD(pd), .TM1(tm1), .TM0(tm0), .OUT(out), .READY(ready)
  );

  // CLK rises 1 ns into each period. No edge of the run then meets one of the model's 20 ns
  // steps, on which bias_ok rises, so counting edges from bias_ok is never a race.
  model_clock #(.PERIOD_NS(PERIOD_NS)) clock (.clk(clk));

  // results
  integer checks = 0;
  integer failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s", $realtime / 1e3, what);
    end
  endtask

  // edge count and event records
  integer  edges = 0;
  realtime edge_time = 0;
  integer  bias_edge = 0;
  integer  release_edge = 0;
  integer  amp_hold_falls = 0;
  integer  amp_hold_rises = 0;
  integer  ready_rise_edge = 0;
  integer  ready_fall_edge = 0;
  integer  ready_rises = 0;
  realtime ready_fall_time = 0;

  always @(posedge clk) begin
    edges++;
    edge_time = $realtime;
  end

  always @(posedge dut.bias_ok) bias_edge = edges;

  always @(negedge dut.controller.amp_hold) begin
    release_edge = edges;
    amp_hold_falls++;
  end

  always @(posedge dut.controller.amp_hold) amp_hold_rises++;

  always @(posedge ready) begin
    ready_rise_edge = edges;
    ready_rises++;
  end

  always @(negedge ready) begin
    ready_fall_edge = edges;
    ready_fall_time = $realtime;
  end

  function automatic logic [2:0] selects();
    return {dut.controller.sel_inp, dut.controller.sel_vref, dut.controller.sel_tap};
  endfunction

  // TM table as {sel_inp, sel_vref, sel_tap}, half 1 being the tap half of TM=10
  function automatic logic [2:0] table_selects(input logic [1:0] mode, input bit half);
    case (mode)
      2'b01:   return 3'b010;
      2'b10:   return half ? 3'b001 : 3'b010;
      default: return 3'b100;
    endcase
  endfunction

  function automatic real table_input(input logic [1:0] mode, input bit half);
    case (mode)
      2'b01:   return vref;
      2'b10:   return half ? dut.tap : vref;
      default: return inp;
    endcase
  endfunction

  // Output pulses. Every change of an output is checked to be known, and, while glitch_watch
  // is set, to come at least one CLK period after its last one. A monitor that wakes to an
  // unchanged value has missed a zero-width pulse.
  bit          glitch_watch = 1'b1;
  realtime     change_time[0:6];
  logic  [6:0] last_value = 7'bx;

  initial for (int i = 0; i < 7; i++) change_time[i] = -1e9;

  function automatic string output_name(input integer index);
    case (index)
      0:       return "sel_inp";
      1:       return "sel_vref";
      2:       return "sel_tap";
      3:       return "chop";
      4:       return "amp_hold";
      5:       return "ready";
      default: return "div_en";
    endcase
  endfunction

  task automatic note_change(input integer index, input logic value);
    if ($realtime > 0) begin
      check(value === 1'b0 || value === 1'b1, $sformatf("%s is %b", output_name(index), value));
      if (glitch_watch)
        check($realtime - change_time[index] >= PERIOD_NS - 1.0 && value !== last_value[index],
              $sformatf("%s pulse of %.3f ns, expected no pulse shorter than one CLK period",
                        output_name(index), $realtime - change_time[index]));
    end
    change_time[index] = $realtime;
    last_value[index]  = value;
  endtask

  always @(dut.controller.sel_inp)  note_change(0, dut.controller.sel_inp);
  always @(dut.controller.sel_vref) note_change(1, dut.controller.sel_vref);
  always @(dut.controller.sel_tap)  note_change(2, dut.controller.sel_tap);
  always @(dut.controller.chop)     note_change(3, dut.controller.chop);
  always @(dut.controller.amp_hold) note_change(4, dut.controller.amp_hold);
  always @(ready)                   note_change(5, ready);
  always @(dut.controller.div_en)   note_change(6, dut.controller.div_en);

  // Input mux. The selects never overlap. Outside power-down the mux may open only for
  // gap_cycles CLK cycles: 1 in TM=10 (the break at each swap), 2 at a TM change (count 0 on the
  // edge that clears ready_q and again on the edge that loads the mode), 0 otherwise. Zero-width
  // openings are left to the pulse check above.
  integer  gap_cycles = 0;
  bit      open = 1'b0;
  bit      open_in_pd = 1'b0;
  integer  open_edge = 0;
  integer  close_edge = 0;
  realtime open_time = 0;

  always @(dut.controller.sel_inp or dut.controller.sel_vref or dut.controller.sel_tap) begin
    if ($realtime > 0)
      check((selects() & (selects() - 3'd1)) === 3'b000,
            $sformatf("mux selects overlap, {sel_inp, sel_vref, sel_tap} = %b", selects()));
    if (selects() === 3'b000 && !open) begin
      open       = 1'b1;
      open_in_pd = dut.power_down;
      open_edge  = edges;
      open_time  = $realtime;
    end else if (selects() !== 3'b000 && open) begin
      open       = 1'b0;
      close_edge = edges;
      if (!open_in_pd && $realtime > open_time)
        check(gap_cycles > 0 && close_edge - open_edge == gap_cycles,
              $sformatf("mux open for %0d CLK cycles from %.3f us, legal gap %0d cycles",
                        close_edge - open_edge, open_time / 1e3, gap_cycles));
    end
  end

  // Chopper, sampled 0.5 ns after each CLK edge: low while amp_hold is high and on the release
  // edge, then one transition on every edge. The counts are cleared and read by the cases.
  integer  chop_edges = 0;
  integer  chop_bad = 0;
  logic    chop_last = 1'b0;
  realtime chop_time = 0;

  always @(dut.controller.chop) chop_time = $realtime;

  always @(posedge clk) begin
    #0.5;
    if (dut.controller.amp_hold !== 1'b0 || edges == release_edge) begin
      if (dut.controller.chop !== 1'b0) chop_bad++;
    end else begin
      chop_edges++;
      if (dut.controller.chop === chop_last || chop_time != edge_time) chop_bad++;
    end
    chop_last = dut.controller.chop;
  end

  // helpers
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic probe(input integer which);
    case (which)
      BIAS_OK:  return dut.bias_ok;
      AMP_HOLD: return dut.controller.amp_hold;
      default:  return ready;
    endcase
  endfunction

  // Sample 1 ns after each CLK edge until the signal is at level, for at most bound edges
  task automatic wait_for(input integer which, input logic level, input integer bound, input string what,
                          output bit seen);
    for (int n = 0; n < bound && probe(which) !== level; n++) begin
      @(posedge clk);
      #1;
    end
    seen = probe(which) === level;
    check(seen, $sformatf("%s within %0d CLK cycles", what, bound));
  endtask

  task automatic wait_cycles(input integer cycles);
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  task automatic check_running(input logic [1:0] mode, input bit half, input string what);
    check(selects() === table_selects(mode, half),
          $sformatf("%s: {sel_inp, sel_vref, sel_tap} = %b, expected %b", what, selects(), table_selects(mode, half)));
    check(dut.controller.div_en === (mode == 2'b10),
          $sformatf("%s: div_en = %b, expected %b", what, dut.controller.div_en, mode == 2'b10));
    check(magnitude(dut.amp_in - table_input(mode, half)) < 1e-9,
          $sformatf("%s: amp_in = %.6f V, expected %.6f V", what, dut.amp_in, table_input(mode, half)));
  endtask

  // OUT averaged over four chopper periods from a rising chop edge, which cancels the ripple
  task automatic check_out(input real expected, input real tolerance, input string what);
    real sum;
    int  n;
    sum = 0.0;
    n   = 0;
    while (n < 4 && !(dut.controller.chop === 1'b1 && chop_time == edge_time)) begin
      @(posedge clk);
      #0.5;
      n++;
    end
    check(dut.controller.chop === 1'b1, {what, ": chop rising within 4 CLK cycles"});
    for (int i = 0; i < 4 * SAMPLES; i++) begin
      #(2.0 * PERIOD_NS / SAMPLES);
      sum += out;
    end
    sum /= 4 * SAMPLES;
    check(magnitude(sum - expected) <= tolerance,
          $sformatf("%s: OUT %.5f V averaged over 4 chopper periods, expected %.5f +- %.5f V",
                    what, sum, expected, tolerance));
  endtask

  task automatic power_down_for(input integer cycles);
    glitch_watch = 1'b0;
    @(posedge clk);
    #(PERIOD_NS / 2);
    pd = 1'b1;
    repeat (cycles) @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  // From hold falling: release on the second CLK edge after bias_ok rises, READY on the 48th edge
  // after release, so 50 edges from bias_ok to READY.
  task automatic release_sequence(input logic [1:0] mode, input string what, output bit done);
    integer falls;
    integer rises;
    integer readies;
    bit     seen;
    falls      = amp_hold_falls;
    rises      = amp_hold_rises;
    readies    = ready_rises;
    done       = 1'b0;
    chop_edges = 0;
    chop_bad   = 0;

    wait_for(BIAS_OK, 1'b1, BIAS_CYCLES, {what, ": bias_ok rising"}, seen);
    if (!seen) return;
    check(amp_hold_falls == falls && ready_rises == readies, {what, ": amp_hold high and READY low until bias_ok"});

    wait_for(AMP_HOLD, 1'b0, 4, {what, ": amp_hold falling"}, seen);
    if (!seen) return;
    check(release_edge - bias_edge == 2,
          $sformatf("%s: release %0d CLK edges after bias_ok, expected 2", what, release_edge - bias_edge));
    check(selects() === table_selects(mode, 0),
          $sformatf("%s: mux at release %b, expected %b from the TM pins", what, selects(), table_selects(mode, 0)));

    wait_for(READY_PIN, 1'b1, SETTLE + 4, {what, ": READY rising"}, seen);
    if (!seen) return;
    check(ready_rise_edge - bias_edge == 2 + SETTLE,
          $sformatf("%s: READY %0d CLK edges after bias_ok, expected %0d", what, ready_rise_edge - bias_edge, 2 + SETTLE));
    check(amp_hold_falls == falls + 1 && amp_hold_rises == rises && dut.controller.amp_hold === 1'b0,
          {what, ": amp_hold falls once, at release, and stays low"});
    check_running(mode, 0, what);
    check(chop_bad == 0 && chop_edges == edges - release_edge,
          $sformatf("%s: chop wrong on %0d CLK edges, toggled on %0d of the %0d edges after release",
                    what, chop_bad, chop_edges, edges - release_edge));
    done = 1'b1;
  endtask

  // PD falls offset after a CLK edge, or -offset before the next one
  task automatic wake(input logic [1:0] mode, input real offset, input string what, output bit done);
    power_down_for(4);
    {tm1, tm0} = mode;
    repeat (3) @(posedge clk);
    #(offset < 0 ? PERIOD_NS + offset : offset);
    gap_cycles   = mode == 2'b10;
    glitch_watch = 1'b1;
    pd           = 1'b0;
    #0.001;
    check(dut.controller.amp_hold === 1'b1 && ready === 1'b0 && dut.controller.chop === 1'b0,
          {what, ": amp_hold high, READY and chop low at PD falling"});
    check(selects() === table_selects(mode, 0),
          $sformatf("%s: mux at PD falling %b, expected %b", what, selects(), table_selects(mode, 0)));
    release_sequence(mode, what, done);
  endtask

  // cases
  task automatic power_up_case;
    bit held;
    bit done;
    held = 1'b1;
    #0.001;
    check(^{selects(), dut.controller.chop, dut.controller.amp_hold, dut.controller.div_en, ready} !== 1'bx,
          "power-up: controller outputs known at time 0");
    for (int step = 1; step <= 100; step++) begin
      #500;
      avdd = 1.8 * step / 100;
      dvdd = avdd;
      held &= dut.controller.amp_hold === 1'b1 && ready === 1'b0 && dut.controller.chop === 1'b0;
    end
    check(held, "power-up: controller held in reset during the supply ramp");
    check(dut.powered === 1'b1 && dut.power_down === 1'b0, "power-up: model powered after the ramp");
    release_sequence(2'b00, "power-up with PD low", done);
  endtask

  task automatic pd_fall_case(input logic [1:0] mode);
    bit    done;
    string what;
    what = $sformatf("PD falling in TM=%b", mode);
    wake(mode, PERIOD_NS / 4, what, done);
    if (!done) return;
    if (mode == 2'b00) check_out(VREF_V + GAIN_V, 0.02 * GAIN_V, {what, ", INP = VREF + 1 mV"});
    if (mode == 2'b01) check_out(VREF_V, 5e-3, what);
  endtask

  task automatic pd_edge_case(input real offset);
    bit    done;
    string side;
    side = offset < 0 ? "before" : "after";
    wake(2'b00, offset, $sformatf("PD falling %0.0f ns %s a CLK edge", magnitude(offset), side), done);
  endtask

  // TM=10 after release: each half lasts 128 CLK cycles, the swap edge is the break with every
  // select open, the new select closes one edge later and READY rises 48 edges after the swap.
  task automatic tm10_case;
    bit     seen;
    integer start;
    string  what;
    start = release_edge;
    for (int swap = 1; swap <= 2; swap++) begin
      what = $sformatf("TM=10 swap %0d", swap);
      wait_for(READY_PIN, 1'b0, HALF, {what, ": READY falling"}, seen);
      if (!seen) return;
      check(ready_fall_edge - start == HALF * swap && open_edge - start == HALF * swap,
            $sformatf("%s: READY falls %0d and the mux opens %0d CLK edges after release, expected %0d",
                      what, ready_fall_edge - start, open_edge - start, HALF * swap));
      wait_for(READY_PIN, 1'b1, SETTLE + 4, {what, ": READY rising"}, seen);
      if (!seen) return;
      check(close_edge - start == HALF * swap + 1,
            $sformatf("%s: mux closes %0d CLK edges after release, expected %0d", what, close_edge - start,
                      HALF * swap + 1));
      check(ready_rise_edge - start == HALF * swap + SETTLE,
            $sformatf("%s: READY %0d CLK edges after release, expected %0d", what, ready_rise_edge - start,
                      HALF * swap + SETTLE));
      check_running(2'b10, swap % 2, what);
      if (swap == 1) check_out(VREF_V - GAIN_V, 0.02 * GAIN_V, {what, ", tap half"});
    end
  endtask

  // A TM change is taken through the two-flop synchroniser (edges 1 and 2 after the pin change),
  // clears ready_q on edge 3 and loads the mode on edge 4, the first edge with ready_q low.
  // Edges 3 and 4 both give count 0, so the mux is open from edge 3 to edge 5, and READY rises
  // 48 edges after the mode is loaded, on edge 52.
  task automatic tm_change_case;
    logic [9:0] modes;
    logic [1:0] mode;
    bit         seen;
    integer     start;
    realtime    change;
    string      what;
    modes = {2'b00, 2'b11, 2'b00, 2'b10, 2'b01};
    for (int i = 0; i < 5; i++) begin
      mode = modes[2 * i +: 2];
      what = $sformatf("TM change to %b", mode);
      wait_cycles(10);
      #(PERIOD_NS / 2);
      check(ready === 1'b1, {what, ": READY high before the change"});
      gap_cycles = 2;
      start      = edges;
      change     = $realtime;
      {tm1, tm0} = mode;
      #100;
      check(ready === 1'b0 && ready_fall_time >= change,
            $sformatf("%s: READY low within 100 ns of the TM pins, fell after %.3f ns", what, ready_fall_time - change));
      wait_for(READY_PIN, 1'b1, 4 + SETTLE + 4, {what, ": READY rising"}, seen);
      if (!seen) return;
      check(ready_rise_edge - start == 4 + SETTLE,
            $sformatf("%s: READY %0d CLK edges after the change, expected %0d", what, ready_rise_edge - start,
                      4 + SETTLE));
      if (open_time > change)
        check(open_edge - start == 3 && close_edge - start == 5,
              $sformatf("%s: mux open from edge %0d to %0d after the change, expected 3 to 5", what,
                        open_edge - start, close_edge - start));
      else
        check(1'b0, {what, ": mux never open after the change, expected open from edge 3 to 5"});
      check_running(mode, 0, what);
      gap_cycles = mode == 2'b10;
    end
  endtask

  task automatic chop_case;
    bit done;
    power_down_for(2);
    chop_edges = 0;
    chop_bad   = 0;
    wait_cycles(8);
    check(chop_bad == 0 && dut.controller.chop === 1'b0, "chop low in power-down");
    wake(2'b00, PERIOD_NS / 4, "chop", done);
    if (!done) return;
    wait_cycles(64);
    check(chop_bad == 0 && chop_edges == edges - release_edge && chop_edges >= 64,
          $sformatf("chop: wrong on %0d CLK edges, toggled on %0d of the %0d edges after release", chop_bad,
                    chop_edges, edges - release_edge));
  endtask

  // Forcing bias_ok low with PD low hands the mux back to the TM pins at once, through the reset
  // request, so the select stays closed and the pulse check stays on
  task automatic bias_drop_case;
    integer readies;
    integer chops;
    bit     seen;
    bit     done;
    wait_cycles(4);
    #(PERIOD_NS / 2);
    check(ready === 1'b1, "bias_ok falling: READY high before");
    force dut.bias_ok = 1'b0;
    #0.001;
    check(ready === 1'b0 && dut.controller.amp_hold === 1'b1 && dut.controller.chop === 1'b0,
          "bias_ok falling: READY low, amp_hold high and chop low at once");
    readies = ready_rises;
    chops   = chop_edges;
    wait_cycles(10);
    check(ready_rises == readies && chop_edges == chops && chop_bad == 0 && dut.controller.amp_hold === 1'b1,
          "bias_ok low: READY low, chop stopped, amp_hold high");
    #(PERIOD_NS / 2);
    release dut.bias_ok;
    wait_for(BIAS_OK, 1'b1, 1, "bias_ok back", seen);
    if (!seen) return;
    release_sequence(2'b00, "after bias_ok falling", done);
  endtask

  task automatic pd_rise_case;
    real worst;
    bit  open_all;
    worst    = 0.0;
    open_all = 1'b1;
    wait_cycles(4);
    #(PERIOD_NS / 2);
    check(ready === 1'b1, "PD rising: READY high before");
    glitch_watch = 1'b0;
    pd = 1'b1;
    #0.001;
    check(ready === 1'b0 && dut.controller.amp_hold === 1'b1 && dut.controller.chop === 1'b0 && selects() === 3'b000,
          "PD rising: READY low, amp_hold high, chop low and mux open at once");
    #100;
    for (int i = 0; i < 200; i++) begin
      if (magnitude(out - vref) > worst) worst = magnitude(out - vref);
      open_all &= selects() === 3'b000;
      #100;
    end
    check(worst <= 1e-3, $sformatf("PD rising: OUT up to %.3f mV from VREF over 20 us, expected at most 1 mV", worst * 1e3));
    check(open_all, "PD rising: mux open over 20 us");
  endtask

  task automatic report;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    power_up_case();
    pd_fall_case(2'b00);
    pd_fall_case(2'b01);
    pd_fall_case(2'b10);
    tm10_case();
    pd_fall_case(2'b11);
    pd_edge_case(-1.0);
    pd_edge_case(1.0);
    tm_change_case();
    chop_case();
    bias_drop_case();
    pd_rise_case();
    report();
  end

  initial begin
    repeat (WATCHDOG) @(posedge clk);
    check(1'b0, $sformatf("run not finished within %0d CLK cycles", WATCHDOG));
    report();
  end

endmodule
