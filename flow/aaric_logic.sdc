# CLOCKS
# fout/4 and div are timed at the acquisition peak of the ring, code and VP
# together: ck4 at 250 MHz, which the rows ck4_peak_model and ck4_peak_twin_*
# hold, and div at 125 MHz, above the twin's highest peak of 1125.7 MHz over
# the smallest ratio that the register takes (10).
set ref_period 20.0
set ck4_period 4.0
set div_period 8.0

create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name ck4 -period $ck4_period [get_ports ck4]
create_clock -name div -period $div_period [get_ports div]

# REFERENCE DUTY
# Nothing specifies the reference's duty cycle. We time it for 40 to 60%, the
# range that an SoC's clock source and pad buffers usually hold, so its falling
# edge may lie 2 ns either side of mid-period. The half-period paths (EARLY into
# early_held, and early_held into the integral path) lose that much of their
# setup and hold.
set ref_duty_min 0.40
set ref_edge_shift [expr {(0.5 - $ref_duty_min) * $ref_period}]
set_clock_uncertainty -rise_from [get_clocks ref] -fall_to [get_clocks ref] $ref_edge_shift
set_clock_uncertainty -fall_from [get_clocks ref] -rise_to [get_clocks ref] $ref_edge_shift

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# CROSSINGS
# Every crossing enters a two-flop synchronizer, or is a word held from its
# toggle until the synchronized toggle takes it, so no hold check applies
# across domains, and each path must settle within one period of the clock
# that receives it.
foreach from {ref ck4 div} {
    foreach to {ref ck4 div} {
        if {$from eq $to} continue
        set_max_delay [set ${to}_period] -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
        set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
}

# Reset is asynchronous and enters each domain through its own synchronizer.
set_false_path -from [get_ports rst_n]

# PORTS
# The SoC's register port is launched by the reference, and the controls are
# taken by the analog blocks as levels.
set ref_inputs [get_ports {reg_address* reg_write_data* reg_write}]
set ref_outputs [get_ports {reg_read_data* lock cal_failed cp_trim* p* cp_en vp_hold bias_en}]
set ring_outputs [get_ports {coarse_en* fine_en*}]

set_input_delay [expr 0.2 * $ref_period] -clock ref $ref_inputs

# The sampling flop launches early on the reference's rising edge and the logic
# takes it on the falling edge. Its clock-to-output on the schematic runs from
# 0.219 ns (a clear decision at ff_n40C_1v89) to 0.552 ns (near zero skew at
# ss_125C_1v71), as the loop bench's flop fit prints it.
set_input_delay -max 0.6 -clock ref [get_ports early]
set_input_delay -min 0.2 -clock ref [get_ports early]
set_output_delay [expr 0.2 * $ref_period] -clock ref $ref_outputs
set_output_delay [expr 0.2 * $ck4_period] -clock ck4 $ring_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# ENABLE LOADS
# Each enable drives one matrix or fine cell of dco_core and the route to it.
# The drawn load is the worst enable's, wire and gates, that the ring bench's
# post script prints from the extracted core (cen_load_ff_max) in signoff run
# signoff/dco_core.toml on 2026-12-26: 35.78 fF for CEN49, CEN109, CEN169 and
# CEN229 at ff_n40C_1v89, 35.02 at tt_027C_1v80 and 34.32 at ss_125C_1v71.
# The route is taken as 400 um of metal1 at the flow's capacitance per micron
# (setRC.tcl), up to 212 um along the core's enable tracks and the rest
# between the logic's ports and the core.
set enable_drawn_load 0.0358
set enable_route_um 400
set metal1_pf_per_um 1.72375e-4
set_load [expr {$enable_drawn_load + $enable_route_um * $metal1_pf_per_um}] $ring_outputs
