current_design pll_ctrl

# clocks
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]
# clk_cnt is VCO/16, 4.0 ns in lock, but the band search takes it to the highest band edge, about
# 4.16 GHz (3.85 ns), so the counter is timed at 3.7 ns
set cnt_period 3.7
create_clock -name clk_cnt -period $cnt_period [get_ports clk_cnt]

# pclk is the divide-by-2 register on clk_ref. A generated clock on the register's own output
# stops clock tree synthesis, so after synthesis the flow moves the pclk registers behind a
# buffer (pclk_root, which OpenROAD may number) and the clock is defined there.
if {[llength [get_cells -quiet pclk_root*]] == 1} {
  set pclk_source [get_pins -of_objects [get_cells pclk_root*] -filter "direction == output"]
} else {
  set pclk_source [get_pins -of_objects [get_cells {clocks.pclk$*}] -filter "direction == output"]
}
create_generated_clock -name pclk -source [get_ports clk_ref] -divide_by 2 $pclk_source

# pclk also leaves at its port as the APB master's clock: a forwarded clock, which counts from the
# reference port through the divider as pclk does. A -source on the divider's own output, a pin with
# no clock inside the divider's loop, makes OpenSTA's search for the master clock never end.
create_generated_clock -name pclk_out -source [get_ports clk_ref] -divide_by 2 [get_ports pclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set controls [get_ports {bias_en vco_en band[*] icode[*] pfd_en force_sel[*] out_gate[*] bypass lock cal_fail}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {clk_ref clk_cnt}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $apb_inputs
set_load 0.010 [get_ports {prdata[*]}]
set_load 0.020 [get_ports pclk]
set_load 0.020 $controls

# the APB master runs on pclk_out, so its budgets count from the clock at the pclk port, which
# includes the divider and the port's buffer
set_input_delay -clock pclk_out -max 5.0 $apb_inputs
set_input_delay -clock pclk_out -min 0.5 $apb_inputs
set_output_delay -clock pclk_out -max 5.0 [get_ports {prdata[*]}]
set_output_delay -clock pclk_out -min 0.0 [get_ports {prdata[*]}]

# OpenSTA times no data into the pin that a clock is defined on, and check_setup lists an output
# without an output delay as unconstrained. This delay on the forwarded clock's own port, against
# its master (OpenSTA refuses one against the port's own clock), times no path: the port's timing
# is in the APB delays that count from it.
set_output_delay -clock clk_ref 0.0 [get_ports pclk]

# the control outputs' budgets count from the mean clock arrival at the pclk registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival pclk]
set_output_delay {*}$outside -max 4.0 $controls
set_output_delay {*}$outside -min 0.0 $controls

# rst_n is asynchronous and released through the clk_ref synchroniser, so its path keeps one
# reference period as a bound and has no hold check
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the mark toggle enters the clk_cnt domain through a two-stage synchroniser; bounded to one
# clk_cnt period so the first stage sees it within one edge
set mark_toggle [get_cells {counter.mark_toggle$*}]
set mark_stage [get_pins {counter.mark_cross.stage$*/D}]
set_max_delay $cnt_period -ignore_clock_latency -from $mark_toggle -to $mark_stage
set_false_path -hold -from $mark_toggle -to $mark_stage

# the capture bus changes within about one pclk period of the mark and is read READ_DELAY (4)
# pclk periods after it, so one pclk period bounds its delay with margin
set capture [get_cells {counter.capture[*]$*}]
set_max_delay 16.0 -ignore_clock_latency -from $capture -to [get_clocks pclk]
set_false_path -hold -from $capture -to [get_clocks pclk]

# the clk_cnt domain leaves reset through its own synchroniser on rst_ref_n
set counter_reset [get_pins {counter.cnt_reset.*$*/RESET_B}]
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks clk_ref] -to $counter_reset
set_false_path -hold -from [get_clocks clk_ref] -to $counter_reset

# the pclk domain leaves reset through its own synchroniser on rst_ref_n; its recovery check, up to
# pclk's first rise one reference period after the release, stays
set pclk_reset [get_pins {clocks.pclk_reset.*$*/RESET_B}]
# no removal check: the divider holds pclk low while rst_ref_n is low and as it rises, so no pclk
# edge comes with the release
set_false_path -hold -from [get_cells {clocks.ref_reset.rst_sync_n$*}] -to $pclk_reset
