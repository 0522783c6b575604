// ALNRAILREF: real-number model of the macro, for its wake-up, its supply transfer and its trim
// code. One module a block, each written as its equations; run under Verilator 5 (--binary).
//
// Time is discrete: every state moves once a clock edge, and one clock period is DT seconds of
// circuit time (1 ns; the testbenches clock it at 1 ns). Voltages are in volts, currents in
// amperes, times in seconds, temperature in degrees C.
//
// Every number of the circuit comes in through the parameter array p (indices in
// alnrailref_params), which the testbench reads from a file written by benches/model.tcl from
// block simulations at the same corner. The model holds no number of its own but DT and the
// trim formula's 0.8 and 0.4.
//
// The settling element of every block (alnrailref_settle) is a first-order lag whose rate is
// limited by a slew rate:  dy/dt = clamp((u - y) / tau, -sr, +sr), held at the block's power-down
// value while pd is high or until its start delay has passed. The bias currents ib1..4 are copies
// of the bandgap's core current, whose copy into the output resistor is vbg, so ib = ib_f vbg /
// vbg_f (twice ib_f while the start-up's injection drives vbg to twice its value). The blocks that
// they bias count their start delays and slew in time at the nominal ib: a delay td passes once
// the integral of ib / ib_f reaches td, and a slew rate sr runs at sr ib / ib_f.

`timescale 1ns / 1ps

package alnrailref_params;
  // pdctl
  localparam int T_PDCTL = 0;    // pd to pd_v delay (s)
  // bandgap: vbg after release, from the start-up's injection to the amplifier's hold; one set of
  // figures after a long power-down (_L) and one after 1 us (_S), and the start-up's re-arming
  localparam int BG_TD_L = 1;    // start delay of vbg (s)
  localparam int BG_SR_L = 2;    // vbg's rise while the start-up injects (V/s)
  localparam int BG_PEAK_L = 3;  // the level that the injection drives vbg to (V)
  localparam int BG_TPK_L = 4;   // the injector lets go, counted from the start (s)
  localparam int BG_SRF_L = 5;   // the amplifier's slew back to vbg_f (V/s)
  localparam int BG_TAU_L = 6;   // its time constant, with the RC on vbg (s)
  localparam int BG_TD_S = 7;
  localparam int BG_SR_S = 8;
  localparam int BG_PEAK_S = 9;
  localparam int BG_TPK_S = 10;
  localparam int BG_SRF_S = 11;
  localparam int BG_TAU_S = 12;
  localparam int BG_ARM_S = 13;  // how far 1 us of power-down re-arms the start-up (0..1): its
                                 // mirror gate's return toward its power-down level
  localparam int VBG_F = 14;     // vbg, settled (V)
  localparam int VH_TAU = 15;    // vbg_half: the filter from vbg to the idac's input (s)
  localparam int VH_F = 16;      // vbg_half, settled (V)
  localparam int BG_HDC = 17;    // dvbg/dvin at DC
  // core: the bias loop (vref = gain vbg, at most vin) and the slow loop (vset = vref - offset)
  localparam int REF_TD = 18;    // start delay, in time at the nominal bias current (s)
  localparam int REF_SR = 19;    // slew rate at the nominal bias current (V/s)
  localparam int REF_TAU = 20;
  localparam int REF_GAIN = 21;  // vref / vbg, settled (2.25 by the divider)
  localparam int SET_TD = 22;
  localparam int SET_SR = 23;
  localparam int SET_TAU = 24;
  localparam int SET_OFF = 25;   // vref - vset, settled: Vsg of the replica p3r (V)
  localparam int SET_HDC = 26;   // dvset/dvin at DC with vbg held
  // fastloop: x's slew, the rail's settling, its DC output and its supply transfer
  localparam int X_TD = 27;
  localparam int X_SR = 28;      // x's slew rate toward vss at the nominal Ib (V/s): Ib / Cx, boost
  localparam int X_TAU = 29;
  localparam int X_DROP0 = 30;   // vin - x, settled, at 0 mA (V): Vsg of p1
  localparam int X_DROP2 = 31;   // the same at 2 mA
  localparam int X_ON = 32;      // the share of x's way (vin - x over its settled drop) at which
                                 // p1 turns on and the rail starts to rise
  localparam int RAIL_TD = 33;   // the rail's start delay, counted from p1's turn-on (s)
  localparam int RAIL_SR = 34;   // the rail's slew rate (V/s)
  localparam int RAIL_TAU = 35;  // the rail's time constant (s)
  localparam int DV0 = 36;       // vreg - vset, settled, at 0 mA (V): Vsg of p3
  localparam int DV2 = 37;       // the same at 2 mA; (DV0 - DV2) / 2 mA is the output resistance
  localparam int H_DC0 = 38;     // dvreg/dvin at DC with vset held, 0 mA (signed)
  localparam int H_DC2 = 39;     // the same at 2 mA
  localparam int H_1M0 = 40;     // |dvreg/dvin| at 1 MHz with vset held, 0 mA
  localparam int H_1M2 = 41;     // the same at 2 mA
  // idac: the V-to-I amplifier's start, the mirror gate's slew, iref's settling and its value
  localparam int AMP_TD = 42;    // the amplifier's start, in time at the nominal bias current (s)
  localparam int PG_SR = 43;     // the mirror gate's slew from vreg at the nominal bias (V/s)
  localparam int PG_TAU = 44;
  localparam int PG_DROP = 45;   // vreg - pg, settled (V)
  localparam int PG_ON = 46;     // vreg - pg at which iref starts (V)
  localparam int I_TD = 47;      // iref's start delay, counted from PG_ON (s)
  localparam int I_SR = 48;      // iref's slew rate (A/s)
  localparam int I_TAU = 49;     // iref's time constant (s)
  localparam int I0_27 = 50;     // I0 at 27 C: iref at code 128 (A)
  localparam int I0_TC1 = 51;    // I0 (T) = I0_27 (1 + TC1 (T - 27) + TC2 (T - 27)^2)
  localparam int I0_TC2 = 52;
  localparam int VH_IDEAL = 53;  // the vbg_half at which I0 was found (V)
  localparam int VIN0 = 54;      // the supply at which the blocks were simulated (V)
  localparam int REF_SRD = 55;   // the bias loop's slew back down at the nominal bias (V/s): pbias's
                                 // return after p1b was driven fully on
  localparam int SET_KICK = 56;  // the share of a fast rail step that p3's gate capacitance puts on
                                 // vset before the slow loop answers
  localparam int HREG0 = 57;     // iref / iref(nominal rail) against the rail: NHREG points from
  localparam int NHREG = 13;     // HREG_V0 in steps of HREG_DV (the idac's headroom)
  localparam real HREG_V0 = 0.3;
  localparam real HREG_DV = 0.1;
  localparam int NP = HREG0 + NHREG;

  // The name of each parameter in the parameter file; "" for none.
  function automatic string name(int k);
    case (k)
      T_PDCTL: return "t_pdctl";
      BG_TD_L: return "bg_td_l";   BG_SR_L: return "bg_sr_l";   BG_PEAK_L: return "bg_peak_l";
      BG_TPK_L: return "bg_tpk_l"; BG_SRF_L: return "bg_srf_l"; BG_TAU_L: return "bg_tau_l";
      BG_TD_S: return "bg_td_s";   BG_SR_S: return "bg_sr_s";   BG_PEAK_S: return "bg_peak_s";
      BG_TPK_S: return "bg_tpk_s"; BG_SRF_S: return "bg_srf_s"; BG_TAU_S: return "bg_tau_s";
      BG_ARM_S: return "bg_arm_s"; VBG_F: return "vbg_f";
      VH_TAU: return "vh_tau";     VH_F: return "vh_f";         BG_HDC: return "bg_hdc";
      REF_TD: return "ref_td";     REF_SR: return "ref_sr";     REF_TAU: return "ref_tau";
      REF_GAIN: return "ref_gain";
      SET_TD: return "set_td";     SET_SR: return "set_sr";     SET_TAU: return "set_tau";
      SET_OFF: return "set_off";   SET_HDC: return "set_hdc";
      X_TD: return "x_td";         X_SR: return "x_sr";         X_TAU: return "x_tau";
      X_DROP0: return "x_drop0";   X_DROP2: return "x_drop2";   X_ON: return "x_on";
      RAIL_TD: return "rail_td";   RAIL_SR: return "rail_sr";   RAIL_TAU: return "rail_tau";
      DV0: return "dv0";           DV2: return "dv2";
      H_DC0: return "h_dc0";       H_DC2: return "h_dc2";       H_1M0: return "h_1m0";
      H_1M2: return "h_1m2";
      AMP_TD: return "amp_td";     PG_SR: return "pg_sr";       PG_TAU: return "pg_tau";
      PG_DROP: return "pg_drop";   PG_ON: return "pg_on";
      I_TD: return "i_td";         I_SR: return "i_sr";         I_TAU: return "i_tau";
      I0_27: return "i0_27";       I0_TC1: return "i0_tc1";     I0_TC2: return "i0_tc2";
      VH_IDEAL: return "vh_ideal"; VIN0: return "vin0";
      REF_SRD: return "ref_srd";   SET_KICK: return "set_kick";
      default: return (k >= HREG0 && k < NP) ? $sformatf("hreg%0d", k - HREG0) : "";
    endcase
  endfunction

  // Linear interpolation between the values at 0 and 2 mA of load (held beyond the ends).
  function automatic real by_load(real at0, real at2, real iload);
    real share;
    share = iload / 2e-3;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return at0 + (at2 - at0) * share;
  endfunction
endpackage


// The settling element: a first-order lag with time constant tau whose step is limited to a slew
// rate, sr rising and sr_dn falling, held at y_off while run is low; kick is added to it at each
// step while it runs (a charge that a neighbour couples in). The lag is discretised exactly
// (1 - exp(-DT/tau) of the distance a step), so that a step response reads 1 - exp(-t/tau) at
// every sample.
module alnrailref_settle #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic run,
  input  real  u,      // where the output is going
  input  real  y_off,  // its value while held
  input  real  tau,    // s
  input  real  sr,     // per s, rising
  input  real  sr_dn,  // per s, falling
  input  real  kick,   // added at each step
  output real  y
);
  real share, step;
  always_comb begin
    share = (tau > 0.0) ? 1.0 - $exp(-DT / tau) : 1.0;
    step = (u - y) * share;
    if (step > sr * DT) step = sr * DT;
    if (step < -sr_dn * DT) step = -sr_dn * DT;
  end
  always_ff @(posedge clk) begin
    if (!run) y <= y_off;
    else y <= y + step + kick;
  end
endmodule


// pdctl: pd reaches the blocks as pd_v after t_pdctl. t_run counts the time since pd_v fell (0 in
// power-down): the bandgap's start is read against it.
module alnrailref_pdctl #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd,
  input  real  p[alnrailref_params::NP],
  output logic pd_v,
  output real  t_run
);
  import alnrailref_params::*;
  real t_pd;      // time since pd last changed
  logic pd_last;
  logic running;  // kept as not pd_v, so that the model starts powered down
  assign pd_v = !running;
  always_ff @(posedge clk) begin
    pd_last <= pd;
    if (pd != pd_last) t_pd <= 0.0;
    else t_pd <= t_pd + DT;
    if (pd == pd_last && t_pd >= p[T_PDCTL]) running <= !pd;
    if (pd_v) t_run <= 0.0;
    else t_run <= t_run + DT;
  end
endmodule


// bandgap: after its start delay the start-up injects and drives vbg toward bg_peak (its rise
// slew bg_sr) until it lets go bg_tpk after the start; the amplifier then brings vbg back to vbg_f
// (slew bg_srf, time constant bg_tau: the loop with the RC on vbg), plus its supply transfer.
// vbg_half is the tap of the output resistor (vh_f / vbg_f of vbg) through the filter vh_tau. In
// power-down vbg is pulled to vss and the start-up re-arms: its readiness arm (0 running, 1 after a
// long power-down) returns toward 1 at the rate that makes it bg_arm_s after 1 us, and each start
// takes its figures between those after 1 us (_s) and after a long power-down (_l), in proportion
// to arm at the release. ib = vbg / vbg_f in units of its nominal current.
module alnrailref_bandgap #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  t_run,
  input  real  vin,
  input  real  p[alnrailref_params::NP],
  output real  vbg,
  output real  vbg_half,
  output real  ib    // the bias currents over their nominal value
);
  import alnrailref_params::*;
  real arm, arm_at_release, share, td, sr, peak, tpk, srf, tau, vbg_final, vbg_u, vbg_tau, vbg_sr;
  logic pd_last, injecting;
  // 1 us of power-down leaves arm = bg_arm_s: it returns as 1 - exp(-t / tau_arm).
  function automatic real blend(real at_long, real at_short, real s_);
    return at_short + (at_long - at_short) * s_;
  endfunction
  always_comb begin
    share = (p[BG_ARM_S] < 1.0) ? (arm_at_release - p[BG_ARM_S]) / (1.0 - p[BG_ARM_S]) : 1.0;
    if (share > 1.0) share = 1.0;
    if (share < 0.0) share = 0.0;
    td = blend(p[BG_TD_L], p[BG_TD_S], share);
    sr = blend(p[BG_SR_L], p[BG_SR_S], share);
    peak = blend(p[BG_PEAK_L], p[BG_PEAK_S], share);
    tpk = blend(p[BG_TPK_L], p[BG_TPK_S], share);
    srf = blend(p[BG_SRF_L], p[BG_SRF_S], share);
    tau = blend(p[BG_TAU_L], p[BG_TAU_S], share);
    vbg_final = p[VBG_F] + p[BG_HDC] * (vin - p[VIN0]);
    injecting = t_run < td + tpk;
    vbg_u = injecting ? peak : vbg_final;
    vbg_tau = injecting ? DT : tau;
    vbg_sr = injecting ? sr : srf;
    ib = (vbg > 0.0) ? vbg / p[VBG_F] : 0.0;
  end
  // The state is kept as 1 - arm, so that the model starts as after a long power-down.
  real unarmed;
  assign arm = 1.0 - unarmed;
  always_ff @(posedge clk) begin
    pd_last <= pd_v;
    if (!pd_v) unarmed <= 1.0;
    else if (p[BG_ARM_S] > 0.0 && p[BG_ARM_S] < 1.0)
      unarmed <= unarmed * $pow(1.0 - p[BG_ARM_S], DT / 1e-6);
    else unarmed <= 0.0;
    if (pd_last && !pd_v) arm_at_release <= arm;
  end
  alnrailref_settle #(DT) s_vbg (.clk, .run(!pd_v && t_run >= td), .u(vbg_u), .y_off(0.0),
    .tau(vbg_tau), .sr(vbg_sr), .sr_dn(vbg_sr), .kick(0.0), .y(vbg));
  alnrailref_settle #(DT) s_vh (.clk, .run(!pd_v), .u(vbg * p[VH_F] / p[VBG_F]), .y_off(0.0),
    .tau(p[VH_TAU]), .sr(1e12), .sr_dn(1e12), .kick(0.0), .y(vbg_half));
endmodule


// A start delay counted in time at the nominal bias current: ready once the integral of ib since
// the release reaches td; held at 0 while pd is high.
module alnrailref_start #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  ib,
  input  real  td,
  output logic ready
);
  real charge;
  always_ff @(posedge clk) begin
    if (pd_v) charge <= 0.0;
    else charge <= charge + ib * DT;
  end
  assign ready = !pd_v && charge >= td;
endmodule


// core, the bias loop: vref = ref_gain vbg (2.25, the 5:4 divider on p1b), settling with its own
// start, slew (pbias's boost) and time constant; vref is at most vin (p1b fully on), while the
// loop's own state (pbias on its capacitor) goes on past it and must come back before vref leaves
// vin. p3's gate capacitance to the rail puts set_kick of every rail step on vset, which the
// slow loop then takes back. The slow loop drives
// vset so that the replica's source repl meets vref: vset = vref - set_off (p3r's Vsg), plus its
// supply transfer, never below vss. Both are pulled to vss in power-down.
module alnrailref_core #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  vin,
  input  real  vbg,
  input  real  ib,
  input  real  vreg,
  input  real  p[alnrailref_params::NP],
  output real  vref,
  output real  vset
);
  import alnrailref_params::*;
  real drive, vset_target;  // drive: the bias loop's state, the vref it asks of p1b
  real vreg_last, kick;
  logic ref_ready, set_ready;
  always_ff @(posedge clk) vreg_last <= vreg;
  always_comb begin
    kick = p[SET_KICK] * (vreg - vreg_last);
    vref = (drive > vin) ? vin : drive;
    vset_target = vref - p[SET_OFF] + p[SET_HDC] * (vin - p[VIN0]);
    if (vset_target < 0.0) vset_target = 0.0;
  end
  alnrailref_start #(DT) st_ref (.clk, .pd_v, .ib, .td(p[REF_TD]), .ready(ref_ready));
  alnrailref_start #(DT) st_set (.clk, .pd_v, .ib, .td(p[SET_TD]), .ready(set_ready));
  alnrailref_settle #(DT) s_ref (.clk, .run(ref_ready), .u(p[REF_GAIN] * vbg), .y_off(0.0),
    .tau(p[REF_TAU]), .sr(p[REF_SR] * ib), .sr_dn(p[REF_SRD] * ib), .kick(0.0), .y(drive));
  alnrailref_settle #(DT) s_set (.clk, .run(set_ready), .u(vset_target), .y_off(0.0),
    .tau(p[SET_TAU]), .sr(p[SET_SR] * ib), .sr_dn(p[SET_SR] * ib), .kick(kick), .y(vset));
endmodule


// fastloop: once its bias has come, x leaves vin (where power-down held it) and slews (Ib / Cx,
// with the boost) toward vin - Vsg(p1) (x_drop at the load). The rail, pulled to vss in
// power-down, starts when p1 turns on, once x has gone the share x_on of its way
// (vin - x >= x_on x_drop), and settles on vset + Vsg(p3): vreg = vset + dv(iload), so that
// (dv0 - dv2) / 2 mA is the output resistance. The supply reaches the rail through the loop's
// transfer with vset held: h_dc at DC, and at 1 MHz |h_dc + j 2 pi f kd| = h_1m, where kd is the
// derivative term that the loop's falling gain leaves; both are linear in the load between 0 and
// 2 mA.
module alnrailref_fastloop #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  ib,
  input  real  vin,
  input  real  vset,
  input  real  iload,
  input  real  p[alnrailref_params::NP],
  output real  x,
  output real  vreg
);
  import alnrailref_params::*;
  localparam real F_RIPPLE = 1e6;
  localparam real TWO_PI = 6.283185307179586;
  real x_target, rail_target, h_dc, h_1m, kd, vin_last, dvin_dt, supply;
  real t_p1;             // time since p1 turned on
  logic x_ready, p1_on;
  real rail;             // the rail as the loop settles it; vreg adds the supply's share
  always_comb begin
    x_target = vin - by_load(p[X_DROP0], p[X_DROP2], iload);
    rail_target = vset + by_load(p[DV0], p[DV2], iload);
    h_dc = by_load(p[H_DC0], p[H_DC2], iload);
    h_1m = by_load(p[H_1M0], p[H_1M2], iload);
    kd = (h_1m * h_1m > h_dc * h_dc) ? $sqrt(h_1m * h_1m - h_dc * h_dc) / (TWO_PI * F_RIPPLE) : 0.0;
    supply = h_dc * (vin - p[VIN0]) + kd * dvin_dt;
    vreg = pd_v ? 0.0 : rail + supply;
  end
  always_ff @(posedge clk) begin
    vin_last <= vin;
    dvin_dt <= (vin - vin_last) / DT;
    if (pd_v) p1_on <= 1'b0;
    else if (vin - x >= p[X_ON] * by_load(p[X_DROP0], p[X_DROP2], iload)) p1_on <= 1'b1;
    if (!p1_on) t_p1 <= 0.0;
    else t_p1 <= t_p1 + DT;
  end
  alnrailref_start #(DT) st_x (.clk, .pd_v, .ib, .td(p[X_TD]), .ready(x_ready));
  alnrailref_settle #(DT) s_x (.clk, .run(x_ready), .u(x_target), .y_off(vin), .tau(p[X_TAU]),
    .sr(p[X_SR] * ib), .sr_dn(p[X_SR] * ib), .kick(0.0), .y(x));
  alnrailref_settle #(DT) s_rail (.clk, .run(p1_on && t_p1 >= p[RAIL_TD]), .u(rail_target),
    .y_off(0.0), .tau(p[RAIL_TAU]), .sr(p[RAIL_SR]), .sr_dn(p[RAIL_SR]), .kick(0.0), .y(rail));
endmodule


// idac: iref = I0 (0.8 + 0.4 code/256), I0 = I0_27 (1 + tc1 (T - 27) + tc2 (T - 27)^2) scaled by
// vbg_half over the vbg_half it was found at (the V-to-I amplifier forces vbg_half on R0), and by
// the rail's headroom hreg(vreg) (mirrors and output on the rail). Its wake: the amplifier, whose
// tail is a copy of ib, starts after amp_td; the mirror gate pg, which power-down held at vreg,
// slews down by pg_drop; iref starts once pg has fallen by pg_on and settles on its own lag. In
// power-down iref is 0 and pg returns to vreg.
module alnrailref_idac #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  ib,
  input  real  vreg,
  input  real  vbg_half,
  input  logic [7:0] code,
  input  real  temp,
  input  real  p[alnrailref_params::NP],
  output real  pg_drop,  // vreg - pg
  output real  iref
);
  import alnrailref_params::*;
  real i0, target, t_on, headroom;
  logic on, amp_ready;

  // hreg at the rail's voltage: linear between its points, held beyond them, never below 0.
  function automatic real hreg(input real p_[NP], input real v);
    real place, share, h;
    int k;
    place = (v - HREG_V0) / HREG_DV;
    if (place <= 0.0) h = p_[HREG0];
    else if (place >= real'(NHREG - 1)) h = p_[HREG0 + NHREG - 1];
    else begin
      k = int'($floor(place));
      share = place - real'(k);
      h = p_[HREG0 + k] + (p_[HREG0 + k + 1] - p_[HREG0 + k]) * share;
    end
    return (h < 0.0) ? 0.0 : h;
  endfunction

  always_comb begin
    i0 = p[I0_27] * (1.0 + p[I0_TC1] * (temp - 27.0) + p[I0_TC2] * (temp - 27.0) ** 2);
    headroom = hreg(p, vreg);
    target = i0 * (0.8 + 0.4 * real'(code) / 256.0) * (vbg_half / p[VH_IDEAL]) * headroom;
    if (target < 0.0) target = 0.0;
  end
  always_ff @(posedge clk) begin
    if (pd_v) on <= 1'b0;
    else if (pg_drop >= p[PG_ON]) on <= 1'b1;
    if (!on) t_on <= 0.0;
    else t_on <= t_on + DT;
  end
  alnrailref_start #(DT) st_amp (.clk, .pd_v, .ib, .td(p[AMP_TD]), .ready(amp_ready));
  alnrailref_settle #(DT) s_pg (.clk, .run(amp_ready), .u(p[PG_DROP]), .y_off(0.0),
    .tau(p[PG_TAU]), .sr(p[PG_SR] * ib), .sr_dn(p[PG_SR] * ib), .kick(0.0), .y(pg_drop));
  alnrailref_settle #(DT) s_iref (.clk, .run(on && t_on >= p[I_TD]), .u(target), .y_off(0.0),
    .tau(p[I_TAU]), .sr(p[I_SR]), .sr_dn(p[I_SR]), .kick(0.0), .y(iref));
endmodule


// The macro: the blocks wired as in netlist/alnrailref.spice.
module alnrailref #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd,
  input  real  vin,
  input  real  iload,
  input  logic [7:0] code,
  input  real  temp,
  input  real  p[alnrailref_params::NP],
  output real  vreg,
  output real  iref,
  // inner nets, for the tests
  output real  vbg,
  output real  vbg_half,
  output real  vref,
  output real  vset,
  output real  x,
  output real  pg_drop,
  output logic pd_v,
  output real  ib
);
  real t_run;
  alnrailref_pdctl #(DT) u_pdctl (.clk, .pd, .p, .pd_v, .t_run);
  alnrailref_bandgap #(DT) u_bg (.clk, .pd_v, .t_run, .vin, .p, .vbg, .vbg_half, .ib);
  alnrailref_core #(DT) u_core (.clk, .pd_v, .vin, .vbg, .ib, .vreg, .p, .vref, .vset);
  alnrailref_fastloop #(DT) u_fast (.clk, .pd_v, .ib, .vin, .vset, .iload, .p, .x, .vreg);
  alnrailref_idac #(DT) u_idac (.clk, .pd_v, .ib, .vreg, .vbg_half, .code, .temp, .p, .pg_drop,
    .iref);
endmodule
