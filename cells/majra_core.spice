.subckt majra_core VINP VINN VCM VREF VDDA VSSA VDDD VSSD VDDL CLK RST_N PD RELEASED SAMPLE CAL_SAMPLE LATCH_EN
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 COMP

* gated rail, release of its reset and isolation
xgating VDDD VSSD VDDL CLK RST_N PD RELEASED SAMPLE CAL_SAMPLE LATCH_EN D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ sample_i cal_i latch_i d1_i d2_i d3_i d4_i d5_i d6_i d7_i d8_i d9_i d10_i d11_i d12_i power_gating

* logic to analog
* VDDD and VDDA may differ by 0.18 V either way. PD and the latch clock stay on VDDD, as the pmos
* that they reach in the bias and the latch are hvt. The switches' plain pmos take SAMPLE and
* CAL_SAMPLE at VDDA from level shifters.
xpd_buf PD VSSD VSSD VDDD VDDD pd_a sky130_fd_sc_hd__buf_2
xsample_shift sample_i VSSA VDDA VDDD VDDA sample_a sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 $ output stage of the buf_4 it replaces
xcal_shift cal_i VSSA VDDA VDDD VDDA cal_a sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 $ output stage of the buf_2 it replaces
xlatch_buf latch_i VSSD VSSD VDDD VDDD latch_a sky130_fd_sc_hd__clkbuf_4

* dac bits: inverted for the p driver and buffered for the n driver, so p holds the code
xinvp1 d1_i VSSD VSSD VDDD VDDD inp1 sky130_fd_sc_hd__inv_1
xinvp2 d2_i VSSD VSSD VDDD VDDD inp2 sky130_fd_sc_hd__inv_1
xinvp3 d3_i VSSD VSSD VDDD VDDD inp3 sky130_fd_sc_hd__inv_1
xinvp4 d4_i VSSD VSSD VDDD VDDD inp4 sky130_fd_sc_hd__inv_1
xinvp5 d5_i VSSD VSSD VDDD VDDD inp5 sky130_fd_sc_hd__inv_1
xinvp6 d6_i VSSD VSSD VDDD VDDD inp6 sky130_fd_sc_hd__inv_1
xinvp7 d7_i VSSD VSSD VDDD VDDD inp7 sky130_fd_sc_hd__inv_1
xinvp8 d8_i VSSD VSSD VDDD VDDD inp8 sky130_fd_sc_hd__inv_1
xinvp9 d9_i VSSD VSSD VDDD VDDD inp9 sky130_fd_sc_hd__inv_1
xinvp10 d10_i VSSD VSSD VDDD VDDD inp10 sky130_fd_sc_hd__inv_1
xinvp11 d11_i VSSD VSSD VDDD VDDD inp11 sky130_fd_sc_hd__inv_1
xinvp12 d12_i VSSD VSSD VDDD VDDD inp12 sky130_fd_sc_hd__inv_1
xbufn1 d1_i VSSD VSSD VDDD VDDD inn1 sky130_fd_sc_hd__buf_1
xbufn2 d2_i VSSD VSSD VDDD VDDD inn2 sky130_fd_sc_hd__buf_1
xbufn3 d3_i VSSD VSSD VDDD VDDD inn3 sky130_fd_sc_hd__buf_1
xbufn4 d4_i VSSD VSSD VDDD VDDD inn4 sky130_fd_sc_hd__buf_1
xbufn5 d5_i VSSD VSSD VDDD VDDD inn5 sky130_fd_sc_hd__buf_1
xbufn6 d6_i VSSD VSSD VDDD VDDD inn6 sky130_fd_sc_hd__buf_1
xbufn7 d7_i VSSD VSSD VDDD VDDD inn7 sky130_fd_sc_hd__buf_1
xbufn8 d8_i VSSD VSSD VDDD VDDD inn8 sky130_fd_sc_hd__buf_1
xbufn9 d9_i VSSD VSSD VDDD VDDD inn9 sky130_fd_sc_hd__buf_1
xbufn10 d10_i VSSD VSSD VDDD VDDD inn10 sky130_fd_sc_hd__buf_1
xbufn11 d11_i VSSD VSSD VDDD VDDD inn11 sky130_fd_sc_hd__buf_1
xbufn12 d12_i VSSD VSSD VDDD VDDD inn12 sky130_fd_sc_hd__buf_1

* sampling
xswp VINP topp sample_a VDDA VSSA bootstrap_switch
xswn VINN topn sample_a VDDA VSSA bootstrap_switch
xcalp VCM topp cal_a VDDA VSSA cal_switch
xcaln VCM topn cal_a VDDA VSSA cal_switch

* dac
xdrvp inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 VREF VSSA cdac_driver
xdrvn inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 VREF VSSA cdac_driver
xarrayp topp botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 VSSA cdac_array
xarrayn topn botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 VSSA cdac_array

* comparator
xbias ibias pd_a VDDA VSSA bias
xpreamp topp topn prep pren ibias VDDA VSSA preamp
xlatch prep pren latch_a outp outn VDDA VSSA strongarm

* analog to logic
* a level shifter, because a VDDD buffer leaks about 10 nA from an input at VDDA 0.18 V below it at fast
xcomp_shift outp VSSD VDDD VDDA VDDD COMP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 $ smallest, it drives one bridge
* keeps the latch outputs equally loaded
xdummy_shift outn VSSD VDDD VDDA VDDD dummy sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
.ends majra_core

