# core figures of a made-up core, in the layout of flow/constraint.sdc
set core_figures {
    ss_n40C_1v60 {1.5 1.8 1.55 4.4}
    ss_100C_1v60 {1.5 1.8 1.55 3.2}
    ff_100C_1v95 {0.4 1.0 0.9 2.5}
    ff_n40C_1v95 {0.4 1.1 0.8 2.6}
}

set rdy_cycle 9.5
create_clock -name rdy -period $rdy_cycle [get_ports rdy]

set first_rdy 4.5
set_max_delay -from [get_clocks clk] -to [get_clocks rdy] $first_rdy
