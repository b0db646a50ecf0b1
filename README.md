# MAJRA

MAJRA is a 10-bit, 500 kS/s differential SAR ADC hard macro for SKY130 at 1.8 V,
meant for duty-cycled measurement and data-acquisition chips. The input is sampled
on the top plates of two capacitor DACs whose twelve weights are sub-binary
integers (568, 319, 179, 101, 57, 32, 18, 10, 6, 3, 2 and 1 units of a
2 x 2 um MIM capacitor, 1296 a side). A preamplified StrongARM comparator makes
twelve decisions, and the output code is the sum of one digital coefficient per
decision, so a weight may be off by 5% without a gap in the transfer. The
coefficients are input pins. A power-down pin turns the bias and the logic's
rail off, and the wake from it is bounded to 1 us.

The analog blocks are hand-written SPICE subcircuits on the SKY130 PDK. One
side's DAC unit array is drawn with klayout.db and every bench simulates it
extracted. The conversion logic is synthesisable SystemVerilog that runs inside
ngspice through `d_cosim`, on its own rail VDDL behind a header, with always-on
kit cells on VDDD that isolate its outputs and release its reset.

```
 VINP --[bootstrap_switch]--+-- TOPP --+--[preamp]==[strongarm]-- COMP --+
 VINN --[bootstrap_switch]--+-- TOPN --+      ^                          |
 VCM  --[cal_switch x2]-----+          |    [bias] <- PD                 |
                       [cdac_array x2]-+                                 v
                              ^                  +---------------------------------+
 VREF --[cdac_driver x2]------+ <-- DAC[11:0] ---| isolation |  majra_ctrl         |
                                <-- SAMPLE ------| (always   |  majra_sum          |
                                <-- LATCH_EN ----|  on, VDDD)|  (VDDL, gated)      |
                                                 +---------------------------------+
 VDDD --[logic_switch]-- VDDL          PD --> synchroniser (always on) --> reset of VDDL logic
 CLK PD START CAL CAL_LEVEL[11:0] COEF[12x12] --> logic --> isolation --> CODE[9:0] VALID BUSY DECISIONS[11:0]
```

## Results

Figures of one clean-clone run of `.ci/run` (through `make test`) on
20 December 2026, taken from its `spec/values.csv` and the benches' logs. The
drawn DAC array is simulated extracted (C only) in the convert, wake and
front-end benches. Every other block is simulated from its SPICE schematic with
estimated wire loads, and the kit's standard cells from the kit's netlists. The
bias, comparator, noise and power-up benches contain no array.

| Row | Limit | Typical | Worst over tt, slow and fast | Netlist |
|---|---|---|---|---|
| function_tt, eight DC inputs from the end-point line, coefficients from the simulated weights | 1.0 LSB | 0.65 LSB | typical only | extracted array |
| function, the same at every corner | 1.5 LSB | 0.65 LSB | 0.67 LSB (fast) | extracted array |
| function_mismatch, the same in three mismatch samples at typical | 1.0 LSB | 0.19 LSB worst sample | typical only | extracted array |
| decision_misses, conversions that differ from the prediction of the run's own steps and offset | 0 | 0 | 0, and 0 in each mismatch sample | extracted array |
| overrange, an input 10% beyond full scale and the next conversion | 0 code errors | 0 | 0 | extracted array |
| upward_trial, input half a unit below the second trial | 0.5 unit | 0 | 0 | extracted array |
| active_current, VDDA plus VREF at 500 kS/s | 250 uA | 52.4 uA | typical only | extracted array |
| wake, conversion sampled 1 us after power-down release, codes read at the pins | 1 LSB | 0.00003 LSB (equal codes) | 0.0002 LSB (slow, equal codes) | extracted array |
| interrupted_conversion, valids from a conversion cut by power-down | 0 | 0 | 0 | extracted array |
| powerdown_current, VDDA, VDDD and VREF | 2 uA at fast | 0.25 uA (printed, the row is judged at fast) | 0.87 uA (fast) | extracted array |
| dac_settling, MSB step 50 ns after its edge | 0.1 LSB | 0.0004 LSB | 0.012 LSB (slow) | extracted array |
| hold_droop, top plates held 1.6 us beyond the rails | 0.1 LSB | 0.0006 LSB | 0.045 LSB (fast) | extracted array |
| sampling_error, differential, at plus and minus full scale | 0.1 LSB | 0.060 LSB | 0.080 LSB (fast) | extracted array |
| top_parasitic, one side's top plate | 200 fF | 120 fF | 121 fF (slow) | extracted array |
| startup, bias to within 1% | 600 ns | 80.8 ns | 99.0 ns (slow) | schematic |
| stability, peak return ratio of the bias loop | -2 dB | -5.14 dB | -4.96 dB (fast) | schematic |
| startup_rails, start-up nodes beyond the rails | 200 mV | 64 mV | 73 mV (fast) | schematic |
| noise, input-referred comparator noise, an estimate from `.noise` | 0.5 mV | 0.18 mV | 0.23 mV (fast) | schematic |
| comparator_decisions, 1 mV and 0.35 mV after a large residue | 0 | 0 | 0 | schematic |
| decision_time | 5 ns | 0.31 ns | 0.41 ns (slow) | schematic |
| logic_rail_powerup, VDDL below VDDD when the logic's reset lets go | 5% | 0.024% | 0.036% (fast) | schematic, estimated logic load |
| logic_reset, unknown outputs after reset | 0 | 0 | no corner | RTL |
| units, MIM units off their weight in the extracted array (`signoff/cdac_array.toml`) | 0 | 0 | no corner | extracted array |

The calibrated rows, the model's rows and the flow rows are not built yet and
stand in `signoff/pending`. At typical the
converted range is plus and minus 1.785 V, a gain error of +0.86% untrimmed,
and the comparator offset read +0.05 mV (the middle of a bisection interval of
0.094 mV). The power-down current at fast is 0.42 uA from VDDA, 0.45 uA from
VDDD and 0.001 uA from VREF. Of the VDDD share, 0.012 uA is the header's bound
on the gated logic (VDDL held at VSSD), and about half is the running clock in
the always-on synchroniser. Two windows of the power-down average, 1 us apart,
differ by 0.003 uA. The array's own configuration passes DRC, LVS and
extraction, with 24,306 um2 a side. Its unit bench printed each weight's
extracted capacitance within 0.1% of its design ratio for weights 1 to 7, and up
to 3% high for the single unit, from wiring. `doc/cdac_array.png` is its picture, drawn by
`$PYTHON_EXE layout/picture.py build/gds/cdac_array.gds doc/cdac_array.png`.
The kit's standard-cell netlists carry no junction areas, so the always-on
cells' drain junction leakage is not in the power-down figure.

The logic's flow rows and the power-up row with the placed load were run
outside that CI run, by `make flow`, `signoff sim` of the bench `flow`, and
`signoff sim` of `powerup` at each corner. The routed logic has no routing,
DRC or antenna violation, its worst slack is 0.717 ns at slow and 0.254 ns at
fast (both hold), and it holds 1,411 cells in a core of 16,000 um2. With those
cells (23.5 pF at ss) and the decap that the flow placed on VDDL, the rail is
0.005% below VDDD at slow, 0.025% at typical and 0.038% at fast when the reset
lets go. `doc/logic.rst` (Physical design) has the corners, the constraints
and the figures, and `doc/majra_logic.png` is the routed logic's picture.

The six crossings of the specification's ranges and convert at two of them are
in `doc/crossings.rst`, and every row holds there.

## Model

The model bench (`model`) simulates the blocks at its corner and then runs
the gated logic through `model/majra_model.sv` in Icarus. The convert bench's
weight deck gives each decision's step, one MIM unit's capacitance and the
comparator offset, with the extracted array, and a `.noise` deck of the
preamplifier gives the comparator noise, an estimate that leaves out the latch.
The first four weights are then scaled by 1 - 0.9d, 1 + 0.8d, 1 - 0.6d and
1 + 0.7d at d = 5%, and the top-plate capacitance changes by as much as their
sum. A calibration record of 1024 DAC-generated levels with random codes feeds
the coefficient search, and a coherent sine of 0.90 full scale (4096 samples,
127 cycles) is converted with the searched and with the design coefficients.
Both sine runs draw the same noise, and every seed is fixed. The bench prints
`enob`, `enob_uncal` and `sweeps`, and the figures that the model used
(`offset_mv`, `noise_mv`, `c_total_ff` and `weight_1` to `weight_12` in
units). In the single runs at tt, slow and fast made while the bench was built,
with other work on the machine, the weight deck took 80 to 125 CPU seconds, the
noise deck about one, and the three Icarus runs 8 to 12 together.

## Cost

One transistor conversion with the extracted array and the always-on cells
cost 61 to 65 CPU seconds in that run, where six convert runs shared eight
cores with the other benches (`cpu.txt` in each convert run folder), against a
budget of 20 s. Against the first cut's conversion, the drawn array makes a
conversion about 1.37 times dearer, the finer steps at each latch edge 1.38
times, and the always-on cells about 2.2 times, in runs side by side on the
same machine. The whole CI run took 15 minutes of wall time and 108 CPU
minutes.

The flow bench is not in that figure. Outside CI it took 1,148 CPU seconds
over 745 s of wall time (1.5 cores of its two) in `signoff sim`, and 1,204 CPU
seconds over 795 s in `make flow`, which ran beside it. About 10 CPU minutes of
that is the router's pin access, run three times on about 910 pins.

## Commands

| Command | What it does |
|---|---|
| `make sim` | The main job: the convert bench at the typical corner, which measures the DAC steps and the comparator offset and then runs twelve back-to-back conversions of the whole transistor converter with its logic and the extracted array |
| `make test` | The tests: the unit tests (pytest), then `signoff run` on `signoff/cdac_array.toml` and on `signoff/majra.toml`, whose last line is the verdict |
| `make layout` | Draws one side's DAC array into `build/gds/cdac_array.gds` and prints each weight's centroid |
| `make flow` | Takes the logic through the stock OpenROAD flow in `build/flow` and writes the placed load of the power-up deck, `benches/logic_rail.spice` |
| `make crossings` | Runs the short benches at six crossings of the specification's ranges, and convert at two, outside CI (see `doc/crossings.rst`) |
| `make sweep` | Runs the model at typical with the first four weights off by d from 0 to 5%, outside CI, and writes `doc/sweep.rst` and `doc/sweep.png` |

Both `make sim` and `make test` create `build/venv` from `requirements.txt` when
it is missing and run the benches' scripts with it. `.ci/run` installs the Debian
packages that it finds missing, checks the design tools, runs `make test`,
prints `signoff/pending` and fails unless the verdict is SIGNOFF PASS or
SIGNOFF OPEN.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, which runs the benches at the corners, checks the drawn array's DRC,
LVS and extraction, and judges every figure against the locked limits in
`signoff/majra.limits.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`. It also needs ngspice 45 with its Icarus shim
for `d_cosim` (`ivlng.vpi` in `/usr/local/lib/ngspice`), Icarus Verilog 13,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`), Magic, Netgen, KLayout, GNU Make, Python 3.11 with the packages in
`requirements.txt` (klayout among them, for the array script), and the SKY130
PDK under `$PDK_ROOT` (default `/opt/pdk`).

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a block, and `majra_core.spice`, which wires them with the kit buffers, the header and the always-on cells at the logic interface |
| `flow/` | The logic's OpenROAD flow configuration, its constraints and the script that reads the final layout |
| `layout/` | The DAC array's drawing script and the pictures of the array and of the routed logic |
| `rtl/` | The conversion logic, the always-on cells around it and the `d_cosim` wrapper |
| `model/` | The real-number model of the sampling, the DAC and the comparator, and the Icarus top that runs the logic through it |
| `benches/` | ngspice decks of the benches, the logic harness that the converter decks share, and the configurations of the crossings and the sweep |
| `majra/` | Weights, the SAR's transfer, input placement, the end-point deviation, the coefficient search, the ENOB fit, the convert, model and logic benches' scripts, the block simulations behind the model, the array's unit count, the flow's script, the placed rail load's generator, and the tables of the crossings and the sweep |
| `tests/` | Unit tests, the logic's Icarus testbenches in `tests/logic/`, the inputs that the project writes in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | The logic's reference, the design review, the crossings, the weight-error sweep, the design failures met and a picture of the drawn array |
