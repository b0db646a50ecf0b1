.subckt bootstrap_switch VIN VOUT SAMPLE VDDA VSSA

* sample complement
* hold rises over about 0.3 ns, so that lift rises while the gate falls and xgate_high lets go of the
* floating capacitor early. With the gate pulled down at once, the pulldown drained the capacitor until its
* bottom plate fell 0.6 V below ground.
xinvp hold SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
xinvn hold SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, so the gate's first charge starts at once
xhold_load VSSA hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF against SAMPLE's kick

* main switch
* two devices in series with the middle grounded while holding. A single device leaks about 2 nA at ff and
* 105 C with the top plate 0.11 V below ground and VIN at 1.8 V, and the lower one here sees only 0.11 V.
* Each stays at 12 um, inside the kit's widest bin, which leaks a tenth as much a micron at l = 0.15 um.
* xmain_out holds the top plate, which reaches 2.0 V at the first trial of an input a tenth beyond full
* scale, so it sees that much from bulk and gate while holding. An input at full scale also takes it past
* 1.95 V, briefly, at the edge that resets the MSB and raises bit 2, because bit 2's bottom plate rises
* before the MSB's falls. A thick-oxide device there has too little overdrive from a VDDA boost, and its
* channel charge moved the sample by 4 mV.
xmain_in VIN gate series VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 85 ohm each at 1.8 V in
xmain_out series gate VOUT VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the upper one

* delayed sample
* late follows SAMPLE low after 2.5 to 5 ns and SAMPLE high after 2 to 3.5 ns, and plate_low is its complement.
* The long devices are always on and only limit the current, and the delay loads are grounded mos
* capacitors, because a long device switched by SAMPLE, or a load whose channel reached late, kicked these
* nodes 0.6 V beyond the rails.
xstarve starve VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 10 uA, rise in 2.5 to 5 ns
xslow1p slow SAMPLE starve VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xslow1n slow SAMPLE sink VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xsink sink VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fall after the gate's first charge
xdelay VSSA slow VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 17 fF
xslow2p late slow VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xslow2n late slow VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xlate_load VSSA late VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 17 fF against the clamp's kick
xplate_p plate_low late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 4 um of gate
xplate_n plate_low late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* middle clamp
* it must not close before the gate is off, or the sample drains into it, so it waits for late and lets go
* as soon as SAMPLE rises
xclamp_p1 clamp_mid SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of SAMPLE and late
xclamp_p2 clamp late clamp_mid VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of SAMPLE and late
xclamp_n1 clamp SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the clamp before the gate rises
xclamp_n2 clamp late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor of SAMPLE and late
xclamp series clamp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ grounds the 20 fF middle node in a few ns

* boost capacitor, top plate on the floating node
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF, so the gate keeps 94% of VDDA

* precharge while holding
* thick oxide, because its gate reaches ground while the floating node is still above VDDA at turn-off.
* It then pulls that node back to VDDA.
xcharge boost_top gate VDDA boost_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills 1.2 pF in a few ns
* plate_low grounds the bottom plate from after the gate is off until the gate has taken its first charge
* from the capacitor. Released as SAMPLE rose, the floating capacitor was dragged 0.6 V below ground.
xbottom_low boost_bottom plate_low VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the plate within 30 mV of ground

* gate off
* the cascode's drain reaches VIN plus VDDA, so it is a thick-oxide device. A thin one saw 3.7 V from bulk
* to drain while tracking and 2.6 V from drain to source when xgate_low grounded its source.
xcascode gate VDDA pulldown VSSA sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate below VIN plus 0.5 V 0.4 to 0.7 ns after SAMPLE falls
* xgate_low's channel charge goes to the floating gate when SAMPLE rises, so it is no wider than needed
xgate_low pulldown hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate 50 mV below ground at turn-on

* gate on
* the gate first takes VDDA from the capacitor with the bottom plate grounded, then rises with the bottom
* plate, which a weak xinput lifts to VIN over about 15 ns. The top plate follows as a source follower, so
* a top plate left 2 V from VIN puts no more than 1.95 V from gate to source. At full boost it put 2.5 V.
xgate_high boost_top lift gate boost_top sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ first charge in about 2 ns
xinput VIN gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the gate's ramp

* pmos gate: VDDA while holding, the bottom plate while tracking
* lift follows VIN to 0.09 V below ground, so SAMPLE and VDDA reach it only through thick oxide. xlift_guard
* is always on and keeps xlift_high's drain above its threshold.
xlift_high guard SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the guard
xlift_guard lift VSSA guard VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lift above 1 V 0.4 to 0.8 ns after SAMPLE falls
xlift_start lift SAMPLE boost_bottom VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small node
xlift_load VSSA lift VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF against SAMPLE's kick
xlift_follow lift gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than the pull-up
.ends bootstrap_switch
