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

Figures of one clean-clone run of `.ci/run` (through `make test`, with an
empty HOME) on 22 December 2026 at commit ac584d9, taken from its
`spec/values.csv` and the benches' logs. The drawn array's configuration ended
SIGNOFF PASS, and the converter's SIGNOFF OPEN, with the one row that failed,
device_stress, on the open list. The drawn DAC array is simulated extracted
(C only) in the convert, model, wake and front-end benches, and the model takes
its figures from the same corner's transistor simulations. Every other block is
simulated from its SPICE schematic with estimated wire loads, and the kit's
standard cells from the kit's netlists. The datasheet has every row at every
corner from the same run.

| Row | Limit | Typical | Worst over tt, slow and fast | Source |
|---|---|---|---|---|
| linearity, eight DC inputs from the end-point line, searched coefficients | 1.5 LSB | 0.66 LSB | 0.81 LSB (slow) | transistors, array extracted |
| linearity_tt, the same in three mismatch samples at typical | 1.0 LSB | 0.41 LSB worst sample | typical only | transistors, array extracted |
| agreement, model against transistor codes, each less its zero-input code | 1.0 LSB | 0 | 0 | model and transistors |
| function, coefficients from the simulated weights | 1.5 LSB | 0.34 LSB | 0.67 LSB (fast) | transistors, array extracted |
| active_current, VDDA plus VREF at 500 kS/s | 250 uA | 52.9 uA | typical only | transistors, array extracted |
| wake, conversion sampled 1 us after power-down release, against one before power-down | 1 LSB | 0.0002 LSB (equal codes) | 0.0002 LSB (tt, equal codes) | transistors, array extracted |
| powerdown_current, VDDA, VDDD and VREF | 2 uA at fast | 0.24 uA (printed) | 0.47 uA (fast) | transistors, array extracted |
| noise, input-referred comparator noise, an estimate from `.noise` | 0.5 mV | 0.18 mV | 0.23 mV (fast) | schematic |
| enob, calibrated, first four weights off by up to 4.5% (d = 5%) | 9.0 bit | 9.59 bit | 9.54 bit (slow) | model |
| enob_uncalibrated, design coefficients, same weight errors | printed | 5.20 bit | 5.20 bit | model |
| startup, bias to within 1% | 600 ns | 84.4 ns | 105.0 ns (slow) | schematic |
| stability, peak return ratio of the bias loop | -2 dB | -5.14 dB | -4.96 dB (fast) | schematic |
| logic_bench, failed checks around the model | 0 | 0 | no corner | RTL and model |
| logic_reset, unknown outputs and failed checks of the reset test | 0 | 0 | no corner | RTL |
| flow_violations, routing, DRC and antenna | 0 | 0 | no corner | routed logic |
| flow_slack_slow and flow_slack_fast, 5% derate | 0 ns | 0.717 ns (slow, hold) | 0.254 ns (fast, hold) | routed logic |

Every project row holds but one, and so do the stretch row for model ENOB of
9.5 (9.54 bit worst) and the array's own configuration (DRC, LVS, extraction
and no MIM unit off its weight). The open row is device_stress: at the first
trial of an input a tenth beyond full scale, the top plate is lifted to
2.00 V, and the thin device of the bootstrapped switch that holds it sees that
much, against 1.95 V. An input at full scale takes the same device past
1.95 V as well, at the falling edge that resets the MSB and raises bit 2; the
front-end bench drives the first trial alone, so its figure does not cover
that edge. Four designs were tried (the design failures document lists them).
The split-supply row reads 0.38 uA in power-down with VDDA at 1.89 V and VDDD
at 1.71 V at fast, and the interrupted conversion gives no code. The 1 MS/s stretch mode is not built.
Each planted fault failed its row: the bias pull-up switched by PD
(startup_rails), the start-up's foot switch on the wrong polarity (wake), the
sum truncated in place of rounded (logic_bench), the P-side array's bits 3 and
4 crossed (enob) and one MSB unit on the wrong bottom plate in the array's own
configuration. At typical the converted range is plus and minus 1.784 V, a
gain error of +0.89% untrimmed, and the comparator offset read +0.05 mV (the
middle of a bisection interval of 0.094 mV). The power-down current at fast is
0.020 uA from VDDA, 0.441 uA from VDDD and 0.005 uA from VREF, of which
0.012 uA is the header's bound on the gated logic (VDDL held at VSSD). The
kit's standard-cell netlists carry no junction areas or wiring, so the
power-down figure leaves out both the always-on cells' junction leakage and
the charge that the running clock moves in their junctions and wiring, and
reads low. The crossings of the
specification's ranges, and the supplies apart, are in the crossings
document.

## Model and calibration

The model bench (`model`) simulates the blocks at its corner and then runs
the gated logic through `model/majra_model.sv` in Icarus. The convert bench's
weight deck gives each decision's step, one MIM unit's capacitance and the
comparator offset, with the extracted array, and a `.noise` deck of the
preamplifier gives the comparator noise, an estimate that leaves out the latch.
The first four weights are then scaled by 1 - 0.9d, 1 + 0.8d, 1 - 0.6d and
1 + 0.7d at d = 5%, and the top-plate capacitance changes by as much as their
sum. A calibration record of 1024 DAC-generated levels with random codes feeds
the coefficient search (`majra/calibrate.py`), and a coherent sine of 0.90 full
scale (4096 samples, 127 cycles) is converted with the searched and with the
design coefficients. The ENOB is the four-parameter sine fit of IEEE 1241
(`majra/enob.py`), referred to the 1024-code range. Both sine runs draw the
same noise, and every seed is fixed.

The convert bench runs the same search on a record from the model with its
own simulated weights, offset and noise, and gives the transistor conversions
the searched coefficients. The function rows take the same decisions summed
with the coefficients of the simulated weights. Each input is placed on a unit
step whose code lies within an eighth of an LSB of an integer for the searched
set, and within an eighth (or, where no step allows it, three eighths) for the
other.

The search sweeps its 64 candidates over plus and minus 5% of each design
value, MSB first, at most eight times, and then takes quarter-LSB moves of one
coefficient, or of two at once in opposite directions, while a move lowers the
error. `make sweep` records the ENOB against d at typical (the weight-error
sweep document), and `make histogram` the model's code-density INL and DNL on
a slow ramp at each corner. The search's coefficients leave a few codes
missing at slow and fast (the datasheet, Linearity).

## Cost

The last clean-clone run, of `.ci/run` at commit af7670c on 22 December 2026
(a fresh clone, an empty HOME), ended green with the same row figures and the
same Performance table as the run named under Results. It took 13 min 18 s of
wall time and 2,867 CPU seconds (47.8 CPU minutes: the user and system time of
`.ci/run` and of every process that it waited for, read by `/usr/bin/time
-v`) on a machine of 8 cores, 3.6 of them busy on average. On 2 cores those
CPU seconds alone would take at least 24 minutes, against CI's limit of 120.
`signoff/majra.toml` spent 477 s of wall time on its rows, of which the flow,
started as cores came free, was the last 214 s alone, and 261 s on its four
faults. Each bench's CPU seconds are its runs' own counts: the convert and
model scripts' `cpu.txt`, ngspice's analysis time in the deck benches and the
flow's `flow_cpu_s`. The bias, comparator, front-end, noise and logic benches
print no count, so they fall in the rest with the unit tests, the venv, the
array's configuration and the sign-off's own work. The seconds are this
machine's; the shares are given for comparison with runs on others.

| Bench | Runs | CPU seconds | Share of the run |
|---|---|---|---|
| convert | 6 (three corners, three mismatch samples) | 939 (151 to 166 a run, 10.0 to 10.6 a conversion) | 0.33 |
| wake | 3, and 3 in its fault | 394 and 370 | 0.27 |
| flow | 1 | 618 (306 s of wall time on 2.02 cores) | 0.22 |
| model | 3, and 3 in its fault | 100 and 100 | 0.07 |
| powerup | 3 | 85 | 0.03 |
| powerdown_split | 1 | 44 | 0.02 |
| the rest | | 217 | 0.08 |

Each lever was measured side by side in one run at typical, the decks as they
were at commit d25f152 against the same decks with one lever and with all, nine
simulations sharing the eight cores (CPU seconds of each ngspice process). No
lever changed a code or a decision of the convert bench's twelve conversions,
or the wake deck's codes and interrupted-conversion count; the wake deck's
power-down current moved by 1%:

| Deck | As it was | Device bypass | Steps up to 10 ns | Both |
|---|---|---|---|---|
| Twelve conversions (convert bench) | 633 s | 597 s (0.94) | 572 s (0.90) | 538 s (0.85) |

| Deck | As it was | Fine steps at the decisions only | And steps up to 10 ns |
|---|---|---|---|
| Wake deck | 604 s | 519 s (0.86) | 449 s (0.74) |

The weight deck, with both levers and each bit returned to the tracking code as
the next is lowered, went from 112 to 88 CPU seconds (0.79) in a side-by-side
pair of runs, its steps within 0.01 unit and its offset the same. The
split-supply power-down row reads a deck that enters power-down as the wake
deck does and stops after its windows, in place of a second whole wake run.

## Commands

| Command | What it does |
|---|---|
| `make sim` | The main job: the convert bench at the typical corner, which measures the DAC steps and the comparator offset and then runs twelve back-to-back conversions of the whole transistor converter with its logic and the extracted array |
| `make test` | The tests: the unit tests (pytest), then `signoff run` on `signoff/cdac_array.toml` and on `signoff/majra.toml`, whose last line is the verdict |
| `make layout` | Draws one side's DAC array into `build/gds/cdac_array.gds` and prints each weight's centroid |
| `make flow` | Takes the logic through the stock OpenROAD flow in `build/flow` and writes the placed load of the power-up deck, `benches/logic_rail.spice` |
| `make crossings` | Runs the short benches at six crossings of the specification's ranges, convert at two, and wake, comparator and convert with VDDA and VDDD apart at four, outside CI (the crossings document) |
| `make sweep` | Runs the model at typical with the first four weights off by d from 0 to 5%, outside CI, and writes the weight-error sweep document and its curve |
| `make histogram` | Runs the model's slow ramp at tt, slow and fast, outside CI, and draws `doc/histogram.png` |
| `make curves` | Draws the datasheet's deviation and wake curves from the last whole run in `build/signoff/majra` |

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
| `doc/` | The datasheet and its curves, the logic's reference, the design review, the crossings, the weight-error sweep, the design failures met, and pictures of the drawn array and the routed logic |
