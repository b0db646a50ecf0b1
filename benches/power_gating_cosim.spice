* power_gating for the convert and model decks: the header as transistors, and the
* always-on cells' logic in the deck's d_cosim image (rtl/majra_cosim_aon.sv)
* The bridges give each isolated output the isolation cell's delay and edge, 0.13 to
* 0.27 ns and 0.03 to 0.06 ns into a buffer's input by the kit's tt Liberty.
.subckt power_gating VDDD VSSD VDDL CLK RST_N PD RELEASED SAMPLE CAL_SAMPLE LATCH_EN
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ SAMPLE_ISO CAL_SAMPLE_ISO LATCH_EN_ISO D1_ISO D2_ISO D3_ISO D4_ISO D5_ISO D6_ISO D7_ISO D8_ISO D9_ISO D10_ISO D11_ISO D12_ISO

* gated rail
xswitch VDDD VDDL VSSD PD logic_switch

* isolation delay and edge
aisolation_in [SAMPLE CAL_SAMPLE LATCH_EN D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12]
+ [sample_d cal_sample_d latch_en_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d] into_isolation
aisolation_out [sample_d cal_sample_d latch_en_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d]
+ [SAMPLE_ISO CAL_SAMPLE_ISO LATCH_EN_ISO D1_ISO D2_ISO D3_ISO D4_ISO D5_ISO D6_ISO D7_ISO D8_ISO D9_ISO D10_ISO D11_ISO D12_ISO]
+ out_of_isolation
.ends power_gating

.model into_isolation adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.12n fall_delay=0.15n
.model out_of_isolation dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.05n t_fall=0.05n
