// ALNRAILREF trim search: a successive-approximation register over the idac's 8-bit code, MSB
// first (architecture, section 7; design review, findings R4.6, R4.8 and R4.12). Synthesisable
// SystemVerilog on sky130hd cells, supplied from vin.
//
// In search mode the user sinks an accurate 15 uA from the iref pin and the idac sources I(code)
// into it; the comparator compares the pin with its threshold (0.25 V or below) and cmp = 1 says
// that the pin fell: the idac's current is still short of the sink. Each bit is put on trial
// (set in tcode, which drives the idac during the search), left SETTLE_CLOCKS clocks for the pin
// to move, then kept while the current is still short (cmp = 1) and cleared otherwise.
//
// The half-LSB offset that makes this SAR round to the nearest code sits in the idac, not here. A
// SAR that keeps a bit while the current is short ends on the largest code whose current is below
// the sink, up to one LSB low; with half an LSB less current on the pin during the search, it
// ends on the largest code whose current is below the sink plus half an LSB: the nearest code. So
// the idac's fixed part holds a unit of half the LSB's weight that is steered off the pin while
// srch is 1 (and onto it otherwise, where the code found is used). It is a ratio of the idac's own
// mirror units, so it is half an LSB at every resistor corner and temperature; a logic offset
// cannot move a current, and a comparator offset becomes a current only through the pin's
// capacitance (the user's wire) and the wait, which the macro does not know. The logic bench
// (benches/logic_bench.tcl) models that unit on the pin.
//
// Reset: while srch is 0 or pd is 1 the logic is in reset (done 0, tcode 0, so the idac sits at
// code 0 and the comparator is off), entered asynchronously (a power-down during a search clears
// the code at once) and left synchronously through a two-stage release synchroniser. After the
// release the search waits out the macro's wake (WAKE_CLOCKS, at least 10 us at the clock that it
// assumes) before it tries the MSB, so that a pd pulse during a search restarts it instead of
// reading an unpowered pin as short and ending at code 255 (finding R4.12).
//
// Clock: the counts assume a clock of T_CLK_NS (1 us); a faster clock shortens both the wake wait
// and each bit's settling, and the shortest period that still decides every bit right, with the
// pin capacitance that it assumes, is a figure of the datasheet.

`timescale 1ns / 1ps

module trimsearch #(
  // The clock period that the counts below assume (ns).
  parameter int T_CLK_NS = 1000,
  // The macro's wake (10 us from pd falling: its rail within 1 % and iref within 2 %), in clocks
  // of T_CLK_NS, rounded up. The release synchroniser adds two clocks before the count starts.
  parameter int WAKE_CLOCKS = (10000 + T_CLK_NS - 1) / T_CLK_NS,
  // Clocks from a trial's code to its decision. The pin is not held between trials: after a trial
  // over the sink the consumer's diode holds it at 0.3 to 0.6 V, after one short it lies at the
  // sink's knee, and a current half an LSB from the sink (about 10 nA at the smallest LSB) moves
  // 5 pF by only 2 mV/us toward the threshold: some 50 us for 0.1 V. The logic bench finds no
  // search more than one LSB off down to 32 clocks (more searches one LSB off as the count falls);
  // 256 leaves room for a user's sink that holds its current lower, a pin of more than 5 pF and
  // the nearest code more often. The comparator's two-clock synchroniser takes two of them.
  parameter int SETTLE_CLOCKS = 256
) (
  input  logic       clk,
  input  logic       srch,   // 1 runs the search; 0 holds the logic in reset
  input  logic       pd,     // the macro's power-down, at the logic's levels; 1 holds it in reset
  input  logic       cmp,    // the comparator: 1 while the iref pin is below its threshold (short)
  output logic       done,   // 1 once all eight bits are decided; held while srch stays 1
  output logic [7:0] tcode   // the trial code during the search, then the code found
);
  // A counter wide enough for the longer of the two waits.
  localparam int LONGEST = (WAKE_CLOCKS > SETTLE_CLOCKS) ? WAKE_CLOCKS : SETTLE_CLOCKS;
  localparam int CW = $clog2(LONGEST + 1);

  // The phases of a search: waiting out the wake, a bit on trial, done.
  localparam logic [1:0] WAKE = 2'd0;
  localparam logic [1:0] TRIAL = 2'd1;
  localparam logic [1:0] DONE = 2'd2;

  // Reset is asserted at once by either input, with no clock running.
  logic arst;
  assign arst = pd | ~srch;

  // Release synchroniser: the state leaves reset two clock edges after arst falls, on a clock
  // edge, whatever arst's timing against the clock. Until then every register below holds its
  // reset value, which is also what it would load, so a release close to an edge upsets nothing.
  logic [1:0] release_q;
  logic run;
  always_ff @(posedge clk or posedge arst) begin
    if (arst) release_q <= 2'b00;
    else release_q <= {release_q[0], 1'b1};
  end
  assign run = release_q[1];

  // The comparator is asynchronous to the clock (its output moves whenever the pin crosses the
  // threshold): two stages before it is read, so that a crossing at a clock edge cannot leave
  // the code half kept.
  logic [1:0] cmp_q;
  always_ff @(posedge clk or posedge arst) begin
    if (arst) cmp_q <= 2'b00;
    else cmp_q <= {cmp_q[0], cmp};
  end

  logic [1:0] phase;
  logic [CW-1:0] count;
  logic [7:0] trial;      // one-hot: the bit on trial
  always_ff @(posedge clk or posedge arst) begin
    if (arst) begin
      phase <= WAKE;
      count <= '0;
      trial <= 8'h80;
      tcode <= 8'h00;
      done <= 1'b0;
    end else if (run) begin
      case (phase)
        WAKE: begin
          if (count == CW'(WAKE_CLOCKS - 1)) begin
            phase <= TRIAL;
            count <= '0;
            tcode <= trial;  // the MSB on trial
          end else begin
            count <= count + 1'b1;
          end
        end
        TRIAL: begin
          if (count == CW'(SETTLE_CLOCKS - 1)) begin
            count <= '0;
            // Keep the bit while the current is still short (the pin fell below the threshold);
            // clear it when the current is over. Then put the next bit on trial.
            tcode <= (cmp_q[1] ? tcode : (tcode & ~trial)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
              phase <= DONE;
              done <= 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end
        default: ;  // DONE: the code is held while srch stays 1 and pd 0
      endcase
    end
  end
endmodule
