* the logic and its always-on cells in d_cosim, for the convert and model decks; the
* including deck defines the model logic_aon
* The isolated outputs stay digital into the core, whose power_gating bridges them.
* The code, valid and busy leave through the record and are left unbridged.

alogic [logic_clk logic_rst_n logic_pd logic_start logic_cal logic_comp
+ logic_level11 logic_level10 logic_level9 logic_level8 logic_level7 logic_level6
+ logic_level5 logic_level4 logic_level3 logic_level2 logic_level1 logic_level0]
+ [released sample cal_sample latch_en dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ busy valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_aon

* One threshold, because a band between in_low and in_high reaches the logic as
* x, and a 0-x-1 clock edge is two rising edges in Verilog. The delay stands
* for a kit input buffer.
.model into_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
ainputs [clk rst_n pd start comp] [logic_clk logic_rst_n logic_pd logic_start logic_comp] into_logic

* calibration off, level code zero
atied [0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [logic_cal logic_level11 logic_level10 logic_level9 logic_level8 logic_level7 logic_level6
+ logic_level5 logic_level4 logic_level3 logic_level2 logic_level1 logic_level0] into_logic
