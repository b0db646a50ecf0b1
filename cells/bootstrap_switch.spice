.subckt bootstrap_switch VIN VOUT SAMPLE VDDA VSSA

* sample complement
xinvp hold SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4.5 um of gate in about 0.1 ns
xinvn hold SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos for a centred threshold

* main switch
* two devices in series with the middle grounded while holding. A single device leaks about 2 nA at ff and
* 105 C with the top plate 0.11 V below ground and VIN at 1.8 V, and the lower one here sees only 0.11 V.
* Each stays at 12 um, inside the kit's widest bin, which leaks a tenth as much a micron at l = 0.15 um.
xmain_in VIN gate series VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 85 ohm each at 1.8 V in
xmain_out series gate VOUT VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the upper one

* middle clamp
* it must not close before the gate is off, or the sample drains into it. It follows SAMPLE low only
* after a slow inverter pair and lets go as soon as SAMPLE rises.
xslow1p slow SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up for about 3 ns
xslow1n slow SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xslow2p late slow VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xslow2n late slow VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its gate is the delay load
xclamp_p1 clamp_mid SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of SAMPLE and late
xclamp_p2 clamp late clamp_mid VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor of SAMPLE and late
xclamp_n1 clamp SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the clamp before the gate rises
xclamp_n2 clamp late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor of SAMPLE and late
xclamp series clamp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ grounds the 20 fF middle node in a few ns

* boost capacitor, top plate on the floating node
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF, so the gate keeps 94% of VDDA with the wide pulldown on it

* precharge while holding
* hvt, because a plain pmos here drains the boost capacitor by 30 mV a microsecond at ff and 105 C
* while tracking 1.8 V
xcharge boost_top gate VDDA boost_top sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills 1.2 pF in a few ns
* the bottom plate is grounded only by the delayed clamp. Grounded with hold, it is pulled down while
* the gate is still on and draws charge from the input through xinput.
xbottom_low boost_bottom clamp VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the bottom plate down in 1 ns

* gate off, cascoded because the gate reaches VIN plus VDDA
* xgate_high is still on while the gate falls and drains the boost capacitor into this pulldown, which
* drags the bottom plate and the input with it. At more than twice the width of xgate_high the gate
* falls below VIN plus a threshold in about 0.1 ns.
xcascode gate VDDA pulldown VSSA sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gate off in about 0.1 ns
xgate_low pulldown hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same as the cascode

* gate on
xgate_high boost_top lift gate boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the 60 fF gate in under 1 ns
xinput VIN gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties 1.2 pF to VIN with a time constant of about 0.35 ns

* pmos gate: VDDA while holding, the bottom plate while tracking
* the sample-gated path starts the loop and the gate-gated one carries the bottom plate up to VIN
xlift_high lift SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small node
xlift_start lift SAMPLE boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small node
xlift_follow lift gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small node
.ends bootstrap_switch
