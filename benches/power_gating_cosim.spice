* power_gating for the convert and model decks: the header as transistors, and the
* always-on cells' logic in the deck's d_cosim image (rtl/majra_cosim_aon.sv)
* SAMPLE, CAL_SAMPLE, LATCH_EN and D1 to D12 are digital nets that have passed the
* isolation in the image. The bridge gives each the isolation cell's output edge,
* 0.03 to 0.06 ns into a buffer's input by the kit's tt Liberty, and the deck gives
* its delay.
.subckt power_gating VDDD VSSD VDDL CLK RST_N PD RELEASED SAMPLE CAL_SAMPLE LATCH_EN
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ SAMPLE_ISO CAL_SAMPLE_ISO LATCH_EN_ISO D1_ISO D2_ISO D3_ISO D4_ISO D5_ISO D6_ISO D7_ISO D8_ISO D9_ISO D10_ISO D11_ISO D12_ISO

* gated rail
xswitch VDDD VDDL VSSD PD logic_switch

* isolated outputs
aisolated [SAMPLE CAL_SAMPLE LATCH_EN D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12]
+ [SAMPLE_ISO CAL_SAMPLE_ISO LATCH_EN_ISO D1_ISO D2_ISO D3_ISO D4_ISO D5_ISO D6_ISO D7_ISO D8_ISO D9_ISO D10_ISO D11_ISO D12_ISO]
+ out_of_isolation
.ends power_gating

.model out_of_isolation dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.05n t_fall=0.05n
