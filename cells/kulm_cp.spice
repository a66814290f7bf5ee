.subckt kulm_cp_slice vdd vss pgate pcas ngate ncas up upb dn dnb enable enableb out dummy
* steering drive, one inverting gate from each input so that every switch sees the same delay
* a slice held off steers both its currents into the dummy branch and keeps its sources biased
* out's up switch (pmos, source near 1.1 V) conducts only once upb_s is below about 0.6 V, and
* its down switch (nmos, source near 0.65 V) only once dn_s is above about 1.1 V, so with equal
* edges the down window at out was the longer: -3.7 fC a cycle at tt and out = 0.8 V, drawn
* (cp_charge bench). Pull-downs of 1.5 times the width make upb_s and dn_s fall early, which
* opens the up window sooner and shuts the down window sooner: within 2.3 fC a slice over out =
* 0.65 to 0.95 V at every corner, drawn. Twice the width left ss_cold and ss_hot 3 fC a slice
* positive, and weaker pull-ups overshot by 12 fC on the drawn lines (design failures)
xpup1 upb_s up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpup2 upb_s enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup1 upb_s up nup vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stronger: upb_s falls early, so out's up switch turns on early
xnup2 nup enable vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpupb1 pupb upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpupb2 up_s enableb pupb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnupb1 up_s upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnupb2 up_s enableb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpdn1 dnb_s dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn2 dnb_s enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndn1 dnb_s dn ndn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndn2 ndn enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnb1 pdnb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdnb2 dn_s enableb pdnb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndnb1 dn_s dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stronger: dn_s falls early, so out's down switch turns off early
xndnb2 dn_s enableb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* up source, four units of wl 96 um2 for 0.3% sigma
xpsrc1 ps pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpsrc2 ps pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpsrc3 ps pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpsrc4 ps pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wide, low vsg for headroom
xpcas pc pcas ps vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* up steering, about 2 ff each on the pfd
xpout out upb_s pc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdum dummy up_s pc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* down source, four units of wl 36 um2 for 0.36% sigma
xnsrc1 ns ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsrc2 ns ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsrc3 ns ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsrc4 ns ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncas nc ncas ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* down steering
xnout out dn_s nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndum dummy dnb_s nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt kulm_cp vdd vss ibias hard up upb dn dnb out dummy bias_buf vco_bias
* reference, the unit of every nmos source
xnref nr ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* same vds as the sources, so ip is exact
xnrefc ibias ncas nr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode biases
xnpc pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode vsg plus about 0.2 v
xpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnc ncas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode vgs plus about 0.2 v
xncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up reference leg, matched to the down sources
xnleg1 nl ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnleg2 nl ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnleg3 nl ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnleg4 nl ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnlegc pbias ncas nl vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpref1 pr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpref2 pr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpref3 pr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpref4 pr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xprefc pbias pcas pr vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* buffer bias
xnbuf nbf ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbufc bias_buf ncas nbf vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* v-to-i reference, one up unit
xpvco pv pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpvcoc vco_bias pcas pv vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ a quarter of the slice cascode, same vsg

* mode inverter
xpinv hardb hard vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv hardb hard vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slices 2 to 4 steer into the dummy branch in normal mode
* their sources stay on pbias and ibias, so no bias node moves when the mode changes
xslice1 vdd vss pbias pcas ibias ncas up upb dn dnb vdd vss out dummy kulm_cp_slice
xslice2 vdd vss pbias pcas ibias ncas up upb dn dnb hard hardb out dummy kulm_cp_slice
xslice3 vdd vss pbias pcas ibias ncas up upb dn dnb hard hardb out dummy kulm_cp_slice
xslice4 vdd vss pbias pcas ibias ncas up upb dn dnb hard hardb out dummy kulm_cp_slice
.ends
