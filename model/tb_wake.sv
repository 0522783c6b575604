// ALNRAILREF model: the wake bench of benches/wake.sp on the real-number model, then the model's
// static figures.
//
//   Vtb_wake +params=FILE +out=FILE +vin=V +temp=C +iload=A +code=N
//
// FILE (params) holds one "name value" a line for every parameter of alnrailref_params (written
// by benches/model.tcl from its block simulations); a missing, unknown, repeated or garbled entry
// stops the run with an error. pd is driven as benches/wake.sp drives it, its edges taken at the
// middle of that bench's 10 ns edges: high from the start, released at 2 us (after a long
// power-down), high from 17 to 18 us (a 1 us power-down), high from 33 to 34 us and, 1.5 us into
// that start, from 35.5 to 36.5 us (the aborted start). out gets "t vreg iref" every 5 ns to
// 51.5 us, as the transistors' bench writes wake.dat, then the inner nets vbg, vbg_half, vref,
// vset, x and the idac's vreg - pg. Then, on the settled model, it prints as
// "name = number": the rail at 0 and 2 mA, the DC supply transfer of the rail at 0 and 2 mA (a
// 10 mV step of vin), its transfer at 1 MHz at 2 mA (a 10 mV sine), and iref at codes 0, 128, 255.

`timescale 1ns / 1ps

module tb_wake;
  import alnrailref_params::*;
  localparam real DT = 1e-9;
  localparam real T_END = 51.5e-6;
  localparam real STEP = 10e-3;  // the supply step and the sine's amplitude (V)
  localparam real PI = 3.141592653589793;
  localparam logic [7:0] CODES[3] = '{8'd0, 8'd128, 8'd255};

  logic clk;
  initial clk = 1'b0;
  logic pd = 1'b1;
  real vin, iload, temp;
  logic [7:0] code;
  real p[NP];
  real vreg, iref, vbg, vbg_half, vref, vset, x, pg_drop;
  logic pd_v;
  real ib;
  int out;
  longint cycle;
  initial cycle = 0;

  alnrailref #(DT) dut (.clk, .pd, .vin, .iload, .code, .temp, .p, .vreg, .iref, .vbg, .vbg_half,
    .vref, .vset, .x, .pg_drop, .pd_v, .ib);

  always #0.5 clk = ~clk;

  // Circuit time in seconds at this clock edge.
  function automatic real now();
    return real'(cycle) * DT;
  endfunction

  always @(posedge clk) begin
    if (cycle % 5 == 0 && now() <= T_END + 1e-12 && out != 0)
      $fwrite(out, "%.6e %.9e %.9e %.6e %.6e %.6e %.6e %.6e %.6e\n", now(), vreg, iref, vbg,
        vbg_half, vref, vset, x, pg_drop);
    cycle <= cycle + 1;
  end

  task automatic wait_until(real t);
    while (now() < t - 1e-13) @(posedge clk);
  endtask

  task automatic fail(string message);
    $display("tb_wake: %s", message);
    $fatal(1, message);
  endtask

  task automatic read_params(string path);
    int fd, got, line_no, k, found;
    string line, key;
    real value;
    logic seen[NP];
    fd = $fopen(path, "r");
    if (fd == 0) fail({"can't read the parameter file ", path});
    foreach (seen[i]) seen[i] = 1'b0;
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got == 0) break;
      line_no++;
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      key = "";
      got = $sscanf(line, "%s %f", key, value);
      if (got != 2) fail($sformatf("%s:%0d: not \"name value\": %s", path, line_no, line));
      found = -1;
      for (k = 0; k < NP; k++) if (name(k) == key) found = k;
      if (found < 0) fail($sformatf("%s:%0d: unknown parameter %s", path, line_no, key));
      if (seen[found]) fail($sformatf("%s:%0d: %s given twice", path, line_no, key));
      if (value != value || value > 1e300 || value < -1e300)
        fail($sformatf("%s:%0d: %s is not a finite number", path, line_no, key));
      seen[found] = 1'b1;
      p[found] = value;
    end
    $fclose(fd);
    for (k = 0; k < NP; k++) if (!seen[k]) fail({"the parameter file lacks ", name(k)});
  endtask

  // The rail's change for a STEP on vin, settled: dvreg / dvin.
  task automatic dc_transfer(output real h);
    real h_start;
    wait_until(now() + 20e-6);
    h_start = vreg;
    vin = vin + STEP;
    wait_until(now() + 20e-6);
    h = (vreg - h_start) / STEP;
    vin = vin - STEP;
  endtask

  initial begin
    string params_path, out_path;
    real vin0, h0, h2, h1m, top, bottom, t0, vreg0, vreg2;
    int code_arg;
    if (!$value$plusargs("params=%s", params_path)) fail("no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) fail("no +out=FILE");
    if (!$value$plusargs("vin=%f", vin0)) fail("no +vin=V");
    if (!$value$plusargs("temp=%f", temp)) fail("no +temp=C");
    if (!$value$plusargs("iload=%f", iload)) fail("no +iload=A");
    if (!$value$plusargs("code=%d", code_arg)) fail("no +code=N");
    if (code_arg < 0 || code_arg > 255) fail("the code is outside 0..255");
    code = 8'(code_arg);
    vin = vin0;
    read_params(params_path);
    out = $fopen(out_path, "w");
    if (out == 0) fail({"can't write ", out_path});

    // pd as benches/wake.sp drives it (edges at their middle).
    wait_until(2.005e-6);  pd = 1'b0;
    wait_until(17.005e-6); pd = 1'b1;
    wait_until(18.005e-6); pd = 1'b0;
    wait_until(33.005e-6); pd = 1'b1;
    wait_until(34.005e-6); pd = 1'b0;
    wait_until(35.505e-6); pd = 1'b1;
    wait_until(36.505e-6); pd = 1'b0;
    wait_until(T_END + 2 * DT);
    $fclose(out);
    out = 0;

    // The settled model's figures.
    iload = 0.0;
    dc_transfer(h0);
    vreg0 = vreg;
    iload = 2e-3;
    dc_transfer(h2);
    vreg2 = vreg;
    t0 = now();
    top = -1e9;
    bottom = 1e9;
    while (now() < t0 + 10e-6) begin
      vin = vin0 + STEP * $sin(2.0 * PI * 1e6 * (now() - t0));
      @(posedge clk);
      if (now() > t0 + 5e-6) begin
        if (vreg > top) top = vreg;
        if (vreg < bottom) bottom = vreg;
      end
    end
    vin = vin0;
    h1m = (top - bottom) / 2.0 / STEP;
    $display("model_vreg_0ma_v = %.6g", vreg0);
    $display("model_vreg_2ma_v = %.6g", vreg2);
    $display("model_psrr_dc_0ma_db = %.4g", 20.0 * $log10(h0 < 0.0 ? -h0 : h0));
    $display("model_psrr_dc_2ma_db = %.4g", 20.0 * $log10(h2 < 0.0 ? -h2 : h2));
    $display("model_psrr_1mhz_2ma_db = %.4g", 20.0 * $log10(h1m));
    iload = 0.0;
    foreach (CODES[i]) begin
      code = CODES[i];
      wait_until(now() + 10e-6);
      $display("model_iref_code%0d_ua = %.6g", CODES[i], iref * 1e6);
    end
    $finish;
  end
endmodule
