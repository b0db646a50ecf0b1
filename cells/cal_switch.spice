.subckt cal_switch VCM TOP CAL_SAMPLE VDDA VSSA

* the gate is bootstrapped because a plain nmos or pmos at 0.9 V, ss and -40 C has a few hundred kohm a micron

* sample complement
xinvp hold CAL_SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load
xinvn hold CAL_SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xhold_load VSSA hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF against CAL_SAMPLE's kick

* delayed complement
* plate_low rises about 3 ns after CAL_SAMPLE falls and falls about 10 ns after it rises. The long devices
* are always on and only limit the current.
xplate_p plate_low CAL_SAMPLE source VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xsource source VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ rise after the gate is off
xsource_load source VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 30 fF, so xplate_p's channel charge lifts source by about 10 mV
xplate_n plate_low CAL_SAMPLE sink VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xsink sink VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fall after the gate's first charge
xplate_load VSSA plate_low VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 67 fF, the delay load

* switch
* thick oxide, because the top plate reaches 2.0 V with the gate off at the first trial of an input a tenth
* beyond full scale. It leaks about 1.5 nA into a top plate 0.11 V below ground at ff and 105 C.
xmain VCM gate TOP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron about 1.7 kohm at 0.9 V, 4 fF more on TOP, l for low leakage

* boost capacitor, top plate on the floating node
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF against 30 fF on the gate

* precharge while holding
* thick oxide, so that a long CAL_SAMPLE pulse does not drain the boost capacitor at ff and 105 C and the
* gate can fall while the floating node is still high
xcharge boost_top gate VDDA boost_top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills 0.8 pF in a few ns
* the bottom plate is grounded from plate_low, after the gate is off, until the gate has taken its first
* charge from the capacitor
xbottom_low boost_bottom plate_low VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate within 50 mV of ground

* gate off
* the cascode's drain reaches VCM plus VDDA, so it is a thick-oxide device
xcascode gate VDDA pulldown VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate off in under 1 ns
xgate_low pulldown hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the cascode

* gate on
xgate_high boost_top lift gate boost_top sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first charge in about 1 ns
xinput VCM gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lifts the bottom plate in about 15 ns

* pmos gate: VDDA while holding, the bottom plate while tracking
xlift_high lift CAL_SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xlift_start lift CAL_SAMPLE boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xlift_load VSSA lift VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF against CAL_SAMPLE's kick
xlift_follow lift gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
.ends cal_switch
