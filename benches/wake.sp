majra wake from power-down
.param vddd = {vdd}

* The input sits at the centre of a unit step at typical, where the design
* coefficients give a raw code of 664.875, so a late bias shows as a code step
* and a tiny shift does not.
.param vin = 0.5322

* The first conversion is the reference for the wake. The bias starts at its
* operating point, and the conversion's own tracking clears the kick that the
* operating point leaves on the top plates.
* Power-down comes in the latch pulse of decision 3 of the second conversion. It
* is released 2 ns before a rising clock edge, so that the wake count starts at once.
.param sleep = 3.52u
.param release = 7.5u

* The bench holds VDDL at VSSD inside power-down, and moves it only while the
* header is off. The header's current is then the most that the gated logic
* behind it can draw, and the logic itself is not simulated.
.param rail_low = {sleep + 100n}
.param rail_high = {release - 300n}

* power-down current windows of eight clock periods each, after the floating nodes
* have settled
.param settled = {sleep + 1.5u}
.param late = {sleep + 2.5u}
.param window_end = {sleep + 3.5u}

.include ../cells/majra_core.spice
.include ../cells/power_gating.spice
.include logic_harness.spice
.model logic d_cosim simulation="ivlng" delay=0.35n
+ sim_args=["$ROOT/build/majra_cosim.vvp" "+coef+7033f023613f0b4065039020013009006003"]

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvddl vddl 0 pwl(0 {vddd} {rail_low} {vddd} {rail_low + 10n} 0 {rail_high} 0 {rail_high + 10n} {vddd})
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
vclock clock_source 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 60n 0 61n {vddd})
rreset reset_source rst_n 50
creset rst_n 0 10f
vpd pd_source 0 pwl(0 0 {sleep} 0 {sleep + 1n} {vddd} {release - 2n} {vddd} {release - 1n} 0)
rpd pd_source pd 50
cpd pd 0 10f
vstart start_source 0 {vddd}
rstart start_source start 50
cstart start 0 10f

* The outputs from d_cosim keep their reset levels in power-down, where a real
* gated output falls with VDDL. An isolation gate's leakage at fast moves by less
* than 0.05 nA between the two.
xcore inp inn vcm vref vdda 0 vddd 0 vddl clk rst_n pd released sample cal_sample latch_en
+ dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp majra_core

* pins
* The decisions do not pass through d_cosim, so their isolation gates take VDDL,
* which is what a gated output at 1 follows when the rail goes down.
xpins vddd 0 released busy valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ busy_pin valid_pin code9_pin code8_pin code7_pin code6_pin code5_pin code4_pin code3_pin code2_pin code1_pin code0_pin
+ decision1_pin decision2_pin decision3_pin decision4_pin decision5_pin decision6_pin
+ decision7_pin decision8_pin decision9_pin decision10_pin decision11_pin decision12_pin output_isolation

* code at the pins as a number
bcode code 0 v = (512*v(code9_pin) + 256*v(code8_pin) + 128*v(code7_pin) + 64*v(code6_pin) + 32*v(code5_pin)
+ + 16*v(code4_pin) + 8*v(code3_pin) + 4*v(code2_pin) + 2*v(code1_pin) + v(code0_pin)) / {vddd}

* Steps of up to 2 ns keep the long power-down affordable. Breakpoints every 0.1 ns
* from 0.6 to 2.5 ns after each rising clock edge keep the step small where the
* comparator decides, which one long step could cross with the input's sign lost.
vgrid1 grid1 0 pulse(0 1 0.6n 0.1n 0.1n 0.1n 125n)
vgrid2 grid2 0 pulse(0 1 1.0n 0.1n 0.1n 0.1n 125n)
vgrid3 grid3 0 pulse(0 1 1.4n 0.1n 0.1n 0.1n 125n)
vgrid4 grid4 0 pulse(0 1 1.8n 0.1n 0.1n 0.1n 125n)
vgrid5 grid5 0 pulse(0 1 2.2n 0.1n 0.1n 0.1n 125n)
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
rgrid3 grid3 0 1k
rgrid4 grid4 0 1k
rgrid5 grid5 0 1k

.save v(sample) v(valid_pin) v(code) v(xcore.ibias) i(vvdda) i(vvddd) i(vvddl) i(vvref)
.tran 2n {release + 2.85u}

* power-down current from every supply, settled, and again later
.meas tran ipd_dda avg i(vvdda) from={settled} to={late}
.meas tran ipd_ddd avg i(vvddd) from={settled} to={late}
.meas tran ipd_ref avg i(vvref) from={settled} to={late}
.meas tran ipd_header avg i(vvddl) from={settled} to={late}
.meas tran ipd_late_dda avg i(vvdda) from={late} to={window_end}
.meas tran ipd_late_ddd avg i(vvddd) from={late} to={window_end}
.meas tran ipd_late_ref avg i(vvref) from={late} to={window_end}
.meas tran pd_current_ua param='-(ipd_dda + ipd_ddd + ipd_ref) * 1e6'
.meas tran pd_current_late_ua param='-(ipd_late_dda + ipd_late_ddd + ipd_late_ref) * 1e6'
.meas tran pd_drift_ua param='pd_current_late_ua - pd_current_ua'
.meas tran pd_vdda_ua param='-ipd_dda * 1e6'
.meas tran pd_vddd_ua param='-ipd_ddd * 1e6'
.meas tran pd_vref_ua param='-ipd_ref * 1e6'
.meas tran pd_header_ua param='ipd_header * 1e6'

* no code from the conversion that power-down cut short
.meas tran valid_area integ v(valid_pin) from={sleep} to={release + 2.5u}
.meas tran interrupted_valids param='floor(valid_area / (vddd * 125e-9) + 0.5)'

* the reference before power-down, and the first conversion after release
.meas tran reference_valid when v(valid_pin)={vddd/2} fall=1
.meas tran reference_code find v(code) when v(valid_pin)={vddd/2} fall=1
.meas tran reference_before_sleep_ns param='(sleep - reference_valid) * 1e9'
.meas tran sampled when v(sample)={vddd/2} fall=1 td={release}
.meas tran sample_after_release_ns param='(sampled - release + 1.5n) * 1e9'
.meas tran wake_code find v(code) when v(valid_pin)={vddd/2} fall=1 td={release}
.meas tran error_lsb param='abs(wake_code - reference_code)'

* preamp tail gate at the first sample after release, against its level at the reference's sample
.meas tran ibias_reference find v(xcore.ibias) when v(sample)={vddd/2} fall=1
.meas tran ibias_sampled find v(xcore.ibias) when v(sample)={vddd/2} fall=1 td={release}
.meas tran bias_error_mv param='(ibias_reference - ibias_sampled) * 1e3'

.end
