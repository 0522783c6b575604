# trimsearch: the trim search's logic

RTL `rtl/trimsearch.sv` (synthesisable SystemVerilog, sky130hd cells, supplied from vin), its
constraints `rtl/trimsearch.sdc`. A successive-approximation register over the idac's 8-bit code,
MSB first, that keeps a bit while the current is still short (architecture, section 7; design
review, findings R4.6, R4.8 and R4.12). Figures are from the model (the logic on a model of the
iref pin built on the real-number model's idac) and from the stock OpenROAD flow; no transistor
carries the logic yet.

## Ports

`module trimsearch #(T_CLK_NS = 1000, WAKE_CLOCKS = 10, SETTLE_CLOCKS = 256) (clk, srch, pd, cmp, done, tcode[7:0])`

| pin | behaviour |
|---|---|
| clk | the search clock; the counts assume 1 us (T_CLK_NS) |
| srch | 1 runs the search; 0 holds the logic in reset |
| pd | the macro's pd at the logic's levels; 1 holds the logic in reset |
| cmp | the comparator: 1 while the iref pin is below its threshold (the idac's current short of the user's sink) |
| done | 1 once all eight bits are decided, held while srch stays 1 and pd 0 |
| tcode[7:0] | the trial code during the search (it drives the idac), then the code found |

## How it works

- Reset: srch 0 or pd 1 clears every register at once (done 0, tcode 0); the release is
  synchronised by two registers, so the search leaves reset on a clock edge. A pd pulse in
  mid-search therefore restarts it (finding R4.12).
- Wake: after the release (two clocks) the search waits WAKE_CLOCKS = 10 clocks before it puts the
  MSB on trial: 12 clocks, 12 us at 1 us, at least the macro's 10 us wake.
- Bits: each trial code is held SETTLE_CLOCKS = 256 clocks; the decision reads the comparator
  through a two-register synchroniser (it is asynchronous to the clock). cmp = 1 keeps the bit.
  A search lasts 2 + 10 + 8 x 256 = 2060 clocks, 2.06 ms at 1 us.
- Rounding: a SAR that keeps a bit while the current is short ends on the largest code below the
  sink, up to an LSB low. The half-LSB offset that makes it round is not in the logic: it is a
  unit of half the LSB's weight in the idac's fixed part, steered off the pin while srch is 1,
  so that each trial compares I(code) - LSB/2 with the sink and the search ends on the nearest
  code. Half an LSB of the idac's own units holds at every resistor corner and temperature; a
  logic offset cannot move a current, and a comparator offset becomes a current only through the
  pin's capacitance and the wait. The logic bench models that unit on the pin. The idac does not
  have it yet.
- The pin is not held between trials: after a trial over the sink the consumer's diode holds it
  at 0.3 to 0.6 V, after one short it lies at the sink's knee, and half an LSB moves 5 pF by about
  2 mV/us. The settle count is sized on the logic bench (below).

## Logic bench (row logic_bench)

`benches/logic_bench.tcl` builds `benches/logic_bench.sv` with the RTL and `model/alnrailref.sv`
under Verilator and runs 200 searches from seed 20261225. The pin: the model's idac (the tt fit of
the model bench, typed in from its model.params), with I0 at 27 C drawn between the fits at
ss_cold and ff_hot (13.21 to 17.23 uA, the resistor corners), at -40, 27 or 125 C; the
half-LSB unit off the pin while srch is 1; the user's sink 15 uA within +-2 %, held down to
0.15 V; the consumer's diode exponential through the design review's figures at ff, 125 C
(10 nA at 0.30 V, 75 nA at 0.40 V, 470 nA at 0.50 V) at every point; 5 pF; a comparator at
0.22 V with an offset within +-25 mV (threshold 0.195 to 0.245 V), reading short while pd is 1.
A third of the searches get a pd pulse of 1 to 20 us at a random time in the search. A search
fails when its code is more than one LSB from the code nearest the sink, when done comes other
than 2060 clocks after its last release, when done or tcode is not 0 in reset, or when they move
after done.

`signoff sim signoff/alnrailref.toml logic_bench -j 2`, 2026-12-25: failures 0 of 200 searches
(66 with a pd pulse); 184 on the nearest code, 16 one LSB above it, none further; no reset,
timing or hold error. The 16 lie where the sink falls within about 0.1 LSB of the midpoint
between two codes (the diode takes 2 to 4 nA at the threshold, and the pin's slow approach
reads short); the run's log is bench.log in its folder.

The settle count, on copies of the RTL with other counts (`SIGNOFF_DIR=... tclsh
benches/logic_bench.tcl`, 2026-12-25, 200 searches each): no failure at 192, 160, 128, 96, 80,
64, 48 and 32 clocks, with 14, 17, 18, 24, 28, 41, 62 and 111 searches one LSB off; at 10
clocks (the planted fault) 101 failures, 6 LSB worst. 256 leaves room for a sink that holds its
current lower, a pin of more than 5 pF, and the nearest code more often.

The shortest clock period (datasheet): as built, 834 ns, where the 12 clocks before the MSB are
still 10 us (the counts assume 1 us). The pin's settling alone, with 256 clocks a bit at 5 pF
(the bench's binary from the run above, `+tclk_ns=N`, 200 searches, 2026-12-25): no failure at
1000, 834, 250, 200, 150 and 126 ns; at 100 ns one search ended 2 LSB off (25.6 us a bit).

## Reset test (row logic_reset)

`benches/logic_reset.tcl`: `benches/logic_reset.sv` under Icarus on the RTL and on a netlist that
Yosys synthesises onto sky130hd cells (typical Liberty, no lpflow or probe cells; the kit's
functional cell models). The logic starts with every register unknown, is held in reset (srch 0,
pd 1, cmp unknown), released, runs a search, a second with a 3-clock pd pulse in its middle, and
srch 0 again; each sample counts the output bits that are X or Z.
`signoff sim signoff/alnrailref.toml logic_reset -j 2`, 2026-12-25: unknown_outputs 0 (RTL 0,
netlist 0) over 5223 samples each; the netlist has 153 cells. tests/test_logic.tcl holds the count
on a copy with tcode left out of reset (at least 128 unknown bits on each).

## Flow (rows flow_route, flow_slack_slow, flow_slack_fast)

`benches/flow.tcl` writes the stock flow's configuration into its run folder (make reads only
Makefile syntax, so that file is not Tcl) and runs `$FLOW_HOME`'s Makefile to finish on sky130hd:
CORNERS = slow fast (ss 100 C 1.60 V, ff -40 C 1.95 V, the kit's Liberty nearest vin's range),
HOLD_SLACK_MARGIN 0.1 ns, an 80 x 80 um die, the 1 us clock and 5 % derate of rtl/trimsearch.sdc.
OpenSTA in OpenROAD then times the routed design with the flow's extraction at ss -40 C and
100 C, 1.60 V (the worse is the slow figure) and ff -40 C, 1.95 V.

`signoff sim signoff/alnrailref.toml flow -j 2`, 2026-12-25 (about 90 s, some 120 CPU-seconds with the flow on 2 cores):
route_violations 0 (the router's DRC 0, antenna nets 0); slack_slow_ns 0.83 (hold at ss 100 C;
setup 797.8 ns), slack_fast_ns 0.0933 (hold at ff -40 C; setup 799.1 ns); 486 instances with
taps and fill.

## Planted fault

tests/faults/logic_settle_short.patch gives each bit 10 clocks in place of 256 ([[fault]]
logic_settle_short, row logic_bench). On a patched copy (`signoff sim signoff/alnrailref.toml
logic_bench -j 2`, 2026-12-25): failures 101 of 200, 25 on the nearest code, worst 6 LSB.
