.subckt cal_switch VCM TOP CAL_SAMPLE VDDA VSSA

* the gate is bootstrapped because a plain nmos or pmos at 0.9 V, ss and -40 C has a few hundred kohm a micron

* sample complement
xinvp hold CAL_SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load
xinvn hold CAL_SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* switch
xmain VCM gate TOP VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ron about 850 ohm at 0.9 V, 1 fF on TOP, l for low leakage

* boost capacitor, top plate on the floating node
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF against 5 fF on the gate

* precharge while holding
* hvt, so that a long CAL_SAMPLE pulse does not drain the boost capacitor at ff and 105 C
xcharge boost_top gate VDDA boost_top sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xbottom_low boost_bottom hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* gate off, cascoded because the gate reaches VCM plus VDDA
xcascode gate VDDA pulldown VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xgate_low pulldown hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* gate on
xgate_high boost_top lift gate boost_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xinput VCM gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* pmos gate: VDDA while holding, the bottom plate while tracking
xlift_high lift CAL_SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xlift_start lift CAL_SAMPLE boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xlift_follow lift gate boost_bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
.ends cal_switch
