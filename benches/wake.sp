majra wake from power-down

* The input sits at the centre of a unit step at typical, where the design
* coefficients give a raw code of 664.875, so a late bias shows as a code step
* and a tiny shift does not.
.param vin = 0.5322
.param sleep = 3u
.param release = 6u

.include ../cells/majra_core.spice
.include logic_harness.spice
.model logic d_cosim simulation="ivlng" delay=0.35n
+ sim_args=["$ROOT/build/majra_cosim.vvp" "+coef+7033f023613f0b4065039020013009006003"]

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref_series 1
lvref vref_series vref 2n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100

* input
vinp inp_source 0 {vcm + vin/2}
rinp inp_source inp 100
vinn inn_source 0 {vcm - vin/2}
rinn inn_source inn 100

* controls
* The converter runs one conversion before power-down, so the top plates hold
* tracked levels and not the kick that the operating point leaves. Power-down
* comes during the next tracking and is released 2 ns before a rising clock edge,
* so that the wake count starts at once.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 60n 0 61n {vdd})
rreset reset_source rst_n 50
creset rst_n 0 10f
vpd pd_source 0 pwl(0 0 {sleep} 0 {sleep + 1n} {vdd} {release - 2n} {vdd} {release - 1n} 0)
rpd pd_source pd 50
cpd pd 0 10f
vstart start_source 0 {vdd}
rstart start_source start 50
cstart start 0 10f

xcore inp inn vcm vref vdda 0 vddd 0 pd sample cal_sample latch_en
+ dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp majra_core

* code as a number
bcode code 0 v = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}

.save v(sample) v(valid) v(code) v(xcore.ibias) i(vvdda) i(vvref)
.tran 0.5n {release + 4.8u}

* power-down current, settled
.meas tran ipd_dda avg i(vvdda) from={sleep + 1u} to={release - 10n}
.meas tran ipd_ref avg i(vvref) from={sleep + 1u} to={release - 10n}
.meas tran pd_current_ua param='-(ipd_dda + ipd_ref) * 1e6'

* first conversion after release against the next
.meas tran sampled when v(sample)=0.9 fall=3
.meas tran sample_after_release_ns param='(sampled - release + 1.5n) * 1e9'
.meas tran wake_code find v(code) when v(valid)=0.9 fall=2
.meas tran steady_code find v(code) when v(valid)=0.9 fall=3
.meas tran error_lsb param='abs(wake_code - steady_code)'

* preamp tail gate at the first sample against its final level
.meas tran ibias_final find v(xcore.ibias) at={release + 4.7u}
.meas tran ibias_sampled find v(xcore.ibias) when v(sample)=0.9 fall=3
.meas tran bias_error_mv param='(ibias_final - ibias_sampled) * 1e3'

.end
