# ------------------------------------------------------------------------------
# constraint.sdc   mastic_cal clock, derates and port budgets
# ------------------------------------------------------------------------------

current_design mastic_cal

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 40.0

# The channel's clock source has 1 ns edges.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set input_max  12.0
set input_min   1.0
set output_max  8.0
set output_min  0.0

# rst_n and word come from pins and are taken to settle between 1 ns and 12 ns
# after a rising clock edge, which covers the release of rst_n 10 ns after an
# edge in the channel benches. rst_n clears the registers directly, so this
# window is what keeps its release clear of recovery and removal. comp and
# sleep have no relation to the clock and each reaches only the first flop of
# its synchroniser. They are given the same window, which keeps their paths
# short against the period.
set inputs [get_ports {rst_n sleep comp word[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max $input_max $inputs
set_input_delay -clock clk -min $input_min $inputs

# code drives the DAC's own switch inverters (20 fF is assumed), and done and
# sat go to pins. The receiving side is given 8 ns of the period and no hold
# time.
set outputs [get_ports {code[*] done sat}]
set_load 0.02 $outputs
set_output_delay -clock clk -max $output_max $outputs
set_output_delay -clock clk -min $output_min $outputs
