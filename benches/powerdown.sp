majra power-down current
.param vddd = {vdd}
.param vin = 0.5322

* Power-down comes in the latch pulse of decision 3 of the first conversion, as
* it does in the wake deck's second, and is not released within the run.
.param sleep = 1.52u
.param release = 10u
.param rail_low = {sleep + 100n}
.param rail_high = {release - 300n}
.param settled = {sleep + 1.5u}
.param late = {sleep + 2.5u}
.param window_end = {sleep + 3.5u}

.include ../cells/majra_core.spice
.include ../cells/power_gating.spice
.include logic_harness.spice
.include wake_circuit.spice
.model logic d_cosim simulation="ivlng" delay=0.35n
+ sim_args=["$ROOT/build/majra_cosim.vvp" "+coef+7033f023613f0b4065039020013009006003"]

xgrid_first grid_first decision_grid first=1.25u count=3

.save i(vvdda) i(vvddd) i(vvddl) i(vvref)
.tran 2n {window_end + 10n} 0 10n

.include power_down.spice

.end
