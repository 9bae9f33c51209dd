# ----------------------------------------------------------------------------
# sunchill_ctrl.sdc : clocks, crossings and derates of the control
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Source clocks
# ----------------------------------------------------------------------------

# CLK_REF is the 32.768 kHz crystal clock. OSC is held to 200 kHz, the top of
# the oscillator range over every corner, unless a power estimate sets its
# typical period first.
if {![info exists ::sunchill_osc_period]} {
    set ::sunchill_osc_period 5000
}
create_clock -name CLK_REF -period 30517.578 [get_ports CLK_REF]
create_clock -name OSC -period $::sunchill_osc_period [get_ports OSC]

# ----------------------------------------------------------------------------
# Divided clocks
# ----------------------------------------------------------------------------

# register output, found from the net that it drives
proc sunchill_driver {net} {
    return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}

# The ripple dividers are clocked from register outputs. A generated clock on
# a divider's own output stops the tree builder, so these clocks are created
# only once the tree is built. Until then the divided registers are untimed,
# which leaves placement-time repair without them.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name OSC_DIV2 -source [get_ports OSC] -divide_by 2 \
        [sunchill_driver {osc_div[0]}]
    create_generated_clock -name OSC_DIV4 -source [sunchill_driver {osc_div[0]}] \
        -master_clock OSC_DIV2 -edges {2 4 6} [sunchill_driver {osc_div[1]}]

    # The timer stages are modelled with two CLK_REF periods each rather than
    # 2^(n+1), because OpenSTA keeps times in single precision and a 1 s period
    # leaves it about 2 ns of resolution. Every edge of a stage still falls on
    # a falling CLK_REF edge plus the ripple latency, which is all that the
    # checks of the divider and the window logic need.
    create_generated_clock -name REF_DIV0 -source [get_ports CLK_REF] \
        -master_clock CLK_REF -edges {2 4 6} [sunchill_driver {timer[0]}]
    for {set stage 1} {$stage < 16} {incr stage} {
        set previous [expr {$stage - 1}]
        create_generated_clock -name REF_DIV$stage \
            -source [sunchill_driver "timer\[$previous\]"] \
            -master_clock REF_DIV$previous -divide_by 1 -invert \
            [sunchill_driver "timer\[$stage\]"]
    }
}

set reference_clocks [get_clocks -quiet {CLK_REF REF_DIV*}]
set oscillator_clocks [get_clocks -quiet {OSC OSC_DIV*}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

set control_inputs [get_ports {RST_N START WINDOW[*]}]
set_input_delay -clock CLK_REF -max 100 $control_inputs
set_input_delay -clock CLK_REF -min 0   $control_inputs
set_output_delay -clock CLK_REF -max 100 [all_outputs]
set_output_delay -clock CLK_REF -min 0   [all_outputs]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The two domains are asynchronous and meet only at two-flop synchronisers
# (window_sync, ack_sync, the reset synchronisers and COUNT read after DONE).
# Each crossing keeps a 1 us bound from launch to capture, without the clock
# latencies, and has no hold check.
set_max_delay 1000 -ignore_clock_latency -from $reference_clocks -to $oscillator_clocks
set_max_delay 1000 -ignore_clock_latency -from $oscillator_clocks -to $reference_clocks
set_false_path -hold -from $reference_clocks -to $oscillator_clocks
set_false_path -hold -from $oscillator_clocks -to $reference_clocks

# The control inputs are asynchronous to CLK_REF. RST_N is released through a
# synchroniser in each domain, START passes a two-flop synchroniser, and
# WINDOW is held for a whole conversion. They keep the bound of their input
# delay and have no hold check.
set_false_path -hold -from $control_inputs

# The oscillator reset synchroniser also holds both divide-by-4 stages in
# reset, so after osc_rst_n rises OSC_DIV2 has no edge for one OSC period and
# OSC_DIV4 none for two. The removal check against a divided edge right after
# the release therefore never applies.
if {[llength [get_clocks -quiet OSC_DIV4]]} {
    set_false_path -hold -from [get_cells -of_objects [sunchill_driver {osc_reset_sync[1]}]] \
        -to [get_clocks {OSC_DIV2 OSC_DIV4}]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
