// ALNRAILREF model: known answers for each equation of model/alnrailref.sv, with parameters typed
// in here (not from a simulation). It prints "name = number"; tests/test_model.tcl builds it (with
// the Verilator command of benches/model.tcl), runs it and holds each number to its answer.
//
//   settle_at_tau        a first-order step (no slew limit) read at t = tau: 1 - exp(-1) = 0.632
//   settle_at_3tau       the same at 3 tau: 0.950
//   slew_at_500ns        a slew of 1 V/us (lag negligible) read at 0.5 us: 0.5 V
//   slew_down_at_500ns   a fall from 1 V at sr_dn 0.5 V/us (sr 1 V/us) read at 0.5 us: 0.75 V
//   slew_then_lag        slew 1 V/us then tau 0.2 us, step 1 V, read at 1 us: 1 - 0.2 exp(-1) V
//   iref_code{0,128,255}_ua  I0 = 15 uA at 27 C, vbg_half at its ideal, full headroom:
//                        15 (0.8 + 0.4 code/256): 12, 15, 17.977 uA
//   iref_125c_ua         code 128 at 125 C with tc1 1e-3/C, tc2 2e-6/C^2: 15 (1 + 0.098 + 0.019208)
//   iref_vh_ua           code 128 with vbg_half 10 % high: 16.5 uA
//   iref_headroom_ua     code 128 with the rail at 0.85 V, where hreg (k/12 at 0.3 + 0.1 k V) is 5.5/12
//   vreg_0ma, vreg_2ma   vset 0.8 V + dv (0.55 V at 0 mA, 0.53 V at 2 mA): 1.35, 1.33 V
//   x_0ma                vin - x_drop0: 1.8 - 0.6 V
//   h_dc_0ma, h_dc_1ma, h_dc_2ma  dvreg/dvin for a 10 mV step: -2e-3, 0.5e-3, 3e-3 (sign kept)
//   h_1m_2ma             |dvreg/dvin| for a 1 MHz sine at 2 mA: 0.1
//   vbg_before_td        vbg 10 ns ahead of its start delay (0.5 us): 0 V
//   vbg_peak_long, vbg_peak_short  the start-up's injection after a long power-down and after
//                        1 us of it (which re-arms it to bg_arm_s): bg_peak_l 1.2 V, bg_peak_s 0.9 V
//   t_first_ns, t_abort_ns  the rail's 1 % settling after a release from a long power-down, and
//                        after pd re-asserted 0.6 us into a start and then held 30 us: equal (pd
//                        resets every state and re-arms the start-up); t_short_ns, after 1 us of
//                        power-down, is shorter (a smaller injection)
//   vreg_in_pd, iref_in_pd, vbg_in_pd, vset_in_pd, xdrop_in_pd  during that pd: all 0
//   pg_in_pd             the idac's mirror gate drop during that pd: 0

`timescale 1ns / 1ps

module tb_unit;
  import alnrailref_params::*;
  localparam real DT = 1e-9;
  localparam real PI = 3.141592653589793;

  logic clk;
  initial clk = 1'b0;
  always #0.5 clk = ~clk;
  longint cycle;
  initial cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  function automatic real now();
    return real'(cycle) * DT;
  endfunction

  task automatic edges(int n);
    repeat (n) @(posedge clk);
    @(negedge clk);
  endtask

  // --- The settling element alone.
  logic run_lag = 1'b0, run_slew = 1'b0, run_both = 1'b0;
  real y_lag, y_slew, y_both, y_down;
  alnrailref_settle #(DT) s_lag (.clk, .run(run_lag), .u(1.0), .y_off(0.0), .tau(1e-6), .sr(1e12),
    .sr_dn(1e12), .kick(0.0), .y(y_lag));
  alnrailref_settle #(DT) s_slew (.clk, .run(run_slew), .u(1.0), .y_off(0.0), .tau(1e-12),
    .sr(1e6), .sr_dn(1e6), .kick(0.0), .y(y_slew));
  alnrailref_settle #(DT) s_both (.clk, .run(run_both), .u(1.0), .y_off(0.0), .tau(0.2e-6),
    .sr(1e6), .sr_dn(1e6), .kick(0.0), .y(y_both));
  alnrailref_settle #(DT) s_down (.clk, .run(run_slew), .u(0.0), .y_off(1.0), .tau(1e-12),
    .sr(1e6), .sr_dn(0.5e6), .kick(0.0), .y(y_down));

  // --- The parameters of the blocks below.
  real p[NP];
  initial begin
    foreach (p[k]) p[k] = 0.0;
    p[T_PDCTL] = 5e-9;
    p[BG_TD_L] = 0.5e-6; p[BG_SR_L] = 2e6;  p[BG_PEAK_L] = 1.2;  p[BG_TPK_L] = 0.6e-6;
    p[BG_SRF_L] = 1e6;   p[BG_TAU_L] = 0.3e-6;
    p[BG_TD_S] = 0.4e-6; p[BG_SR_S] = 2e6;  p[BG_PEAK_S] = 0.9;  p[BG_TPK_S] = 0.45e-6;
    p[BG_SRF_S] = 1e6;   p[BG_TAU_S] = 0.2e-6;
    p[BG_ARM_S] = 0.5;   p[VBG_F] = 0.6;    p[VH_TAU] = 0.1e-6;  p[VH_F] = 0.3;
    p[BG_HDC] = 0.0;
    p[REF_TD] = 0.1e-6;  p[REF_SR] = 2e6;   p[REF_TAU] = 0.2e-6; p[REF_GAIN] = 2.25;
    p[SET_TD] = 0.2e-6;  p[SET_SR] = 1e6;   p[SET_TAU] = 0.3e-6; p[SET_OFF] = 0.55;
    p[SET_HDC] = 0.0;
    p[X_TD] = 0.0;       p[X_SR] = 1e9;     p[X_TAU] = 1e-9;     p[X_DROP0] = 0.6;
    p[X_DROP2] = 0.9;    p[X_ON] = 0.5;     p[RAIL_TD] = 0.0;    p[RAIL_SR] = 1e9;
    p[RAIL_TAU] = 10e-9; p[DV0] = 0.55;     p[DV2] = 0.53;
    p[H_DC0] = -2e-3;    p[H_DC2] = 3e-3;   p[H_1M0] = 0.05;     p[H_1M2] = 0.1;
    p[AMP_TD] = 0.1e-6;  p[PG_SR] = 1e7;    p[PG_TAU] = 20e-9;   p[PG_DROP] = 0.5;
    p[PG_ON] = 0.1;      p[I_TD] = 0.0;     p[I_SR] = 100.0;     p[I_TAU] = 50e-9;
    p[I0_27] = 15e-6;    p[I0_TC1] = 1e-3;  p[I0_TC2] = 2e-6;    p[VH_IDEAL] = 0.3;
    p[VIN0] = 1.8;       p[REF_SRD] = 2e6;  p[SET_KICK] = 0.0;
    for (int k = 0; k < NHREG; k++) p[HREG0 + k] = real'(k) / 12.0;
  end

  // --- The idac alone, running.
  real i_vreg = 1.5, i_vh = 0.3, i_temp = 27.0, i_pg, i_iref;
  logic [7:0] i_code = 8'd128;
  alnrailref_idac #(DT) u_idac (.clk, .pd_v(1'b0), .ib(1.0), .vreg(i_vreg), .vbg_half(i_vh),
    .code(i_code), .temp(i_temp), .p, .pg_drop(i_pg), .iref(i_iref));

  // --- The fast loop alone, running, with vset held.
  real f_vin = 1.8, f_iload = 0.0, f_x, f_vreg;
  alnrailref_fastloop #(DT) u_fast (.clk, .pd_v(1'b0), .ib(1.0), .vin(f_vin),
    .vset(0.8), .iload(f_iload), .p, .x(f_x), .vreg(f_vreg));

  // --- The whole model, for the start delay and power-down.
  logic m_pd = 1'b1;
  real m_vreg, m_iref, m_vbg, m_vh, m_vref, m_vset, m_x, m_pg;
  logic m_pd_v;
  real m_ib;
  alnrailref #(DT) u_macro (.clk, .pd(m_pd), .vin(1.8), .iload(0.0), .code(8'd128), .temp(27.0),
    .p, .vreg(m_vreg), .iref(m_iref), .vbg(m_vbg), .vbg_half(m_vh), .vref(m_vref), .vset(m_vset),
    .x(m_x), .pg_drop(m_pg), .pd_v(m_pd_v), .ib(m_ib));

  // The rail's 1 % settling time after a release at T0 (s): the last time it was outside the band,
  // over a window of W seconds; and vbg's peak in that window.
  task automatic rail_settle(real t0, real w, real final_value, output real t_settle,
                             output real vbg_peak);
    real last_out;
    last_out = t0;
    vbg_peak = 0.0;
    while (now() < t0 + w) begin
      @(posedge clk);
      if (m_vreg > final_value * 1.01 || m_vreg < final_value * 0.99) last_out = now();
      if (m_vbg > vbg_peak) vbg_peak = m_vbg;
    end
    t_settle = last_out - t0;
  endtask

  task automatic transfer(real load, output real h);
    real h_start;
    f_iload = load;
    edges(2000);
    h_start = f_vreg;
    f_vin = 1.81;
    edges(2000);
    h = (f_vreg - h_start) / 0.01;
    f_vin = 1.8;
    edges(2000);
  endtask

  initial begin
    real h0, h1, h2, top, bottom, t0, t_first, t_short, t_abort, final_value, v0, v2, vbg_early, peak;
    edges(2);
    // The settling element.
    run_lag = 1'b1;
    run_slew = 1'b1;
    run_both = 1'b1;
    edges(500);
    $display("slew_at_500ns = %.6f", y_slew);
    $display("slew_down_at_500ns = %.6f", y_down);
    edges(500);
    $display("settle_at_tau = %.6f", y_lag);
    $display("slew_then_lag = %.6f", y_both);
    edges(2000);
    $display("settle_at_3tau = %.6f", y_lag);

    // The idac: let it settle, then each case.
    edges(3000);
    $display("iref_code128_ua = %.6f", i_iref * 1e6);
    i_code = 8'd0;
    edges(2000);
    $display("iref_code0_ua = %.6f", i_iref * 1e6);
    i_code = 8'd255;
    edges(2000);
    $display("iref_code255_ua = %.6f", i_iref * 1e6);
    i_code = 8'd128;
    i_temp = 125.0;
    edges(2000);
    $display("iref_125c_ua = %.6f", i_iref * 1e6);
    i_temp = 27.0;
    i_vh = 0.33;
    edges(2000);
    $display("iref_vh_ua = %.6f", i_iref * 1e6);
    i_vh = 0.3;
    i_vreg = 0.85;
    edges(2000);
    $display("iref_headroom_ua = %.6f", i_iref * 1e6);

    // The fast loop: levels, output resistance, supply transfer.
    f_iload = 0.0;
    edges(2000);
    v0 = f_vreg;
    $display("vreg_0ma = %.6f", v0);
    $display("x_0ma = %.6f", f_x);
    f_iload = 2e-3;
    edges(2000);
    v2 = f_vreg;
    $display("vreg_2ma = %.6f", v2);
    transfer(0.0, h0);
    transfer(1e-3, h1);
    transfer(2e-3, h2);
    $display("h_dc_0ma = %.6g", h0);
    $display("h_dc_1ma = %.6g", h1);
    $display("h_dc_2ma = %.6g", h2);
    t0 = now();
    top = -1e9;
    bottom = 1e9;
    while (now() < t0 + 6e-6) begin
      f_vin = 1.8 + 0.01 * $sin(2.0 * PI * 1e6 * (now() - t0));
      @(posedge clk);
      if (now() > t0 + 3e-6) begin
        if (f_vreg > top) top = f_vreg;
        if (f_vreg < bottom) bottom = f_vreg;
      end
    end
    f_vin = 1.8;
    $display("h_1m_2ma = %.6g", (top - bottom) / 2.0 / 0.01);

    // The whole model: a release from a long power-down, one after 1 us of power-down, and an
    // aborted start followed by a long power-down.
    final_value = 2.25 * 0.6 - 0.55 + 0.55;
    m_pd = 1'b0;
    t0 = now();
    edges(490);
    vbg_early = m_vbg;
    $display("vbg_before_td = %.6g", vbg_early);
    rail_settle(t0, 15e-6 - (now() - t0), final_value, t_first, peak);
    $display("t_first_ns = %.1f", t_first * 1e9);
    $display("vbg_peak_long = %.6g", peak);
    m_pd = 1'b1;
    edges(1000);
    m_pd = 1'b0;
    rail_settle(now(), 15e-6, final_value, t_short, peak);
    $display("t_short_ns = %.1f", t_short * 1e9);
    $display("vbg_peak_short = %.6g", peak);
    m_pd = 1'b1;
    edges(2000);
    m_pd = 1'b0;
    edges(600);
    m_pd = 1'b1;
    edges(30000);
    $display("vreg_in_pd = %.6g", m_vreg);
    $display("iref_in_pd = %.6g", m_iref);
    $display("vbg_in_pd = %.6g", m_vbg);
    $display("vset_in_pd = %.6g", m_vset);
    $display("xdrop_in_pd = %.6g", 1.8 - m_x);
    $display("pg_in_pd = %.6g", m_pg);
    m_pd = 1'b0;
    rail_settle(now(), 15e-6, final_value, t_abort, peak);
    $display("t_abort_ns = %.1f", t_abort * 1e9);
    $display("vbg_peak_abort = %.6g", peak);
    $finish;
  end
endmodule
