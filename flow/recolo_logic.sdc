# Recolo logic constraints

current_design recolo_logic
set_units -time ps -capacitance fF

# clocks
create_clock -name ref_buf -period 4000 [get_ports ref_buf]
create_clock -name fb -period 1492.5 [get_ports fb]
set_clock_uncertainty 20 [all_clocks]

# 5% on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# register port, synchronous to ref_buf
set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref_buf -max 1000 $register_inputs
set_input_delay -clock ref_buf -min 100 $register_inputs
set_output_delay -clock ref_buf -max 1000 [get_ports {rdata[*]}]
set_output_delay -clock ref_buf -min 0 [get_ports {rdata[*]}]

# window comparators, clocked by the analog block on the falling reference edge
set_input_delay -clock ref_buf -clock_fall -max 500 [get_ports {hi lo}]
set_input_delay -clock ref_buf -clock_fall -min 50 [get_ports {hi lo}]

# analog controls and status pins
set analog_outputs [get_ports {band[*] m5 m6 pump_en preset ring_en div_rst dcc_en dcc_eq bias_en lock lol stby}]
set_output_delay -clock ref_buf -max 1000 $analog_outputs
set_output_delay -clock ref_buf -min 0 $analog_outputs

# The reset enters through its own two-flop synchroniser, so only the release after it is timed.
set_false_path -from [get_ports rst_n]

# Crossings between ref_buf and fb. The enable is synchronised by two flops in the fb domain,
# the clear is released while the enable is low, and the count is read 16 reference cycles
# after the counter stopped, so each of these paths is false and no other path crosses.
set_false_path -from [get_cells fb_meter.fb_enable*] -to [get_cells fb_counter.enable_sync.meta*]
set_false_path -from [get_cells fb_meter.fb_clear*] -to [get_cells {fb_counter.count* fb_counter.enable_sync.*}]
set_false_path -from [get_cells fb_counter.count*] -to [get_cells fb_meter.count*]

# Crossings of the reference watchdog. The heartbeat enters the fb domain through two flops,
# the watchdog's clear is released while every flop behind it already holds its cleared value
# except the synchroniser and the count's lowest bit, and the lost flag returns through two
# flops. The flag also holds lock and lol directly. It is asserted at any time, and it is
# released only after the reference side has seen it, when both flops already load the value
# held, so their recovery and removal against ref_buf are false too.
set_false_path -from [get_cells heartbeat*] -to [get_cells ref_watchdog.beat_sync.meta*]
set_false_path -from [get_cells watch_clear*] -to [get_cells ref_watchdog.*]
set_false_path -from [get_cells ref_watchdog.lost*] -to [get_cells {lost_sync.meta* lock$* regs.lol$*}]
