# sar_logic constraints, read by the flow, by bench/flow.sh and by the bitloop bench's margin

# Core figures by Liberty corner
# Each entry holds, in ns: conv's least fall after rdy rises (held on the conv port below), rdy's
# and cmp's falls after conv falls, and the time the DAC lines may take after rdy rises. The middle
# two come from the bitloop deck on the extracted core, run with conv falling 1 ns after the tenth
# rdy and a residue of either sign. The DAC lines get the deck's window from rdy to the next latch
# clock less the 4.6 ns that the DAC step and the preamplifier's recovery need. The bitloop bench
# reads these figures, rdy_cycle and first_rdy below, and prints its margin against them at the
# analog corner nearest each Liberty corner (row core_sdc_margin), so a core that no longer meets
# them fails. ff_n40C_1v95 has no analog corner of its own. The deck at ff, 1.9 V and -40 C, run
# outside signoff, gave 1.14, 0.96 and a 7.70 ns window, so it takes ff_hot's figures.
set core_figures {
    ss_n40C_1v60 {1.5 1.8 1.55 3.4}
    ss_100C_1v60 {1.5 1.8 1.55 3.0}
    ff_100C_1v95 {0.4 1.0 0.9 2.0}
    ff_n40C_1v95 {0.4 1.0 0.9 2.0}
}

# The bench loads one Liberty corner at a time. The flow loads its slow and fast corners together,
# so it takes the hold figures from the fast corners and the setup figures from the tightest slow
# one, since setup binds at the slow corners.
set corners {}
foreach lib [get_libs sky130_fd_sc_hd__*] {
    set corner [regsub {^sky130_fd_sc_hd__} [get_name $lib] {}]
    if {![dict exists $core_figures $corner]} {
        error "constraint.sdc has no core figures for $corner"
    }
    lappend corners $corner
}
if {$corners eq {}} {
    error "constraint.sdc needs a sky130_fd_sc_hd Liberty loaded"
}
if {[llength $corners] == 1} {
    lassign [dict get $core_figures $corners] conv_after_rdy rdy_after_conv cmp_after_conv dac_time
    set load_edge [expr {$conv_after_rdy + $rdy_after_conv}]
} else {
    set hold_figures {}
    set load_edges {}
    set dac_times {}
    dict for {corner figures} $core_figures {
        lassign $figures conv rdy cmp dac
        lappend hold_figures [list $conv $cmp]
        if {[string match ss_* $corner]} {
            lappend load_edges [expr {$conv + $rdy}]
            lappend dac_times $dac
        }
    }
    set conv_after_rdy [tcl::mathfunc::min {*}[lmap pair $hold_figures {lindex $pair 0}]]
    set cmp_after_conv [tcl::mathfunc::min {*}[lmap pair $hold_figures {lindex $pair 1}]]
    set load_edge [tcl::mathfunc::min {*}$load_edges]
    set dac_time [tcl::mathfunc::min {*}$dac_times]
}

# Clocks
# clk is the 5 MHz sampling clock.
create_clock -name clk -period 200 -waveform {0 100} [get_ports clk]

# rdy rises once a decision, at most every 8.8 ns (the bitloop deck's shortest cycle). Its falling
# edge stands for the load edge of dout and valid, the tenth rdy's fall. That fall comes early,
# because the register drops conv on the tenth rdy and conv's fall resets the latch.
set rdy_cycle 8.8
create_clock -name rdy -period $rdy_cycle -waveform [list 0 $load_edge] [get_ports rdy]

# Before the trees exist, the flow sizes against a latency a little under the 0.96 ns that the built
# rdy tree has at the slow corner, rather than none.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
} else {
    set_clock_latency 0.6 [all_clocks]
}

# Port drive and load
# clk and en get the testbench's 0.5 ns edges. rdy and cmp come from the ready detector, at 0.38 ns
# and 0.12 ns from 20 to 80 % at ss_cold.
set_input_transition 0.5 [get_ports {clk en}]
set_input_transition 0.4 [get_ports rdy]
set_input_transition 0.15 [get_ports cmp]

# The ready detector's small output inverters are sized for 10 fF on each line (the bitloop deck's
# load), so the logic and its wiring may load cmp and rdy with no more.
set_max_capacitance 0.010 [get_ports {cmp rdy}]

# Each load is the gate charge of what the port drives over a 1.8 V swing at tt, plus the top
# level's wire estimate. A DAC line drives its bit's inverter, whose pull-up scales with the bit's cap.
set_load 0.50 [get_ports {dacp[8] dacn[8]}]
set_load 0.25 [get_ports {dacp[7] dacn[7]}]
set_load 0.13 [get_ports {dacp[6] dacn[6]}]
set_load 0.072 [get_ports {dacp[5] dacn[5]}]
set_load 0.041 [get_ports {dacp[4] dacn[4]}]
set_load 0.025 [get_ports {dacp[3] dacn[3]}]
set_load 0.018 [get_ports {dacp[2] dacn[2]}]
set_load 0.015 [get_ports {dacp[1] dacn[1] dacp[0] dacn[0]}]
set_load 0.024 [get_ports smp]
set_load 0.013 [get_ports conv]

# dout and valid leave the macro into an unknown load, taken as 10 fF.
set_load 0.010 [get_ports {dout[*] valid}]

# Inputs
# en has a 2 ns setup to clk. Otherwise it is asynchronous. An edge inside the gate latch's window
# only moves the wake-up by one clk edge, which the wake bench runs, so en has no hold check.
set_input_delay -clock clk [expr {200 - 2}] [get_ports en]
set_false_path -hold -from [get_ports en]

# cmp leads rdy by at least 0.6 ns (the specification's ready_lag limit). It changes next when the
# latch resets, and the tenth decision's reset comes first.
set_input_delay -clock rdy -max [expr {$rdy_cycle - 0.6}] [get_ports cmp]
set_input_delay -clock rdy -min [expr {$conv_after_rdy + $cmp_after_conv}] [get_ports cmp]

# Outputs
# The load edge and cmp's hold count on conv falling no sooner than this after rdy rises.
set_output_delay -clock rdy -min [expr {-$conv_after_rdy}] [get_ports conv]

# A DAC line must switch within its time after rdy rises, or the step eats into the settling
# that the next decision needs.
set_output_delay -clock rdy -max [expr {$rdy_cycle - $dac_time}] [get_ports {dacp[*] dacn[*]}]

# Crossings between clk and rdy
# rdy only moves in a conversion, and the first rdy comes at least first_rdy after conv rises
# (the bitloop deck's first decision, with the residue of either sign), so a change launched by clk
# has that long to settle in the rdy registers.
set first_rdy 4.5
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rdy] $first_rdy
set_false_path -hold -from [get_clocks clk] -to [get_clocks rdy]

# A conversion ends within 140 ns of the clk edge that starts it (the specification's limit), so
# a change launched by rdy has the 60 ns left before the next clk edge.
set_max_delay -ignore_clock_latency -from [get_clocks rdy] -to [get_clocks clk] 60
set_false_path -hold -from [get_clocks rdy] -to [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
