.subckt preamp INP INN OUTP OUTN IBIAS VDDA VSSA

* tail mirror
xdiode IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for 70 mv vdsat at slow
xtail tail IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.5 times ibias, about 22 ua

* input pair
xinp OUTN INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for tail headroom, wide for gm
xinn OUTP INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xinp

* loads
xloadp OUTP VDDA VSSA sky130_fd_pr__res_high_po_0p69 l=66 $ about 32 kohm, gain near 6
xloadn OUTN VDDA VSSA sky130_fd_pr__res_high_po_0p69 l=66 $ matches xloadp

* band limit
* The output capacitors hold the bandwidth near 90 mhz to keep the integrated
* noise low, and they absorb the latch kickback.
xcapp OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff
xcapn OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcapp
.ends preamp
