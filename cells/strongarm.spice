.subckt strongarm INP INN CLK OUTP OUTN VDDA VSSA

* clocked input stage
xtail tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, lengthens the integration
xinp dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm large against the latch load
xinn dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp

* cross-coupled pair
xna lp ln dp VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small latch nodes for speed
xnb ln lp dn VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xna
xpa lp ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the high side
xpb ln lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpa

* reset
* hvt, because CLK comes from a VDDD buffer and can sit 0.18 V below VDDA while the latch decides.
* A plain pmos leaks about 0.35 uA a device there at ff and 105 C. A level shifter would add 0.18 ns to
* the clock at slow.
xrlp lp CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ resets in well under a ns
xrln ln CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xrlp
xrdp dp CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears memory on dp
xrdn dn CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xrdp

* output inverters
* They give lp and ln equal loads whatever the sr latch holds. Loading the latch
* nodes with the sr gates directly favoured the previous decision.
xip setp lp VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hvt for power-down leakage
xin setp lp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xjp setn ln VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xip
xjn setn ln VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xin

* sr latch
* The pull-up stack of OUTP is narrower than that of OUTN on purpose, so the
* operating point never settles on the latch's metastable state, where both
* nor gates and the loads would draw crowbar current.
xsp1 sp setn VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series pair, hvt for leakage
xsp2 OUTP OUTN sp VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series pair
xsn1 OUTP setn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsn2 OUTP OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsp3 sn setp VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, hvt for leakage
xsp4 OUTN OUTP sn VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair
xsn3 OUTN setp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsn4 OUTN OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends strongarm
