set target_mhz 480.0
# the held runs' divider release, after the ring's first clk_div rising edges, as in the lock
# bench: the co-simulated prescaler's toggle flop is unknown until a clock edge under reset
set release 10e-9

# step settings of the whole-PLL decks (the run-time record has their study)
set step(tmax) 20p
proc step_options {} {
    return "option reltol=1e-3\n"
}

# after each transient, for the run-time profile
set usage {let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected}
source [file join $root benches blocks.tcl]
spice_init

# the divider co-simulated at every corner, in the held runs too, whose clk_div edges time
# the locked runs' release
set cosim [divider_cosim 1]

# the macro and its bench surroundings, shared by every deck
proc macro {hard {snapshot ""} {start 0}} {
    global root release cosim
    set text "[divider_params $cosim].include $root/cells/kulm_clock.spice\n"
    append text {
vbench vdd_bench 0 {vdd}
vmacro vdd_bench vdd 0
rn4 n4 vdd_bench 1k
rn3 n3 vdd_bench 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
ibias vdd_bench ibias 10u
rbias vdd_bench ibias 10meg
cbias vdd_bench ibias 1p
xpll vdd 0 ref n4 n3 n2 n1 n0 hard rst_n ibias clk_out div_out kulm_clock
xroot clk_out 0 0 vdd_bench vdd_bench clk_root sky130_fd_sc_hd__clkbuf_16
croot clk_root 0 50f
cdiv div_out 0 5f
}
    append text "vhard hard_src 0 [expr {$hard ? {{vdd}} : 0}]\nrhard hard_src hard 1k\n"
    if {$snapshot eq ""} {
        append text "vrst rst_src 0 pwl(0 0 [format %.4gn [expr {$release * 1e9}]] 0 [format %.4gn [expr {$release * 1e9 + 0.1}]] {vdd})\n"
        append text "[ring_start]\n"
    } else {
        append text "vrst rst_src 0 pwl(0 0 [format %.4gn [expr {$start * 1e9}]] 0 [format %.4gn [expr {$start * 1e9 + 0.1}]] {vdd})\n.include $snapshot\n"
    }
    append text "rrst rst_src rst_n 1k\n"
    return $text
}

# a deterministic start of the ring: its first stage held at ground for the operating point
proc ring_start {} {
    return ".ic v(xpll.xvco.r1)=0\n[detector_start]"
}

# both detector flops cleared and consistent with their clocks at the start: the reference and
# the feedback low (div_out is low while the divider is held in reset)
proc detector_start {} {
    set high $::vdd
    set up [list s1 $high s2 $high s3 $high s4 0 qb $high]
    set down $up
    set text ".ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0"
    foreach {node level} $up {append text " v(xpll.xpfd.xfup.$node)=$level"}
    foreach {node level} $down {append text " v(xpll.xpfd.xfdn.$node)=$level"}
    return $text
}

# vc held by a source: the output frequency over one whole divider period after 150 ns. The
# detector's reference input is tied to div_out, so the pump gives only its reset pulses, as in
# lock, and the frequency holds within 0.03 % from the first whole divider period, which ends
# 110 to 145 ns into the run at every corner. With the reference held low instead, the down
# current stayed on from the first div_out edge and the VCO took 300 ns to settle. Every node
# is written to the raw file from 180 ns on, and div_out and clk_div to 320 ns, past the div_out
# edge 55 ns after the snapshot, for the release.
proc held {name vc hard raw} {
    set half [expr {$::vdd / 2}]
    write_deck $name "[file rootname [file tail $::argv0]] bench" "[macro $hard]
rtie div_out ref 100
vhold xpll.vc 0 $vc
.control
[step_options]tran 5p 320n 180n $::step(tmax)
$::usage
meas tran ta when v(div_out)=$half rise=1 td=150n
meas tran tb when v(div_out)=$half rise=2 td=150n
let f_mhz = 24/(tb - ta)/1e6
print f_mhz
set wr_singlescale
set wr_vecnames
let vdiv = v(div_out)
let vclk = v(xpll.clk_div)
wrdata $name.div vdiv vclk
write $raw
.endc" [divider_includes $::cosim]
}

# Block parameters, the first estimate of V480 among them, then a snapshot of each mode at
# the estimate and one Newton step from its own frequency. Sets blocks, v480 and start_ns, the
# locked runs' release in ns.
proc snapshots {} {
    global blocks v480 start_ns root dir vdd target_mhz env div_delay
    set blocks [block_parameters]
    set estimate [dict get $blocks v480]
    set slope [expr {[dict get $blocks kvco] / 1e6}]
    set highest [expr {[dict get $blocks f_top] / 1e6}]

    foreach mode {hard normal} hard {1 0} {
        held snap_$mode $estimate $hard snap_$mode.raw
    }
    simulate {snap_hard snap_normal}
    foreach mode {hard normal} {
        set f [figure snap_$mode f_mhz]
        # a frequency at the clamp has no V480
        if {abs($f - $target_mhz) > 0.02 * $target_mhz || ($target_mhz > $highest && $f <= $highest)} {
            puts stderr "[file tail $::argv0]: no V480 at this corner, $f MHz at vc = $estimate V"
            exit 1
        }
        set v480($mode) [expr {$estimate + ($target_mhz - $f) / $slope}]
        set taken [exec python3 [file join $root tools snapshot.py] [file join $dir snap_$mode.raw] \
            [file join $dir snap_$mode.ic] --after 200e-9 --before 5e-9 --threshold [expr {$vdd / 2}]]
        # every node for 120 ns is about 150 MB: only the .ic lines are kept
        file delete [file join $dir snap_$mode.raw]
        puts "v480_${mode}_v = [format %.5f $v480($mode)]"
        puts "snapshot_${mode}_ns = [format %.3f [expr {$taken * 1e9}]]"
        if {[catch {exec python3 [file join $root tools measure.py] held $dir snap_$mode $taken \
                $div_delay($env(SIGNOFF_CORNER)) 2>@ stderr} held]} {
            fail "measure.py: $held"
        }
        regexp -line {^settling .*$} $held settling
        puts $settling
        if {![regexp -line {^release_ns = (\S+)$} $held -> start] || ![string is double -strict $start]} {
            fail "no release time for $mode"
        }
        set start_ns($mode) $start
        puts "release_${mode}_ns = $start"
    }
}

# The .control lines of a run that pauses at 1 us and goes on to where measure.py's
# BENCH_next says, up to the end time given: the run's waveforms are written at each pause,
# with the lines of extra after them. The stops watch a ramp of the run's time, as in the lock
# bench (design failures).
proc paused_run {bench mode end {extra {}}} {
    set stem ${bench}_$mode
    set measure [file join $::root tools measure.py]
    return "[step_options]shell rm -f ${stem}_next.raw ${stem}_next.end
stop when v(run_us) > 1.0
tran 5p $end 0 $::step(tmax)
set ${bench}_plot = \$curplot
set next_stop = 1
while \$next_stop > 0
  let vref = v(ref)
  let vdiv = v(div_out)
  let vctl = v(xpll.vc)
  wrdata $stem.dat vref vdiv vctl
${extra}  delete all
  shell python3 $measure ${bench}_next . $mode
  load ${stem}_next.raw
  let stop_time = stop_at
  let stop_us = stop_at * 1e6
  set next_stop = \"\$&stop_time\"
  set stop_us = \"\$&stop_us\"
  setplot \$${bench}_plot
  if \$next_stop > 0
    stop when v(run_us) > \$stop_us
    resume
  end
end
"
}
