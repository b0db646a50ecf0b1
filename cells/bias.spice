.subckt bias IOUT PD VDDA VSSA
xcore IOUT PD VDDA VSSA gate gate bias_core
.ends bias

* The loop is closed in bias at the gate of the degenerated device (GATE and
* RETURN are one net there), so the stability bench can open it at that gate.
.subckt bias_core IOUT PD VDDA VSSA GATE RETURN

* power-down inverter
xpdi pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hvt, PD is at VDDD, which can sit 0.18 v below VDDA
xndi pdb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic

* beta multiplier
xn1 RETURN RETURN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low lambda, about 0.2 v overdrive
xn2 pg GATE src VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four of xn1, loop gain near -5 db
xr src VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=27 $ about 28 kohm, 2.5 ua a leg
xp3 pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short enough for a fast pg node
xp4 RETURN pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xp3

* output
xp5 IOUT pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two legs, about 5 ua out

* start-up
* The pull-up draws about 0.5 ua while the core runs. PD switches only the short device at its foot:
* a long device switched by PD moves tens of fC of channel charge at each edge, and between two off
* devices that charge drove a node far beyond the rails. The long devices stay on and hold their
* nodes at VDDA in power-down.
xs1a pull VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, half of a stack
xs1b stack VSSA pull VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=20 in one device has a broken ss model
xs1c kick PD stack VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt, off with PD at VDDD below VDDA; the ss model leaks 27 nA at l=0.5
xs2 kick RETURN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xn1, outpulls the pull-up
xs3 pg kick VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small kick into pg
xs4 kick PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp

* power-down clamps
xd1 pg pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp
xd2 RETURN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp
xd3 IOUT PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the preamp tail off
.ends bias_core
