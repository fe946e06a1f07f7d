# Mausel control logic constraints

source /opt/signoff/sdc.tcl

# Clock
# The 6 ns cycle is the macro's bench cycle at 1.2 V, its shortest.
set clk_period 6.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pin drive and load
# The benches drive every pin through a kit buf_1. The registered outputs stand for the
# timing block, the decoder and the write drivers, about 20 fF at the heaviest (LOWV_Q).
set inputs [get_ports {CE WE A[*] D[*] LOWV RST_N}]
set timing_inputs [get_ports {DONE BUSY}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $timing_inputs
set_load 0.020 [all_outputs]

# Macro inputs
# The inputs change as CLK falls, and CLK stays high and low for at least 1.0 ns, so they
# settle 1.0 ns before the edge and hold for 1.0 ns after it. They count from the CLK pin,
# where the macro's clock gate sits.
set_input_delay -clock CLK -max [expr {$clk_period - 1.0}] $inputs
set_input_delay -clock CLK -min 1.0 $inputs

# Count the inner budgets from the registers' clock
# The timing block starts from ACT, so DONE, BUSY and the registered outputs follow the
# registers, wherever the flow's clock tree puts them.
set inside [at_mean_arrival CLK]

# Timing block inputs
# DONE and BUSY come from the self-timed chain of the same access. Bound their release to
# 4.0 ns after the edge, which leaves the chain 2 ns to clear before the next one.
set_input_delay {*}$inside -max 4.0 $timing_inputs
set_input_delay {*}$inside -min 1.0 $timing_inputs

# Registered outputs
# The decoder opens the word line 0.9 ns after the edge at 1.08 V, and the address, data and
# write select must be there first. The 0.3 ns that the access timing allows the registers
# is tighter than the slow Liberty's clock-to-Q alone, so the word line sets the budget.
set_output_delay {*}$inside -max [expr {$clk_period - 0.9}] [all_outputs]
set_output_delay {*}$inside -min 0.0 [all_outputs]
