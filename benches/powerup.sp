majra power-up of the logic's rail

* PD is released 2 ns before a rising clock edge, which leaves VDDL the least time
* before the synchroniser lets the logic's reset go. PD returns later to time the
* isolation.
.param vddd = {vdd}
.param release = 623.5n
.param sleep = 1020n

* The header's drop is read with 4 mA drawn, more than the placed cells' capacitance
* (cload in benches/logic_rail.spice) charged from ground in a tenth of a clock period.
.param peak = 4m

.include ../cells/majra_core.spice
.include ../cells/power_gating.spice

* VDDD through a bond wire
vsupply supply 0 {vddd}
rsupply supply supply_series 1
lsupply supply_series vddd 2n

* controls
vclock clock_source 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
cclock clk 0 10f
vreset reset_source 0 {vddd}
rreset reset_source rst_n 50
creset rst_n 0 10f
vpd pd_source 0 pwl(0 {vddd} {release - 0.5n} {vddd} {release + 0.5n} 0 {sleep - 0.5n} 0 {sleep + 0.5n} {vddd})
rpd pd_source pd 50
cpd pd 0 10f

* Every output of the gated logic is taken from VDDL, as an output at 1 follows its
* rail up, so the isolation sees the rising rail at each input.
xgating vddd 0 vddl clk rst_n pd released vddl vddl vddl
+ vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ sample cal_sample latch_en d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 power_gating
xpins vddd 0 released vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ busy valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ decision1 decision2 decision3 decision4 decision5 decision6
+ decision7 decision8 decision9 decision10 decision11 decision12 output_isolation

* the gated logic as the flow placed it
* benches/logic_rail.spice is written by make flow from the routed majra_logic. Its cells'
* gate and diffusion capacitance is summed as majra/logic_load.py does, counting every
* one as charged from the rail, which overstates the load. The decap, fill and tap cells
* that the flow placed are simulated from the kit's netlists.
.include logic_rail.spice
.ic v(vddl)=0

* header copies for its drop and leakage at the corner
vquiet quiet 0 {vddd}
xheader_on quiet header_on 0 0 logic_switch
iheader_on header_on 0 {peak}
xheader_off quiet header_off 0 quiet logic_switch
vheader_off header_off 0 0

.tran 0.1n {sleep + 100n}

* rail when the logic's reset lets go
.meas tran reset_after_pd trig v(pd) val={vddd/2} fall=1 targ v(released) val={vddd/2} rise=1
.meas tran reset_after_pd_ns param='reset_after_pd * 1e9'
.meas tran vddl_at_release find v(vddl) when v(released)={vddd/2} rise=1
.meas tran vddd_at_release find v(vddd) when v(released)={vddd/2} rise=1
.meas tran vddl_drop_pct param='abs(vddd_at_release - vddl_at_release) / vddd_at_release * 100'
.meas tran rail_rise trig v(pd) val={vddd/2} fall=1 targ v(vddl) val={0.95 * vddd} rise=1
.meas tran rail_rise_ns param='rail_rise * 1e9'

* inrush from VDDD
.meas tran supply_low min v(vddd) from={release} to={release + 125n}
.meas tran vddd_dip_mv param='(vddd - supply_low) * 1e3'
.meas tran supply_peak min i(vsupply) from={release} to={release + 125n}
.meas tran inrush_ma param='-supply_peak * 1e3'

* isolated outputs while the rail rises, up to the edge that lets the reset go,
* each from its own level (ground, or VDDD for a bit held at 1)
.meas tran sample_high max v(sample) from=0 to={release + 125n}
.meas tran latch_high max v(latch_en) from=0 to={release + 125n}
.meas tran zero_bit_high max v(d2) from=0 to={release + 125n}
.meas tran one_bit_low max par('v(vddd) - v(d1)') from=0 to={release + 125n}
.meas tran valid_high max v(valid) from=0 to={release + 125n}
.meas tran decision_high max v(decision1) from=0 to={release + 125n}
.meas tran isolation_glitch_mv param='max(max(max(sample_high, latch_high), max(zero_bit_high, valid_high)), max(decision_high, one_bit_low)) * 1e3'

* isolation closing at PD without the clock
.meas tran pd_to_isolation trig v(pd) val={vddd/2} rise=1 targ v(sample) val={vddd/2} fall=1
.meas tran pd_to_isolation_ns param='pd_to_isolation * 1e9'

* header alone
.meas tran header_rail find v(header_on) at={sleep}
.meas tran header_drop_pct param='(vddd - header_rail) / vddd * 100'
.meas tran header_leak find i(vheader_off) at={sleep}
.meas tran header_off_na param='header_leak * 1e9'

.end
