// ALNRAILREF reset test of the trim search (rtl/trimsearch.sv, or its synthesised netlist), under
// Icarus. It counts the output bits (done, tcode0..7) that are X or Z at each sample after reset.
//
// The logic starts with every register unknown and is reset as the macro resets it: srch 0 and
// pd 1 from time 0, the clock running, the comparator's output unknown (it is off while the logic
// is in reset). Samples, each at the middle of a clock period:
// 1. in reset: 16 clock periods, after the first clock edge (srch 0, pd 1);
// 2. released (pd falls, then srch rises), the comparator driving 1 and 0 in turn: every clock
//    through the whole search and 64 clocks past done;
// 3. a pd pulse of 3 clocks in the middle of a second search, then that search to its end;
// 4. srch 0 again: 16 clock periods.
// It prints "samples = N", "unknown_outputs = N" (unknown output bits summed over the samples)
// and "done_seen = N" (how many searches ended, 2 when all is well), and then "end".

`timescale 1ns / 1ps

module tb_logic_reset;
  localparam real T_CLK = 1000.0;  // ns: the clock that the logic assumes
  logic clk, srch, pd, cmp;
  wire done;
  wire [7:0] tcode;
  integer samples, unknown, done_seen, k, limit;

  trimsearch dut (.clk(clk), .srch(srch), .pd(pd), .cmp(cmp), .done(done), .tcode(tcode));

  initial clk = 1'b0;
  always #(T_CLK / 2.0) clk = ~clk;

  // One sample: count the unknown bits of the outputs.
  task sample;
    integer b;
    begin
      samples = samples + 1;
      if (done !== 1'b0 && done !== 1'b1) unknown = unknown + 1;
      for (b = 0; b < 8; b = b + 1)
        if (tcode[b] !== 1'b0 && tcode[b] !== 1'b1) unknown = unknown + 1;
    end
  endtask

  // N clock periods, sampled at the middle of each (the falling edge).
  task run_clocks(input integer n);
    integer i;
    begin
      for (i = 0; i < n; i = i + 1) begin
        @(negedge clk);
        #1;
        sample;
      end
    end
  endtask

  // Clocks until done (at most LIMIT), the comparator alternating every bit: 1 (short) then 0.
  task search(input integer limit_clocks);
    integer i;
    begin
      i = 0;
      while (done !== 1'b1 && i < limit_clocks) begin
        @(negedge clk);
        #1;
        cmp = (i / 300) % 2 == 0;
        sample;
        i = i + 1;
      end
      if (done === 1'b1) done_seen = done_seen + 1;
    end
  endtask

  initial begin
    samples = 0;
    unknown = 0;
    done_seen = 0;
    srch = 1'b0;
    pd = 1'b1;
    cmp = 1'bx;
    // 1. in reset
    @(posedge clk);
    run_clocks(16);
    // 2. released: pd first, then srch, each between clock edges
    #(T_CLK / 4.0) pd = 1'b0;
    #(T_CLK * 3.0) srch = 1'b1;
    limit = 4000;
    search(limit);
    run_clocks(64);
    // 3. a second search, with a pd pulse in its middle
    srch = 1'b0;
    run_clocks(4);
    srch = 1'b1;
    run_clocks(1000);
    pd = 1'b1;
    run_clocks(3);
    pd = 1'b0;
    search(limit);
    // 4. srch 0 again
    srch = 1'b0;
    run_clocks(16);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("done_seen = %0d", done_seen);
    $display("end");
    $finish;
  end
endmodule
