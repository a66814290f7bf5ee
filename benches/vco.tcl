set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

source [file join $root benches blocks.tcl]
spice_init

set clock_load [file join $root build div kulm_div_clock_load.spice]
set divider [file join $root build div kulm_div_routed.spice]

# the V-to-I fed by the pump's leg as in the macro, and the ring started from one stage at ground
set ring "
vsup vdd 0 {vdd}
rvc vc_src vc 1k
cvc vc 0 2p
[vco_feed]
.ic v(xvco.r1)=0
"

# one level's frequency at clk_out: cycles from the first rise after td, the last before stop
proc level {suffix td cycles stop} {
    return "let ta$suffix = -1
let tb$suffix = -1
meas tran ta$suffix when v(clk_out)=half rise=1 td=$td
meas tran tb$suffix when v(clk_out)=half rise=[expr {$cycles + 1}] td=$td
let f$suffix = 0
if ta$suffix > 0 & tb$suffix > ta$suffix & tb$suffix < $stop
  let f$suffix = $cycles / (tb$suffix - ta$suffix) / 1e6
end"
}

# sweep on the divider's clock load: after the steps, the refine, kvco and supply runs
set rest {
* curve points for the post script
let k = 0
while k < 7
  if fv[k] > 0
    let vpt = 0.5 + 0.1 * k
    let fpt = fv[k]
    echo "vco_point $&vpt $&fpt"
  end
  let k = k + 1
end

* range figures
if flow > 0
  echo "f_vc_low_mhz = $&flow"
end
if fhigh > 0
  echo "f_vc_high_mhz = $&fhigh"
end

* first crossing of 480 MHz, interpolated between steps
let v480 = -1
let k = 1
while k < 7
  if v480 < 0 & fv[k-1] > 0 & fv[k-1] < 480 & fv[k] >= 480
    let v480 = 0.5 + 0.1 * (k - 1) + 0.1 * (480 - fv[k-1]) / (fv[k] - fv[k-1])
  end
  let k = k + 1
end

* refine around the estimate
let found = 0
set founds = 0
set v480s = "$&v480"
if v480 > 0
  let found = 1
  let vr = v480
  let vrm = vr - 0.03
  let vrp = vr + 0.03
  set vrms = "$&vrm"
  set vrs = "$&vr"
  set vrps = "$&vrp"
  alterparam lev0 = $&vrm
  alterparam lev1 = $&vr
  alterparam lev2 = $&vrp
  alterparam lev3 = $&vrp
  reset
  tran 5p 150n 0 20p
  let tran_end_ns = time[length(time) - 1] * 1e9
  echo "tran_end_ns $&tran_end_ns"
  rusage time tranpoints accept rejected
  let clk = v(clk_div)
  let vsup = v(vdd)
  wrdata clk_div_480.dat clk vsup
  let half = v(vdd)[0] / 2
  let tar0 = -1
  let tbr0 = -1
  meas tran tar0 when v(clk_out)=half rise=1 td=10n
  meas tran tbr0 when v(clk_out)=half rise=13 td=10n
  let fr0 = 0
  if tar0 > 0 & tbr0 > tar0 & tbr0 < 50e-9
    let fr0 = 12 / (tbr0 - tar0) / 1e6
  end
  let tar1 = -1
  let tbr1 = -1
  meas tran tar1 when v(clk_out)=half rise=1 td=60n
  meas tran tbr1 when v(clk_out)=half rise=13 td=60n
  let fr1 = 0
  if tar1 > 0 & tbr1 > tar1 & tbr1 < 100e-9
    let fr1 = 12 / (tbr1 - tar1) / 1e6
  end
  let tar2 = -1
  let tbr2 = -1
  meas tran tar2 when v(clk_out)=half rise=1 td=110n
  meas tran tbr2 when v(clk_out)=half rise=13 td=110n
  let fr2 = 0
  if tar2 > 0 & tbr2 > tar2 & tbr2 < 150e-9
    let fr2 = 12 / (tbr2 - tar2) / 1e6
  end
  let found = 0
  set founds = 0
  if fr0 > 0 & fr1 > 0 & fr2 > 0
    echo "vco_point $vrms $&fr0"
    echo "vco_point $vrs $&fr1"
    echo "vco_point $vrps $&fr2"
    let found = 1
    set founds = 1
    if fr1 >= 480
      let v480 = $vrms + 0.03 * (480 - fr0) / (fr1 - fr0)
    else
      let v480 = $vrs + 0.03 * (480 - fr1) / (fr2 - fr1)
    end
    set v480s = "$&v480"
  end
end

* kvco from v480 +/- 30 mV
let kvco = 0
if $founds > 0
  let vkm = $v480s - 0.03
  let vkp = $v480s + 0.03
  set vkms = "$&vkm"
  set vkps = "$&vkp"
  alterparam lev0 = $&vkm
  alterparam lev1 = $&vkp
  alterparam lev2 = $&vkp
  reset
  tran 5p 100n 0 20p
  let tran_end_ns = time[length(time) - 1] * 1e9
  echo "tran_end_ns $&tran_end_ns"
  rusage time tranpoints accept rejected
  let half = v(vdd)[0] / 2
  let tak0 = -1
  let tbk0 = -1
  meas tran tak0 when v(clk_out)=half rise=1 td=10n
  meas tran tbk0 when v(clk_out)=half rise=13 td=10n
  let fk0 = 0
  if tak0 > 0 & tbk0 > tak0 & tbk0 < 50e-9
    let fk0 = 12 / (tbk0 - tak0) / 1e6
  end
  let tak1 = -1
  let tbk1 = -1
  meas tran tak1 when v(clk_out)=half rise=1 td=60n
  meas tran tbk1 when v(clk_out)=half rise=13 td=60n
  let fk1 = 0
  if tak1 > 0 & tbk1 > tak1 & tbk1 < 100e-9
    let fk1 = 12 / (tbk1 - tak1) / 1e6
  end
  if fk0 > 0 & fk1 > 0
    echo "vco_point $vkms $&fk0"
    echo "vco_point $vkps $&fk1"
  end
end

* the lock point over the supply range, vc held at v480
if $founds > 0
  alterparam lev0 = $v480s
  alterparam lev1 = $v480s
  alterparam lev2 = $v480s
  foreach supply 1.62 1.8 1.98
    alterparam vdd = $supply
    reset
    tran 5p 60n 0 20p
    let tran_end_ns = time[length(time) - 1] * 1e9
    echo "tran_end_ns $&tran_end_ns"
    rusage time tranpoints accept rejected
    let half = v(vdd)[0] / 2
    let tas = -1
    let tbs = -1
    meas tran tas when v(clk_out)=half rise=1 td=15n
    meas tran tbs when v(clk_out)=half rise=13 td=15n
    if tas > 0 & tbs > tas
      let fs = 12 / (tbs - tas) / 1e6
      echo "vco_supply $supply $&fs"
    end
  end
end
}

set steps ""
for {set k 0} {$k < 7} {incr k} {
    append steps [level $k [expr {$k * 50 + 10}]n [expr {$k < 2 ? 6 : 12}] [expr {($k + 1) * 50}]e-9] \n
}
write_deck vco_sweep "VCO range and lock point" "$ring
.param lev0=0.5
.param lev1=0.6
.param lev2=0.7
.param lev3=0.8
.param lev4=0.9
.param lev5=1.0
.param lev6=1.1
vvc vc_src 0 pwl(0 {lev0} 50n {lev0} 50.1n {lev1} 100n {lev1} 100.1n {lev2} 150n {lev2} 150.1n {lev3} 200n {lev3} 200.1n {lev4} 250n {lev4} 250.1n {lev5} 300n {lev5} 300.1n {lev6} 350n {lev6})
xload clk_div vdd 0 kulm_div_clock_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(clk_div) v(vdd)

* range steps
tran 5p 350n 0 20p
[tran_profile]
let half = v(vdd)\[0\] / 2
$steps
let fv = vector(7)
let fv\[0\] = f0
let fv\[1\] = f1
let fv\[2\] = f2
let fv\[3\] = f3
let fv\[4\] = f4
let fv\[5\] = f5
let fv\[6\] = f6
let flow = f0
let fhigh = f6
$rest.endc" [list $clock_load]

# top point: the routed divider counting from a reset released at 6 ns, vc at vdd
write_deck vco_top "VCO top and the routed divider" "$ring
vvc vc_src 0 {vdd}
rn4 n4 vdd 1k
rn3 n3 vdd 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
vrst rst_src 0 pwl(0 0 6n 0 6.1n {vdd})
rrst rst_src rst_n 1k
xdiv clk_div rst_n n4 n3 n2 n1 n0 div_out vdd 0 kulm_div_routed
cdiv div_out 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(clk_div) v(div_out) v(vdd) v(xdiv.prescaler_toggle)
tran 5p 230n 0 20p
[tran_profile]
let clk = v(clk_div)
let vsup = v(vdd)
let toggle = v(xdiv.prescaler_toggle)
let div = v(div_out)
wrdata clk_div_top.dat clk vsup toggle div
let half = v(vdd)\[0\] / 2
let tat = -1
let tbt = -1
let tdt1 = -1
let tdt2 = -1
meas tran tat when v(clk_div)=half rise=1 td=40n
meas tran tbt when v(clk_div)=half rise=61 td=40n
meas tran tdt1 when v(div_out)=half rise=1 td=40n
meas tran tdt2 when v(div_out)=half rise=4 td=40n
let ftop = 0
if tat > 0 & tbt > tat
  let ftop = 60 / (tbt - tat) / 1e6
end
if ftop > 0
  let vpt = v(vdd)\[0\]
  echo \"vco_point \$&vpt \$&ftop\"
  echo \"f_top_mhz = \$&ftop\"
end
if ftop > 0 & tdt1 > 0 & tdt2 > tdt1
  let ratio = (tdt2 - tdt1) / 3 / ((tbt - tat) / 60)
  echo \"div_ratio_top = \$&ratio\"
end
.endc" [list $divider]

# the co-simulated divider on the same ring, for its delay against the routed one's (DR33), at
# the corners whose whole-PLL runs co-simulate it (benches/blocks.tcl), not at the crossings
set cosim_here [info exists div_cosim_delay($env(SIGNOFF_CORNER))]
set decks {vco_sweep vco_top}
if {$cosim_here} {
lappend decks vco_cosim
write_deck vco_cosim "VCO top and the co-simulated divider" "$ring
[divider_params 1 0]vvc vc_src 0 {vdd}
rn4 n4 vdd 1k
rn3 n3 vdd 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
vrst rst_src 0 pwl(0 0 6n 0 6.1n {vdd})
rrst rst_src rst_n 1k
xdiv clk_div rst_n n4 n3 n2 n1 n0 div_out vdd 0 kulm_div
cdiv div_out 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_div) v(div_out) v(vdd)
tran 5p 230n 0 20p
[tran_profile]
let clk = v(clk_div)
let vsup = v(vdd)
let div = v(div_out)
wrdata clk_div_cosim.dat clk vsup div
.endc" [divider_includes 1]
}

set measures {ta0 ta1 ta2 ta3 ta4 ta5 ta6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tar0 tar1 tar2 tbr0 tbr1 tbr2
    tak0 tak1 tbk0 tbk1 tas tbs tat tbt tdt1 tdt2}
simulate $decks $measures

# figures of both decks; their logs together make run.log, which measure.py and plots.py read
set log ""
foreach name {vco_sweep vco_top} {
    append log [read_file [file join $dir $name.log]]
}
set handle [open [file join $dir run.log] w]
puts -nonewline $handle $log
close $handle
foreach line [split $log \n] {
    if {[regexp {^(f_vc_low_mhz|f_vc_high_mhz|f_top_mhz|div_ratio_top) = \S+$} $line]} {puts $line}
}
if {[catch {exec python3 [file join $root tools measure.py] vco $dir 2>@ stderr} measured]} {
    fail "measure.py: $measured"
}
puts $measured

# clk_div at the flops' clock pins, which sit on the clock net itself because the routed
# netlist carries capacitance only
set command [expr {$cosim_here ? "clk_div" : "clk_div_routed"}]
if {[catch {exec python3 [file join $root tools measure.py] $command $dir 2>@ stderr} measured]} {
    fail "measure.py: $measured"
}
puts $measured
if {$cosim_here} {
    puts [reversal_figures vco_cosim]
} else {
    puts "note: no co-simulated divider at $env(SIGNOFF_CORNER), where no whole-PLL run co-simulates it"
}
