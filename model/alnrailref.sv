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
// limited by a slew rate:  dy/dt = clamp((u - y) / tau, -sr, +sr), started after a start delay td
// that counts from pd's release, and held at the block's power-down value while pd is high.

`timescale 1ns / 1ps

package alnrailref_params;
  // pdctl
  localparam int T_PDCTL = 0;    // pd to pd_v delay (s)
  // bandgap: vbg and vbg_half after release, the bias currents' start, vin to vbg at DC
  localparam int BG_TD = 1;      // start delay of vbg (s)
  localparam int BG_SR = 2;      // slew rate of vbg (V/s)
  localparam int BG_TAU = 3;     // time constant of vbg's settling, the RC on vbg (s)
  localparam int VBG_F = 4;      // vbg, settled (V)
  localparam int VH_TD = 5;      // vbg_half: start delay (s)
  localparam int VH_SR = 6;      // vbg_half: slew rate (V/s)
  localparam int VH_TAU = 7;     // vbg_half: time constant, the filter that vbg_half sees (s)
  localparam int VH_F = 8;       // vbg_half, settled (V)
  localparam int IB_TD = 9;      // the bias currents ib1..4 reach half their value (s)
  localparam int BG_HDC = 10;    // dvbg/dvin at DC
  // core: the bias loop (vref = gain vbg) and the slow loop (vset = vref - offset)
  localparam int REF_TD = 11;
  localparam int REF_SR = 12;
  localparam int REF_TAU = 13;
  localparam int REF_GAIN = 14;  // vref / vbg, settled (2.25 by the divider)
  localparam int SET_TD = 15;
  localparam int SET_SR = 16;
  localparam int SET_TAU = 17;
  localparam int SET_OFF = 18;   // vref - vset, settled: Vsg of the replica p3r (V)
  localparam int SET_HDC = 19;   // dvset/dvin at DC with vbg held
  // fastloop: x's slew, the rail's settling, its DC output and its supply transfer
  localparam int X_TD = 20;
  localparam int X_SR = 21;      // x's slew rate toward vss (V/s): Ib / Cx and the boost
  localparam int X_TAU = 22;
  localparam int X_DROP0 = 23;   // vin - x, settled, at 0 mA (V): Vsg of p1
  localparam int X_DROP2 = 24;   // the same at 2 mA
  localparam int X_ON = 25;      // vin - x at which the rail starts to rise (V)
  localparam int RAIL_TD = 26;   // the rail's start delay, counted from x_on (s)
  localparam int RAIL_SR = 27;   // the rail's slew rate (V/s)
  localparam int RAIL_TAU = 28;  // the rail's time constant (s)
  localparam int DV0 = 29;       // vreg - vset, settled, at 0 mA (V): Vsg of p3
  localparam int DV2 = 30;       // the same at 2 mA; (DV0 - DV2) / 2 mA is the output resistance
  localparam int H_DC0 = 31;     // dvreg/dvin at DC with vset held, 0 mA (signed)
  localparam int H_DC2 = 32;     // the same at 2 mA
  localparam int H_1M0 = 33;     // |dvreg/dvin| at 1 MHz with vset held, 0 mA
  localparam int H_1M2 = 34;     // the same at 2 mA
  // idac: the V-to-I amplifier's start, the mirror gate's slew, iref's settling and its value
  localparam int AMP_TD = 35;    // the amplifier's start, counted from the bias current (s)
  localparam int PG_SR = 36;     // the mirror gate's slew from vreg (V/s)
  localparam int PG_TAU = 37;
  localparam int PG_DROP = 38;   // vreg - pg, settled (V)
  localparam int PG_ON = 39;     // vreg - pg at which iref starts (V)
  localparam int I_TD = 40;      // iref's start delay, counted from PG_ON (s)
  localparam int I_SR = 41;      // iref's slew rate (A/s)
  localparam int I_TAU = 42;     // iref's time constant (s)
  localparam int I0_27 = 43;     // I0 at 27 C: iref at code 128 (A)
  localparam int I0_TC1 = 44;    // I0 (T) = I0_27 (1 + TC1 (T - 27) + TC2 (T - 27)^2)
  localparam int I0_TC2 = 45;
  localparam int VH_IDEAL = 46;  // the vbg_half at which I0 was found (V)
  localparam int VIN0 = 47;      // the supply at which the blocks were simulated (V)
  localparam int HREG0 = 48;     // iref / iref(nominal rail) against the rail: NHREG points from
  localparam int NHREG = 13;     // HREG_V0 in steps of HREG_DV (the idac's headroom)
  localparam real HREG_V0 = 0.3;
  localparam real HREG_DV = 0.1;
  localparam int NP = HREG0 + NHREG;

  // The name of each parameter in the parameter file; "" for none.
  function automatic string name(int k);
    case (k)
      T_PDCTL: return "t_pdctl";
      BG_TD: return "bg_td";       BG_SR: return "bg_sr";       BG_TAU: return "bg_tau";
      VBG_F: return "vbg_f";
      VH_TD: return "vh_td";       VH_SR: return "vh_sr";       VH_TAU: return "vh_tau";
      VH_F: return "vh_f";         IB_TD: return "ib_td";       BG_HDC: return "bg_hdc";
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
// rate sr, held at y_off while run is low. The lag is discretised exactly (1 - exp(-DT/tau) of the
// distance a step), so that a step response reads 1 - exp(-t/tau) at every sample.
module alnrailref_settle #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic run,
  input  real  u,      // where the output is going
  input  real  y_off,  // its value while held
  input  real  tau,    // s
  input  real  sr,     // per s
  output real  y
);
  real share, step, limit;
  always_comb begin
    share = (tau > 0.0) ? 1.0 - $exp(-DT / tau) : 1.0;
    limit = sr * DT;
    step = (u - y) * share;
    if (step > limit) step = limit;
    if (step < -limit) step = -limit;
  end
  always_ff @(posedge clk) begin
    if (!run) y <= y_off;
    else y <= y + step;
  end
endmodule


// pdctl: pd reaches the blocks as pd_v after t_pdctl. t_run counts the time since pd_v fell (0 in
// power-down): every block's start delay is read against it.
module alnrailref_pdctl #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd,
  input  real  p[alnrailref_params::NP],
  output logic pd_v,
  output real  t_run
);
  import alnrailref_params::*;
  real t_pd;  // time since pd last changed
  logic pd_last;
  always_ff @(posedge clk) begin
    pd_last <= pd;
    if (pd != pd_last) t_pd <= 0.0;
    else t_pd <= t_pd + DT;
    if (pd == pd_last && t_pd >= p[T_PDCTL]) pd_v <= pd;
    if (pd_v) t_run <= 0.0;
    else t_run <= t_run + DT;
  end
endmodule


// bandgap: after the start delay bg_td (the start-up's injection and the amplifier's hand-over),
// vbg slews and settles on its RC to vbg_f (plus its supply transfer); vbg_half is the tap of the
// output resistor, which reaches the idac through its own filter. ib_on marks the bias currents.
// In power-down vbg and vbg_half are pulled to vss and the start-up re-arms: every start is the
// first one.
module alnrailref_bandgap #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  t_run,
  input  real  vin,
  input  real  p[alnrailref_params::NP],
  output real  vbg,
  output real  vbg_half,
  output logic ib_on
);
  import alnrailref_params::*;
  real vbg_target, vh_target;
  always_comb begin
    vbg_target = p[VBG_F] + p[BG_HDC] * (vin - p[VIN0]);
    vh_target = p[VH_F] / p[VBG_F] * vbg_target;
    ib_on = !pd_v && t_run >= p[IB_TD];
  end
  alnrailref_settle #(DT) s_vbg (.clk, .run(!pd_v && t_run >= p[BG_TD]), .u(vbg_target),
    .y_off(0.0), .tau(p[BG_TAU]), .sr(p[BG_SR]), .y(vbg));
  alnrailref_settle #(DT) s_vh (.clk, .run(!pd_v && t_run >= p[VH_TD]), .u(vh_target),
    .y_off(0.0), .tau(p[VH_TAU]), .sr(p[VH_SR]), .y(vbg_half));
endmodule


// core, the bias loop: vref = ref_gain vbg (2.25, the 5:4 divider on p1b), settling with its own
// start delay, slew (pbias's boost) and time constant. The slow loop: vset = vref - set_off
// (p3r's Vsg, so that the replica's source repl meets vref), plus its supply transfer. Both are
// pulled to vss in power-down; vset never goes below vss.
module alnrailref_core #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  t_run,
  input  real  vin,
  input  real  vbg,
  input  real  p[alnrailref_params::NP],
  output real  vref,
  output real  vset
);
  import alnrailref_params::*;
  real vref_target, vset_target;
  always_comb begin
    vref_target = p[REF_GAIN] * vbg;
    vset_target = p[REF_GAIN] * vbg - p[SET_OFF] + p[SET_HDC] * (vin - p[VIN0]);
    if (vset_target < 0.0) vset_target = 0.0;
  end
  alnrailref_settle #(DT) s_ref (.clk, .run(!pd_v && t_run >= p[REF_TD]), .u(vref_target),
    .y_off(0.0), .tau(p[REF_TAU]), .sr(p[REF_SR]), .y(vref));
  alnrailref_settle #(DT) s_set (.clk, .run(!pd_v && t_run >= p[SET_TD]), .u(vset_target),
    .y_off(0.0), .tau(p[SET_TAU]), .sr(p[SET_SR]), .y(vset));
endmodule


// fastloop: once the bias current is on, x leaves vin (where power-down held it) and slews toward
// vin - Vsg(p1) (x_drop at the load). The rail, pulled to vss in power-down, starts when p1 turns
// on (vin - x >= x_on) and settles on vset + Vsg(p3): vreg = vset + dv(iload), so that
// (dv0 - dv2) / 2 mA is the output resistance. The supply reaches the rail through the loop's
// transfer with vset held: h_dc at DC, and at 1 MHz |h_dc + j 2 pi f kd| = h_1m, where kd is the
// derivative term that the loop's falling gain leaves; both are linear in the load between 0 and
// 2 mA.
module alnrailref_fastloop #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  real  t_run,
  input  logic ib_on,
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
  real t_ib, t_p1;       // time since the bias current came, since p1 turned on
  logic p1_on;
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
    if (pd_v || !ib_on) t_ib <= 0.0;
    else t_ib <= t_ib + DT;
    if (pd_v) p1_on <= 1'b0;
    else if (vin - x >= p[X_ON]) p1_on <= 1'b1;
    if (!p1_on) t_p1 <= 0.0;
    else t_p1 <= t_p1 + DT;
  end
  alnrailref_settle #(DT) s_x (.clk, .run(ib_on && t_ib >= p[X_TD]), .u(x_target), .y_off(vin),
    .tau(p[X_TAU]), .sr(p[X_SR]), .y(x));
  alnrailref_settle #(DT) s_rail (.clk, .run(p1_on && t_p1 >= p[RAIL_TD]), .u(rail_target),
    .y_off(0.0), .tau(p[RAIL_TAU]), .sr(p[RAIL_SR]), .y(rail));
endmodule


// idac: iref = I0 (0.8 + 0.4 code/256), I0 = I0_27 (1 + tc1 (T - 27) + tc2 (T - 27)^2) scaled by
// vbg_half over the vbg_half it was found at (the V-to-I amplifier forces vbg_half on R0), and by
// the rail's headroom hreg(vreg) (mirrors and output on the rail). Its wake: the amplifier starts
// amp_td after the bias current; the mirror gate pg, which power-down held at vreg, slews down by
// pg_drop; iref starts once pg has fallen by pg_on and settles on its own lag. In power-down iref
// is 0 and pg returns to vreg.
module alnrailref_idac #(parameter real DT = 1e-9) (
  input  logic clk,
  input  logic pd_v,
  input  logic ib_on,
  input  real  vreg,
  input  real  vbg_half,
  input  logic [7:0] code,
  input  real  temp,
  input  real  p[alnrailref_params::NP],
  output real  pg_drop,  // vreg - pg
  output real  iref
);
  import alnrailref_params::*;
  real i0, target, t_ib, t_on, headroom;
  logic on;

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
    if (pd_v || !ib_on) t_ib <= 0.0;
    else t_ib <= t_ib + DT;
    if (pd_v) on <= 1'b0;
    else if (pg_drop >= p[PG_ON]) on <= 1'b1;
    if (!on) t_on <= 0.0;
    else t_on <= t_on + DT;
  end
  alnrailref_settle #(DT) s_pg (.clk, .run(ib_on && t_ib >= p[AMP_TD]), .u(p[PG_DROP]),
    .y_off(0.0), .tau(p[PG_TAU]), .sr(p[PG_SR]), .y(pg_drop));
  alnrailref_settle #(DT) s_iref (.clk, .run(on && t_on >= p[I_TD]), .u(target), .y_off(0.0),
    .tau(p[I_TAU]), .sr(p[I_SR]), .y(iref));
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
  output logic ib_on
);
  real t_run;
  alnrailref_pdctl #(DT) u_pdctl (.clk, .pd, .p, .pd_v, .t_run);
  alnrailref_bandgap #(DT) u_bg (.clk, .pd_v, .t_run, .vin, .p, .vbg, .vbg_half, .ib_on);
  alnrailref_core #(DT) u_core (.clk, .pd_v, .t_run, .vin, .vbg, .p, .vref, .vset);
  alnrailref_fastloop #(DT) u_fast (.clk, .pd_v, .t_run, .ib_on, .vin, .vset, .iload, .p, .x, .vreg);
  alnrailref_idac #(DT) u_idac (.clk, .pd_v, .ib_on, .vreg, .vbg_half, .code, .temp, .p, .pg_drop,
    .iref);
endmodule
