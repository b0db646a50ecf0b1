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

* power-down current windows, after the floating nodes have settled
.param settled = {sleep + 1.5u}
.param late = {sleep + 2.5u}
.param window_end = {sleep + 3.5u}

.include ../cells/majra_core.spice
.include ../cells/power_gating.spice
.include logic_harness.spice
.include wake_circuit.spice
.model logic d_cosim simulation="ivlng" delay=0.35n
+ sim_args=["$ROOT/build/majra_cosim.vvp" "+coef+7033f023613f0b4065039020013009006003"]

* The reset lets go at 61 ns and the logic samples from 0.75 us, so the reference
* decides from 1.25 us, the next conversion from 3.25 us until power-down, and the
* wake conversion from 1.125 us after release.
xgrid_reference grid_reference decision_grid first=1.25u count=12
xgrid_interrupted grid_interrupted decision_grid first=3.25u count=3
xgrid_wake grid_wake decision_grid first={release + 1.125u} count=12

.save v(sample) v(valid_pin) v(code) v(xcore.ibias) i(vvdda) i(vvddd) i(vvddl) i(vvref)
.tran 2n {release + 2.85u} 0 10n

.include power_down.spice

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
