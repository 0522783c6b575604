# Timing constraints of the trim search (rtl/trimsearch.sv) for the stock OpenROAD flow on sky130hd
# (benches/flow.tcl) and its own timing at the slow and fast corners.
#
# The search clock: 1 us, the period that the logic's wake and settle counts assume (a faster
# clock shortens the analog waits; the logic itself is far faster than it needs to be).
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# srch, pd and cmp are asynchronous to the clock (the logic synchronises the release and the
# comparator's bit); they are still timed, as if launched a fifth of a period after an edge, so that
# every path from them to a register has a check. The outputs (the idac's code, done) are taken a
# fifth of a period before the next edge.
set_input_delay 200 -clock clk [get_ports {srch pd cmp}]
set_output_delay 200 -clock clk [get_ports {done tcode[*]}]
set_input_transition 0.5 [get_ports {srch pd cmp}]
set_load 0.02 [get_ports {done tcode[*]}]

# A 5 % derate on every delay: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
