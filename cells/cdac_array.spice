.subckt cdac_array TOP BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 BOT12 VSSA

* weights, msb first
* c0 is the capm plate and faces TOP. The met3 plate c1 lies between it and the substrate and shields it,
* so plate-to-substrate and most routing capacitance lands on the driven bottom plates and not on TOP.
xw1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=568 mult=568
xw2 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=319 mult=319
xw3 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=179 mult=179
xw4 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=101 mult=101
xw5 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=57 mult=57
xw6 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
xw7 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=18 mult=18
xw8 TOP BOT8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=10 mult=10
xw9 TOP BOT9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 mult=6
xw10 TOP BOT10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
xw11 TOP BOT11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xw12 TOP BOT12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1

.ends cdac_array
