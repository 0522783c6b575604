// ALNRAILREF logic bench: the trim search (rtl/trimsearch.sv) deciding on a model of the iref pin
// built on the real-number model's idac (model/alnrailref.sv), under Verilator 5 (--binary).
//
//   Vtb_logic_bench +seed=N +searches=N [+tclk_ns=NS]   (NS even: 1000 unless given)
//
// Each search draws, from the seed, a point of the spreads below, starts the pin at a random
// voltage, raises srch at a random clock phase, and, one search in three, pulses pd for 1 to 20 us
// at a random time in the search (design review, finding R4.12). It prints one line a search,
//
//   search K I0_27 TEMP ISINK THRESHOLD V0 PD_AT PD_LEN CODE BEST DONE_CLOCKS RESET_ERRORS HELD
//
// (amperes, C, volts, us; PD_AT -1 when there is no pulse), where CODE is the code found, BEST
// the code whose current is nearest the user's sink, DONE_CLOCKS the time from the last release
// (srch rising or pd falling) to done in clock periods, RESET_ERRORS the clock edges at which
// done or tcode was not 0 while srch was 0 or pd 1, and HELD 1 when done and tcode stayed put for
// 64 clocks after done. First comes one line "bench WAKE_CLOCKS SETTLE_CLOCKS TCLK_NS" (the
// logic's counts, read from the instance), and last "end N". benches/logic_bench.tcl judges them.
//
// The pin (architecture, section 7; finding R4.8), stepped every DT = 10 ns of circuit time:
//   C dv/dt = I_idac(code) - I_half - I_sink(v) - I_diode(v),   v >= 0
// - I_idac: the model's idac (alnrailref_idac, the tt fit of benches/model.tcl) at the drawn
//   resistor point and temperature, with its bias and rail ideal (ib 1, vreg 1.35 V, vbg_half at
//   the value I0 was found at), its code the logic's tcode; it holds its current up to
//   vreg - 0.55 V and falls linearly to 0 at vreg.
// - I_half: the design's rounding offset, which is not in the logic, so this bench models it: a
//   unit of half the LSB's weight in the idac's fixed part, steered off the pin while srch is 1,
//   so that each trial compares I(code) - LSB/2 with the sink and the search ends on the code
//   nearest the sink: I_idac (0.4 / 512) / (0.8 + 0.4 code / 256) while srch is 1.
// - I_sink: the user's current, 15 uA within +-2 %, held down to 0.15 V (below the comparator's
//   threshold at any offset), falling linearly to 0 at 0 V below that.
// - I_diode: the consumer's diode-connected nfet that stays on the pin, exponential through the
//   design review's figures at ff, 125 C (10 nA at 0.30 V, 75 nA at 0.40 V, 470 nA at 0.50 V), at
//   every point: the most it takes.
// - C = 5 pF: the idac's output, the comparator's input and the user's wire (section 7).
// The comparator: cmp = 1 while v is below 0.22 V plus an offset within +-25 mV (some 20 mV at
// 3 sigma in section 7), so that its threshold stays at or below 0.25 V; 1 while pd is 1 (an
// unpowered pin reads short, the worst case). pd powers the idac down (iref 0) and wakes it by
// the model's own start (amplifier, mirror gate, iref's lag).
//
// Spreads: I0 at 27 C uniform between the model's fits at ss_cold (high resistors) and ff_hot
// (low resistors), the resistor corners; temperature -40, 27 or 125 C; the user's sink 15 uA
// within +-2 %; the comparator's offset within +-25 mV; the pin's start within 0 to 0.6 V.
// Typed-in figures: model.params of `signoff sim signoff/alnrailref.toml model --corner tt|ss_cold|
// ff_hot -j 2` (2026-12-25, the model of commit ac47d49).

`timescale 1ns / 1ps

module tb_logic_bench;
  import alnrailref_params::*;
  localparam real DT = 10e-9;         // the model's step (s)
  localparam real C_PIN = 5e-12;
  localparam real VREG = 1.35;
  localparam real COMPLIANCE = 0.55;  // the idac holds its current up to vreg - 0.55 V
  localparam real I_SINK = 15e-6;
  localparam real SINK_SPREAD = 0.02;
  localparam real SINK_KNEE = 0.15;
  localparam real THRESHOLD = 0.22;
  localparam real OFFSET = 25e-3;
  localparam real I0_SS = 1.32066e-05;  // I0 at 27 C, model fit at ss_cold (high resistors)
  localparam real I0_FF = 1.72331e-05;  // and at ff_hot (low resistors)
  localparam int HELD_CLOCKS = 64;

  // --- a seeded generator (xorshift64*), the same draws under any simulator
  longint unsigned rng;
  function automatic real uniform();  // in [0, 1)
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    return real'((rng * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
  endfunction

  // --- the model clock and the logic's clock
  logic mclk;
  initial mclk = 1'b0;
  always #5 mclk = ~mclk;
  real tclk_ns;
  logic clk = 1'b0;
  // its half period is set at run time (+tclk_ns)
  /* verilator lint_off ZERODLY */
  initial begin
    #2.5;
    forever #(tclk_ns / 2.0) clk = ~clk;
  end
  /* verilator lint_on ZERODLY */

  // --- the logic
  logic srch = 1'b0, pd = 1'b0, cmp;
  logic done;
  logic [7:0] tcode;
  trimsearch dut (.clk, .srch, .pd, .cmp, .done, .tcode);

  // --- the idac (the model's), its parameters set from the tt fit
  real p[NP];
  real temp, iref, pg_drop;
  alnrailref_idac #(DT) idac (.clk(mclk), .pd_v(pd), .ib(1.0), .vreg(VREG), .vbg_half(0.3),
    .code(tcode), .temp, .p, .pg_drop, .iref);
  localparam real HREG_TT[NHREG] = '{2.30749983e-05, 0.000376813076, 0.00479078496,
    0.0408628506, 0.188942625, 0.485233739, 0.792540526, 0.94713123, 0.987939732, 0.997275846,
    0.99938118, 1.00032286, 1.00098204};
  initial begin
    foreach (p[k]) p[k] = 0.0;
    p[VIN0] = 1.8;
    p[VH_IDEAL] = 0.3;
    p[AMP_TD] = 1.03805702e-06;
    p[PG_SR] = 603500.542;
    p[PG_TAU] = 2.98005213e-07;
    p[PG_DROP] = 0.498892972;
    p[PG_ON] = 0.348696508;
    p[I_TD] = 4.24209202e-09;
    p[I_SR] = 29.8350363;
    p[I_TAU] = 5.00001332e-07;
    p[I0_27] = 1.4867e-05;
    p[I0_TC1] = -0.00045194527;
    p[I0_TC2] = -4.70162864e-07;
    for (int k = 0; k < NHREG; k++) p[HREG0 + k] = HREG_TT[k];
  end

  // --- the pin
  real v, isink, threshold, i_half, i_idac, i_diode, i_sink;
  localparam real LN_7_5 = 2.0149030205422647;    // ln(75 / 10)
  localparam real LN_6_27 = 1.8352445811677938;   // ln(470 / 75)
  function automatic real diode(real vp);
    // exponential through 10 nA at 0.30 V, 75 nA at 0.40 V, 470 nA at 0.50 V, each piece's slope
    // held beyond its end
    if (vp < 0.4) return 10e-9 * $exp(LN_7_5 * (vp - 0.3) / 0.1);
    return 75e-9 * $exp(LN_6_27 * (vp - 0.4) / 0.1);
  endfunction
  always_comb begin
    i_idac = iref;
    if (v > VREG - COMPLIANCE) i_idac = iref * (VREG - v) / COMPLIANCE;
    if (i_idac < 0.0) i_idac = 0.0;
    i_half = srch ? i_idac * (0.4 / 512.0) / (0.8 + 0.4 * real'(tcode) / 256.0) : 0.0;
    i_sink = (v >= SINK_KNEE) ? isink : isink * v / SINK_KNEE;
    i_diode = diode(v);
    cmp = pd || v < threshold;
  end
  // explicit Euler: the fastest pole (the diode at its largest current, or the sink below its
  // knee, on 5 pF) has a time constant of some 40 ns, four steps
  real v_next, v_start;
  logic place;  // the bench puts the pin at v_start
  assign v_next = v + (i_idac - i_half - i_sink - i_diode) * DT / C_PIN;
  always_ff @(posedge mclk) begin
    if (place) v <= v_start;
    else v <= (v_next < 0.0) ? 0.0 : v_next;
  end

  // --- reset checks: at every model step, done and tcode are 0 while srch is 0 or pd is 1
  int reset_errors;
  // (a count that the bench clears before each search: blocking, written here and there)
  /* verilator lint_off BLKSEQ */
  always @(posedge mclk) if ((!srch || pd) && (done || tcode != 8'h00)) reset_errors++;
  /* verilator lint_on BLKSEQ */

  task automatic fail(string message);
    $display("logic_bench: %s", message);
    $fatal(1, message);
  endtask

  // Circuit time in us.
  function automatic real now_us();
    return $realtime / 1000.0;
  endfunction

  initial begin
    longint unsigned seed;
    int searches, code, best, held, k;
    real t_release, t_done, done_clocks, pd_at, pd_len, v0, t_limit, i_code, found_share, ideal;
    logic [7:0] code_done;
    logic pulse_done;
    if (!$value$plusargs("seed=%d", seed)) fail("no +seed=N");
    if (!$value$plusargs("searches=%d", searches)) fail("no +searches=N");
    if (!$value$plusargs("tclk_ns=%f", tclk_ns)) tclk_ns = 1000.0;
    if (searches < 1) fail("+searches must be at least 1");
    if (tclk_ns < 20.0) fail("+tclk_ns must be at least 20");
    // the clock's edges at half nanoseconds, between the model's steps (whole nanoseconds)
    if (tclk_ns / 2.0 != $floor(tclk_ns / 2.0)) fail("+tclk_ns must be an even number of ns");
    rng = seed * 64'h9E3779B97F4A7C15 + 64'd1;
    for (k = 0; k < 8; k++) void'(uniform());
    place = 1'b1;
    v_start = 0.0;
    isink = I_SINK;
    threshold = THRESHOLD;
    temp = 27.0;
    $display("bench %0d %0d %0.3f", dut.WAKE_CLOCKS, dut.SETTLE_CLOCKS, tclk_ns);
    for (k = 0; k < searches; k++) begin
      // the point
      p[I0_27] = I0_SS + (I0_FF - I0_SS) * uniform();
      temp = (uniform() < 1.0 / 3.0) ? -40.0 : 27.0;
      if (temp == 27.0 && uniform() < 0.5) temp = 125.0;
      isink = I_SINK * (1.0 + SINK_SPREAD * (2.0 * uniform() - 1.0));
      threshold = THRESHOLD + OFFSET * (2.0 * uniform() - 1.0);
      v0 = 0.6 * uniform();
      pd_at = -1.0;
      pd_len = 0.0;
      if (uniform() < 1.0 / 3.0) begin
        pd_at = 0.95 * uniform() * (2.0 + real'(dut.WAKE_CLOCKS + 8 * dut.SETTLE_CLOCKS)) * tclk_ns
          / 1000.0;
        pd_len = 1.0 + 19.0 * uniform();
      end
      reset_errors = 0;
      // srch low for a few clocks, the pin at its start; then srch rises at a random phase
      repeat (4 + int'(uniform() * tclk_ns / 10.0)) @(negedge mclk);
      v_start = v0;
      place = 1'b1;
      @(negedge mclk);
      place = 1'b0;
      @(negedge mclk);
      srch = 1'b1;
      t_release = now_us();
      pulse_done = (pd_at < 0.0);
      t_limit = t_release + 2.0 * (2.0 + real'(dut.WAKE_CLOCKS + 8 * dut.SETTLE_CLOCKS)) * tclk_ns
        / 1000.0 + pd_len;
      while (!done && now_us() < t_limit) begin
        @(negedge mclk);
        if (!pulse_done && now_us() >= t_release + pd_at && !pd) begin
          pd = 1'b1;
        end else if (pd && now_us() >= t_release + pd_at + pd_len) begin
          pd = 1'b0;
          pulse_done = 1'b1;
          t_release = now_us();
        end
      end
      if (pd) begin
        pd = 1'b0;
      end
      t_done = now_us();
      done_clocks = done ? (t_done - t_release) * 1000.0 / tclk_ns : -1.0;
      code = int'(tcode);
      code_done = tcode;
      // held: done and the code stay put while srch stays 1
      held = done ? 1 : 0;
      repeat (HELD_CLOCKS) begin
        @(posedge clk);
        if (!done || tcode != code_done) held = 0;
      end
      // the best code, from the idac's settled current at the code found (its current is
      // linear in the code: I(c) = I0 (0.8 + 0.4 c / 256))
      i_code = iref;
      found_share = 0.8 + 0.4 * real'(code) / 256.0;
      ideal = (isink / i_code * found_share - 0.8) * 640.0;
      best = int'($floor(ideal + 0.5));
      if (best < 0) best = 0;
      if (best > 255) best = 255;
      srch = 1'b0;
      repeat (4) @(negedge mclk);
      $display("search %0d %.6e %.1f %.6e %.4f %.4f %.3f %.3f %0d %0d %.3f %0d %0d", k, p[I0_27],
        temp, isink, threshold, v0, pd_at, pd_len, code, best, done_clocks, reset_errors, held);
    end
    $display("end %0d", searches);
    $finish;
  end
endmodule
