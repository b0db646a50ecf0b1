* the wake and power-down decks' circuit and stimulus; the including deck sets vddd, vin, sleep,
* release, rail_low and rail_high, and includes the core's cells, the logic harness and the logic's model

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

* Breakpoints every 0.1 ns from 0.6 to 2.5 ns after each rising clock edge of a
* conversion's decisions keep the step small where the comparator decides, which
* one long step could cross with the input's sign lost. Elsewhere the step may
* grow to 10 ns.
.subckt decision_grid grid first=1u count=12
vgrid1 grid1 0 pulse(0 1 {first + 0.6n} 0.1n 0.1n 0.1n 125n {count})
vgrid2 grid2 grid1 pulse(0 1 {first + 1.0n} 0.1n 0.1n 0.1n 125n {count})
vgrid3 grid3 grid2 pulse(0 1 {first + 1.4n} 0.1n 0.1n 0.1n 125n {count})
vgrid4 grid4 grid3 pulse(0 1 {first + 1.8n} 0.1n 0.1n 0.1n 125n {count})
vgrid5 grid grid4 pulse(0 1 {first + 2.2n} 0.1n 0.1n 0.1n 125n {count})
rgrid grid 0 1k
.ends decision_grid
