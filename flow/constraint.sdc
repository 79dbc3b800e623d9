# Controller constraints (ps, fF)

current_design pll_ctrl

# Reference clock, 250 MHz
set ref_period 4000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Divided clock. The ring reaches 10.36 GHz at ff and -40 C, which gives
# 863 MHz (1158 ps) at N = 12, so 1150 ps covers every ratio.
set div_period 1150
create_clock -name div -period $div_period [get_ports div]

# Every crossing is a toggle taken by a two-flop synchroniser, or a bus held
# steady until its toggle has crossed (M and A into div, the count into ref).
# No edge of one clock has a fixed relation to the other, so each direction is
# held to one period of the receiving clock without clock latency, which times
# the held buses against their toggles, and hold is not checked between them.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div] $div_period
set_max_delay -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk] $ref_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# APB, 30% of the period each way
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $apb_inputs
set_input_delay -clock ref_clk -min [expr {0.05 * $ref_period}] $apb_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $apb_outputs
set_output_delay -clock ref_clk -min 0 $apb_outputs

# The sampler's decision moves 20 to 60 ps after the rising edge of ref and is
# retimed on the falling edge. Its delay is taken from the falling edge, so it
# is half a period plus the sampler's clock to output, with 400 ps allowed for
# a decision that resolves slowly near zero skew.
set_input_delay -clock ref_clk -clock_fall -max [expr {$ref_period / 2 + 400}] [get_ports early]
set_input_delay -clock ref_clk -clock_fall -min [expr {$ref_period / 2 + 20}] [get_ports early]

# Codes and enables to the analog blocks, settled within 20% of the period
set analog_outputs [get_ports {bias_en osc_en pfd_en cp_en force_up force_dn band[*] fine[*] icp[*] oe lock}]
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# The DCO's fine units, on the same budget. They sit apart from the list
# above, which a planted fault's patch takes as its context.
set fine_units [get_ports {fine_unit[*]}]
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $fine_units
set_output_delay -clock ref_clk -min 0 $fine_units

# M and A leave on the falling edge of div, and the swallow counter takes them
# near the rising edge, so they get half a period less 20%
set_output_delay -clock div -max [expr {0.2 * $div_period}] [get_ports {m[*] a[*]}]
set_output_delay -clock div -min 0 [get_ports {m[*] a[*]}]

# The reset is asynchronous and reaches only the two reset synchronisers
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
