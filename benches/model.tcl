# KULM-CLOCK model bench: block simulations at the corner, then the real-number loop model
# with a 0.2 pC strike in each mode, against the analytic second-order response

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
source [file join $root benches blocks.tcl]

spice_init
set p [block_parameters]
model_build

# strike of the transistor bench: 0.2 pC out of vc at 0.2 us, 5 ns before a reference edge
set strike "+strike_q=-0.2e-12 +strike_time=200e-9 +stop=2.5e-6"
model_runs [list "model_hard [model_args $p hard $strike]" "model_normal [model_args $p normal $strike]"]

foreach mode {hard normal} {
    set loop "ip_up=[dict get $p ip_up_$mode] ip_down=[dict get $p ip_down_$mode] rp=[dict get $p rp_$mode]"
    append loop " c1=[dict get $p c1] c2=[dict get $p c2] kvco=[dict get $p kvco]"
    set parameters($mode) [loop_figures parameters {*}$loop]
    set model($mode) [loop_figures model [file join $dir model_$mode]]
    set analytic($mode) [loop_figures analytic {*}$loop v0=[dict get $p v480] q=-0.2e-12]
    set n16($mode) [loop_figures parameters {*}$loop n=16]
}

proc show {name value {scale 1}} {
    if {![string is double -strict $value]} {
        puts "$name = missing"
    } else {
        puts "$name = [format %.6g [expr {$value * $scale}]]"
    }
}

# block parameters
show v480_v [dict get $p v480]
show kvco_mhz_per_v [dict get $p kvco] 1e-6
show f_top_mhz [dict get $p f_top] 1e-6
show c1_pf [dict get $p c1] 1e12
show c2_pf [dict get $p c2] 1e12
show t_reset_ps [dict get $p t_reset] 1e12
foreach mode {hard normal} {
    show ip_up_${mode}_ua [dict get $p ip_up_$mode] 1e6
    show ip_down_${mode}_ua [dict get $p ip_down_$mode] 1e6
    show rp_${mode}_kohm [dict get $p rp_$mode] 1e-3
}

# loop parameters and recovery in each mode
foreach mode {hard normal} {
    foreach {name figure} {fn_mhz fn_mhz zeta zeta f3_mhz f3_mhz kp kp gardner_ratio gardner_ratio phase_margin_deg phase_margin_deg} {
        regexp {^(.*?)(_mhz|_deg)?$} $name -> stem unit
        show ${stem}_$mode$unit [dict get $parameters($mode) $figure]
    }
    show gardner_ratio_n16_$mode [dict get $n16($mode) gardner_ratio]
    show recovery_model_${mode}_us [dict get $model($mode) recovery_us]
    show peak_model_${mode}_mv [dict get $model($mode) peak_mv]
    show recovery_analytic_${mode}_us [dict get $analytic($mode) recovery_us]
    set m [dict get $model($mode) recovery_us]
    set a [dict get $analytic($mode) recovery_us]
    set error($mode) [expr {[string is double -strict $m] && [string is double -strict $a] && $a > 0 ? 100.0 * abs($m - $a) / $a : "missing"}]
    show analytic_error_${mode}_pct $error($mode)
}

# the specification's figures, of the hardened loop (fn_hard_mhz is printed above)
show stability_ratio [dict get $parameters(hard) gardner_ratio]
show analytic_error_pct $error(hard)
