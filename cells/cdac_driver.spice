.subckt cdac_driver IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12
+ OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 VREF VSSA

* bottom-plate inverters
* widths follow the weight from 6 um (pmos) and 1.5 um (nmos) at the msb, about 800 ohm on 3.6 pF at slow,
* down to the minimum. The hvt pmos keeps leakage from VREF near 0.3 nA a micron at ff and 105 C.
xp1 OUT1 IN1 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 568 units
xn1 OUT1 IN1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 568 units
xp2 OUT2 IN2 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 319 units
xn2 OUT2 IN2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.247 as=0.247 pd=2.28 ps=2.28 $ 319 units
xp3 OUT3 IN3 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 179 units
xn3 OUT3 IN3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 179 units
xp4 OUT4 IN4 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 101 units
xn4 OUT4 IN4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp5 OUT5 IN5 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 57 units
xn5 OUT5 IN5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp6 OUT6 IN6 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn6 OUT6 IN6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp7 OUT7 IN7 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn7 OUT7 IN7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp8 OUT8 IN8 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn8 OUT8 IN8 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp9 OUT9 IN9 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn9 OUT9 IN9 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp10 OUT10 IN10 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn10 OUT10 IN10 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp11 OUT11 IN11 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn11 OUT11 IN11 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xp12 OUT12 IN12 VREF VREF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn12 OUT12 IN12 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width

* VREF decoupling
* two mim layers stacked in one 0.006 mm2 footprint. Met4 is the top of the lower capacitor and the bottom
* of the upper one, so it carries VREF while met3 goes to VSSA. Mim has no leakage, unlike a mos capacitor.
* The upper capacitor reaches VSSA through a resistor, which damps the ringing of the decoupling with the
* reference's bond inductance (Q near 10 without it) so that VREF settles within a few ns of each step.
xdecap_lower VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6 $ 10.9 pF
xdecap_upper damp VREF sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=6 mult=6 $ 10.9 pF
xdamp damp VSSA sky130_fd_pr__res_generic_po w=4.8 l=2 $ 20 ohm, twice the lc's impedance as both sides share VREF
.ends cdac_driver
