# wake_sequencer constraints
# 100 kHz
set period 10000.0

create_clock -name clk -period $period [get_ports clk]

# en and rst_n are asynchronous to clk and only clear the flops. On their release every flop
# but the synchroniser's first stage loads its own reset value, so recovery and removal are
# left untimed.
set_false_path -from [get_ports {en rst_n}]

set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {pd fast ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
