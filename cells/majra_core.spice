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


* the logic's rail, the release of its reset and the isolation of its outputs, all from VDDD
.subckt power_gating VDDD VSSD VDDL CLK RST_N PD RELEASED SAMPLE CAL_SAMPLE LATCH_EN
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ SAMPLE_ISO CAL_SAMPLE_ISO LATCH_EN_ISO D1_ISO D2_ISO D3_ISO D4_ISO D5_ISO D6_ISO D7_ISO D8_ISO D9_ISO D10_ISO D11_ISO D12_ISO

* gated rail
xswitch VDDD VDDL VSSD PD logic_switch

* release of the logic's reset
* PD or RST_N clears both flops at once, and the release passes at the second rising edge of CLK,
* so VDDL has a clock period to rise first. RELEASED is the gated logic's asynchronous reset.
xtie VSSD VSSD VDDD VDDD tie_high tie_low sky130_fd_sc_hd__conb_1
xclear PD RST_N VSSD VSSD VDDD VDDD clear_n sky130_fd_sc_hd__nor2b_1
xsync_first CLK tie_high clear_n VSSD VSSD VDDD VDDD first_stage sky130_fd_sc_hd__dfrtp_1
xsync_second CLK first_stage clear_n VSSD VSSD VDDD VDDD RELEASED sky130_fd_sc_hd__dfrtp_1

* isolation, released with the logic's reset
* Outputs are held at the levels of the logic's own reset, so the release moves none of them.
xawake_buf RELEASED VSSD VSSD VDDD VDDD awake sky130_fd_sc_hd__buf_2
xiso_sample SAMPLE awake VSSD VSSD VDDD VDDD SAMPLE_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_cal CAL_SAMPLE awake VSSD VSSD VDDD VDDD CAL_SAMPLE_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_latch LATCH_EN awake VSSD VSSD VDDD VDDD LATCH_EN_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
* dac bits at the mid code
xiso_d1 D1 awake VSSD VSSD VDDD VDDD D1_ISO sky130_fd_sc_hd__lpflow_inputiso1n_1
xiso_d2 D2 awake VSSD VSSD VDDD VDDD D2_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_d3 D3 awake VSSD VSSD VDDD VDDD D3_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_d4 D4 awake VSSD VSSD VDDD VDDD D4_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_d5 D5 awake VSSD VSSD VDDD VDDD D5_ISO sky130_fd_sc_hd__lpflow_inputiso1n_1
xiso_d6 D6 awake VSSD VSSD VDDD VDDD D6_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_d7 D7 awake VSSD VSSD VDDD VDDD D7_ISO sky130_fd_sc_hd__lpflow_inputiso1n_1
xiso_d8 D8 awake VSSD VSSD VDDD VDDD D8_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_d9 D9 awake VSSD VSSD VDDD VDDD D9_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_d10 D10 awake VSSD VSSD VDDD VDDD D10_ISO sky130_fd_sc_hd__lpflow_inputiso1n_1
xiso_d11 D11 awake VSSD VSSD VDDD VDDD D11_ISO sky130_fd_sc_hd__lpflow_inputiso1n_1
xiso_d12 D12 awake VSSD VSSD VDDD VDDD D12_ISO sky130_fd_sc_hd__lpflow_inputiso0n_1
.ends power_gating


* outputs of the gated logic at the macro's pins, held low while it sleeps
.subckt output_isolation VDDD VSSD RELEASED BUSY VALID CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DECISION1 DECISION2
+ DECISION3 DECISION4 DECISION5 DECISION6 DECISION7 DECISION8 DECISION9 DECISION10 DECISION11 DECISION12
+ BUSY_PIN VALID_PIN CODE9_PIN CODE8_PIN CODE7_PIN CODE6_PIN CODE5_PIN CODE4_PIN CODE3_PIN CODE2_PIN CODE1_PIN CODE0_PIN
+ DECISION1_PIN DECISION2_PIN DECISION3_PIN DECISION4_PIN DECISION5_PIN DECISION6_PIN DECISION7_PIN DECISION8_PIN DECISION9_PIN DECISION10_PIN DECISION11_PIN DECISION12_PIN
xawake_buf RELEASED VSSD VSSD VDDD VDDD awake sky130_fd_sc_hd__buf_2
xiso_busy BUSY awake VSSD VSSD VDDD VDDD BUSY_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_valid VALID awake VSSD VSSD VDDD VDDD VALID_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code9 CODE9 awake VSSD VSSD VDDD VDDD CODE9_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code8 CODE8 awake VSSD VSSD VDDD VDDD CODE8_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code7 CODE7 awake VSSD VSSD VDDD VDDD CODE7_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code6 CODE6 awake VSSD VSSD VDDD VDDD CODE6_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code5 CODE5 awake VSSD VSSD VDDD VDDD CODE5_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code4 CODE4 awake VSSD VSSD VDDD VDDD CODE4_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code3 CODE3 awake VSSD VSSD VDDD VDDD CODE3_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code2 CODE2 awake VSSD VSSD VDDD VDDD CODE2_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code1 CODE1 awake VSSD VSSD VDDD VDDD CODE1_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_code0 CODE0 awake VSSD VSSD VDDD VDDD CODE0_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision1 DECISION1 awake VSSD VSSD VDDD VDDD DECISION1_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision2 DECISION2 awake VSSD VSSD VDDD VDDD DECISION2_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision3 DECISION3 awake VSSD VSSD VDDD VDDD DECISION3_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision4 DECISION4 awake VSSD VSSD VDDD VDDD DECISION4_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision5 DECISION5 awake VSSD VSSD VDDD VDDD DECISION5_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision6 DECISION6 awake VSSD VSSD VDDD VDDD DECISION6_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision7 DECISION7 awake VSSD VSSD VDDD VDDD DECISION7_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision8 DECISION8 awake VSSD VSSD VDDD VDDD DECISION8_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision9 DECISION9 awake VSSD VSSD VDDD VDDD DECISION9_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision10 DECISION10 awake VSSD VSSD VDDD VDDD DECISION10_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision11 DECISION11 awake VSSD VSSD VDDD VDDD DECISION11_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
xiso_decision12 DECISION12 awake VSSD VSSD VDDD VDDD DECISION12_PIN sky130_fd_sc_hd__lpflow_inputiso0n_1
.ends output_isolation
