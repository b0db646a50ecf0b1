.subckt logic_switch VDDD VDDL VSSD PD

* gate drive
* The header turns off at once and on slowly. A kit buffer would swing its gate in under a ns and draw
* about 30 mA from VDDD to charge the logic's rail, so a long pull-down ramps it over 30 to 45 ns to hold
* the inrush down. The power-up bench prints the inrush as inrush_ma and the dip on VDDD as vddd_dip_mv.
xinvp pd_b PD VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hvt, as it is off in power-down
xinvn pd_b PD VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
xoff gate pd_b VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the header off in about 4 ns
xon gate pd_b VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, VDDL within 5% in 23 ns at slow

* header
* hvt, because a plain pmos of the same width leaks 36 uA at ff and 105 C. 48 fingers of 10 um keep
* the drop near 1.6% at slow with 3 mA drawn and the leakage near 12 nA at fast.
xheader VDDL gate VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 um in the kit's widest bin
.ends logic_switch
