.subckt cdac_driver IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12
+ OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 VREF VSSA

* bottom-plate inverters
* thick oxide, because a bottom plate is kicked up to 0.9 V past the rails when its top plate moves, at a
* full-scale step into tracking or a wide DAC step, and thin devices with their gates at VDDD then saw up
* to 2.75 V. Widths follow the weight from 48 um (pmos) and 12 um (nmos) at the msb, which settles within
* 0.001 LSB in 50 ns at slow, down to the minimum. The high threshold keeps leakage from VREF low.
xp1 OUT1 IN1 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 568 units
xn1 OUT1 IN1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 568 units
xp2 OUT2 IN2 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 319 units
xn2 OUT2 IN2 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=6.7 l=0.5 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 319 units
xp3 OUT3 IN3 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 179 units
xn3 OUT3 IN3 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.8 l=0.5 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ 179 units
xp4 OUT4 IN4 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 101 units
xn4 OUT4 IN4 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 101 units
xp5 OUT5 IN5 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 57 units
xn5 OUT5 IN5 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 57 units
xp6 OUT6 IN6 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 32 units
xn6 OUT6 IN6 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=0.5 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ 32 units
xp7 OUT7 IN7 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 18 units
xn7 OUT7 IN7 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp8 OUT8 IN8 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.85 l=0.5 ad=0.247 as=0.247 pd=2.28 ps=2.28 $ 10 units
xn8 OUT8 IN8 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp9 OUT9 IN9 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 6 units
xn9 OUT9 IN9 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp10 OUT10 IN10 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn10 OUT10 IN10 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp11 OUT11 IN11 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn11 OUT11 IN11 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp12 OUT12 IN12 VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn12 OUT12 IN12 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* VREF decoupling
* two mim layers stacked in one 0.006 mm2 footprint. Met4 is the top of the lower capacitor and the bottom
* of the upper one, so it carries VREF while met3 goes to VSSA. Mim has no leakage, unlike a mos capacitor.
* The upper capacitor reaches VSSA through a resistor, which damps the ringing of the decoupling with the
* reference's bond inductance (Q near 10 without it) so that VREF settles within a few ns of each step.
xdecap_lower VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6 $ 10.9 pF
xdecap_upper damp VREF sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=6 mult=6 $ 10.9 pF
xdamp damp VSSA sky130_fd_pr__res_generic_po w=4.8 l=2 $ 20 ohm, twice the lc's impedance as both sides share VREF
.ends cdac_driver
