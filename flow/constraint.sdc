# ----------------------------------------------------------------------------
# constraint.sdc  Clocks and ports of the search logic
# ----------------------------------------------------------------------------

# VCO clock
# Time the ring at 50 ns (20 MHz). The oscillator bench reads its highest
# frequency at ss_cold (11.05 MHz, 9.80 at tt, 7.59 at ff_hot) and 11.97 MHz
# there at 1.98 V. The margin covers ring mismatch and the passive corners
# crossed with the transistor ones, which are not run.
set clock_period 50.0
create_clock -name clock -period $clock_period [get_ports clock]
set_clock_uncertainty -setup 0.5 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# Reference, 32.768 kHz
# The reference reaches only the synchroniser's data pin, so its clock is
# virtual.
set reference_period [expr {1.0e9 / 32768.0}]
create_clock -name reference -period $reference_period

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input arrivals
set_input_delay 0.0 -clock reference [get_ports reference]
set_input_delay 0.0 -clock clock [get_ports {reset_n code_select code_pins[*]}]

# Asynchronous inputs
# Bound every input by one VCO period and drop its hold and removal checks.
# The reference, reset_n and code_select enter through two-flop
# synchronisers, and code_pins and code_select pass straight to the outputs,
# so none of them changes on a clock edge.
set asynchronous [get_ports {reference reset_n code_select code_pins[*]}]
set_max_delay -ignore_clock_latency $clock_period -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs to the core's trim switches
set_output_delay 0.0 -clock clock [all_outputs]
