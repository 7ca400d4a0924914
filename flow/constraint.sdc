current_design bowsar_ctrl

# CLOCK
set clk_period 769.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set control_lines [get_ports {dac_bit[*] dac_trk dac_rst cmp_en amp_en sel1 sel2 dump1 dump2 cal_open
                             vg_rst hold_con hold_trk cal_tie tgt_step tgt_neg trim[*]}]
set data_outputs [get_ports {dout[*] dout_valid cal_done trim_out[*]}]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# COMPARATOR DECISION
# cmp comes from the comparator's output latch, which fires on the rising edge. It resolves a
# 0.5 mV input in 9 ns at slow_cold, and 50 ns leaves room for smaller inputs. Every register
# that takes cmp is clocked on the falling edge.
set_input_delay -clock clk -max 50 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# TRIM WORD
# trim_bypass and trim_in are held while rst_n is low and are read in the first cycle after the
# synchroniser lets go, so they get the budget of a register in the surrounding logic.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {trim_bypass trim_in[*]}]
set_input_delay -clock clk -min 0 [get_ports {trim_bypass trim_in[*]}]

# RESET
# rst_n is asynchronous and reaches only the synchroniser's clear pins. Its delay is a placeholder
# under the false path.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# CONTROL LINES
# Some lines change on both edges. With an output delay against each edge, every line must
# settle within 10 ns of the clock edge that moves it, which leaves the DAC 375 ns.
set control_budget 10
set_output_delay -clock clk -max [expr {$clk_period / 2 - $control_budget}] $control_lines
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$clk_period / 2 - $control_budget}] $control_lines
set_output_delay -clock clk -min 0 $control_lines
set_output_delay -clock clk -clock_fall -add_delay -min 0 $control_lines

# DATA OUTPUTS
set_output_delay -clock clk -max [expr {$clk_period / 2}] $data_outputs
set_output_delay -clock clk -min 0 $data_outputs
