majra logic through d_cosim, one conversion after its reset lets go

.param vdd = 1.8
.param level = 400.5

* logic
* The output delay stands for a flip-flop's clock to output at typical.
.model logic d_cosim simulation="ivlng" delay=0.35n
+ sim_args=["build/majra_cosim.vvp" "+coef+7033f023613f0b4065039020013009006003"
+ "+record+build/cosim_smoke_record.txt"]

alogic [logic_clk logic_rst_n logic_start logic_cal logic_comp
+ logic_level11 logic_level10 logic_level9 logic_level8 logic_level7 logic_level6
+ logic_level5 logic_level4 logic_level3 logic_level2 logic_level1 logic_level0]
+ [logic_sample logic_cal_sample logic_latch_en
+ logic_dac11 logic_dac10 logic_dac9 logic_dac8 logic_dac7 logic_dac6
+ logic_dac5 logic_dac4 logic_dac3 logic_dac2 logic_dac1 logic_dac0
+ logic_busy logic_valid
+ logic_code9 logic_code8 logic_code7 logic_code6 logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0] logic

* into the logic
* One threshold, because a band between in_low and in_high reaches the logic as
* x, and a 0-x-1 clock edge is two rising edges in Verilog. The delay stands
* for a kit input buffer.
.model into_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
ainputs [clk rst_n start comp] [logic_clk logic_rst_n logic_start logic_comp] into_logic

* calibration off, level code zero
atied [0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [logic_cal logic_level11 logic_level10 logic_level9 logic_level8 logic_level7 logic_level6
+ logic_level5 logic_level4 logic_level3 logic_level2 logic_level1 logic_level0] into_logic

* out of the logic
.model out_of_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
aoutputs [logic_sample logic_cal_sample logic_latch_en
+ logic_dac11 logic_dac10 logic_dac9 logic_dac8 logic_dac7 logic_dac6
+ logic_dac5 logic_dac4 logic_dac3 logic_dac2 logic_dac1 logic_dac0
+ logic_busy logic_valid
+ logic_code9 logic_code8 logic_code7 logic_code6 logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0]
+ [sample cal_sample latch_en dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ busy valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] out_of_logic

* stimulus
* The reset stands for the always-on synchroniser's output, which lets go just
* after a rising clock edge.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 126n 0 127n {vdd})
rreset reset_source rst_n 50
creset rst_n 0 10f
vstart start_source 0 pwl(0 0 10n 0 11n {vdd} 1500n {vdd} 1501n 0)
rstart start_source start 50
cstart start 0 10f

* comparator
* A trial whose units exceed the level is too large and drives comp high.
btrial trial 0 v = (568*v(dac11) + 319*v(dac10) + 179*v(dac9) + 101*v(dac8) + 57*v(dac7)
+ + 32*v(dac6) + 18*v(dac5) + 10*v(dac4) + 6*v(dac3) + 3*v(dac2) + 2*v(dac1) + v(dac0)) / {vdd}
bcomparator comp_source 0 v = {vdd/2} * (1 + tanh(8 * (v(trial) - {level})))
rcomp comp_source comp 1k
ccomp comp 0 10f

* code as a number
bcode code 0 v = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}

.control
tran 0.1n 3u
meas tran reset_release when v(rst_n)=0.9 rise=1
meas tran first_edge when v(clk)=0.9 rise=3
meas tran track_start when v(sample)=0.9 rise=1
meas tran sampled when v(sample)=0.9 fall=1
meas tran first_trial when v(dac7)=0.9 fall=1
meas tran first_latch when v(latch_en)=0.9 rise=1
meas tran last_latch when v(latch_en)=0.9 rise=12
meas tran first_trial_units find v(trial) when v(latch_en)=0.9 rise=1
meas tran valid_rise when v(valid)=0.9 rise=1
meas tran valid_fall when v(valid)=0.9 fall=1
meas tran busy_fall when v(busy)=0.9 fall=1
meas tran code_value find v(code) when v(valid)=0.9 fall=1
meas tran cal_sample_peak max v(cal_sample)
.endc

.end
