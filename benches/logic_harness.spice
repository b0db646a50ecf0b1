* the logic in d_cosim and its bridges; the including deck defines the model logic and vddd

alogic [logic_clk logic_rst_n logic_start logic_cal logic_comp
+ logic_level11 logic_level10 logic_level9 logic_level8 logic_level7 logic_level6
+ logic_level5 logic_level4 logic_level3 logic_level2 logic_level1 logic_level0]
+ [logic_sample logic_cal_sample logic_latch_en
+ logic_dac11 logic_dac10 logic_dac9 logic_dac8 logic_dac7 logic_dac6
+ logic_dac5 logic_dac4 logic_dac3 logic_dac2 logic_dac1 logic_dac0
+ logic_busy logic_valid
+ logic_code9 logic_code8 logic_code7 logic_code6 logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0] logic

* One threshold, because a band between in_low and in_high reaches the logic as
* x, and a 0-x-1 clock edge is two rising edges in Verilog. The delay stands
* for a kit input buffer.
.model into_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
* The logic's reset is the always-on synchroniser's output in the core.
ainputs [clk released start comp] [logic_clk logic_rst_n logic_start logic_comp] into_logic

* calibration off, level code zero
atied [0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [logic_cal logic_level11 logic_level10 logic_level9 logic_level8 logic_level7 logic_level6
+ logic_level5 logic_level4 logic_level3 logic_level2 logic_level1 logic_level0] into_logic

.model out_of_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
aoutputs [logic_sample logic_cal_sample logic_latch_en
+ logic_dac11 logic_dac10 logic_dac9 logic_dac8 logic_dac7 logic_dac6
+ logic_dac5 logic_dac4 logic_dac3 logic_dac2 logic_dac1 logic_dac0
+ logic_busy logic_valid
+ logic_code9 logic_code8 logic_code7 logic_code6 logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0]
+ [sample cal_sample latch_en dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ busy valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] out_of_logic
