# The loop cells and the nets between them stay exactly as drawn, because
# the prescaler closes at the slow corner with one nand2 and light loads only.
set ::prescaler_cells {
    prescaler.toggle_reg prescaler.hold_reg prescaler.run_delay
    prescaler.toggle_gate prescaler.hold_gate prescaler.half_clk_buf div_out_buf
}
set ::prescaler_nets {
    prescaler.toggle prescaler.toggle_n prescaler.toggle_d
    prescaler.hold_n prescaler.hold_d prescaler.run_late_n
}

proc keep_prescaler {keep {cells {}}} {
    if {$cells eq {}} {
        set cells $::prescaler_cells
    }
    set command [expr {$keep ? "set_dont_touch" : "unset_dont_touch"}]
    foreach name $cells {
        $command [get_cells $name]
    }
    if {$keep} {
        foreach name $::prescaler_nets {
            set_dont_touch [get_nets $name]
        }
    }
}
