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

Figures of the sign-off run `signoff run signoff/majra.toml` (through `make test`)
of 20 December 2026 in a clean clone by `.ci/run`, taken from its
`spec/values.csv`. Every block was simulated from its SPICE schematic with
estimated wire loads, and nothing is drawn or extracted yet.

| Row | Limit | Typical | Worst over tt, slow and fast |
|---|---|---|---|
| function_tt, eight DC inputs from the end-point line, coefficients from the simulated weights | 1.0 LSB | 0.46 LSB | typical only |
| function, the same at every corner | 1.5 LSB | 0.46 LSB | 0.71 LSB (fast) |
| active_current, VDDA plus VREF at 500 kS/s | 250 uA | 49.0 uA | typical only |
| wake, conversion sampled 1 us after power-down release | 1 LSB | 0 LSB | 0 LSB |
| powerdown_current, VDDA plus VREF | 2 uA at fast | 0.002 uA (printed by the same run, the row is judged at fast) | 0.42 uA (fast) |
| startup, bias to within 1% | 600 ns | 98.6 ns | 111.1 ns (slow) |
| stability, peak return ratio of the bias loop | -2 dB | -5.14 dB | -4.96 dB (fast) |
| noise, input-referred comparator noise, an estimate from `.noise` | 0.5 mV | 0.18 mV | 0.23 mV (fast) |
| dac_settling, MSB step 50 ns after its edge | 0.1 LSB | 0.00006 LSB | 0.0035 LSB (slow) |
| upward_trial, input half a unit below the second trial | 0.5 unit | 0 | 0 |

The calibrated rows, the model's rows and the logic's flow rows are not built yet
and stand in `signoff/pending`. At typical the converted range is plus and minus
1.780 V, a gain error of +1.08% untrimmed, from a top-plate capacitance of
12.11 pF a side of which 129 fF is parasitic. The comparator offset read 0.25 mV
on a ramp of plus and minus 12 mV in steps of 0.5 mV.

One transistor conversion cost 27 to 29 CPU seconds in that run, where six
convert runs shared eight cores, and 17 CPU seconds in an earlier run of the same
bench beside one other simulation, against a budget of 20 s. The convert bench
writes its own count to `cpu.txt` in its run folder.

## Commands

| Command | What it does |
|---|---|
| `make sim` | The main job: the convert bench at the typical corner, which measures the DAC steps and the comparator offset and then runs twelve back-to-back conversions of the whole transistor converter with its logic and the extracted array |
| `make test` | The tests: the unit tests (pytest), then `signoff run` on `signoff/cdac_array.toml` and on `signoff/majra.toml`, whose last line is the verdict |
| `make layout` | Draws one side's DAC array into `build/gds/cdac_array.gds` and prints each weight's centroid |
| `make crossings` | Runs the short benches at six crossings of the specification's ranges, and convert at two, outside CI (see `doc/crossings.rst`) |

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
Yosys, Magic, Netgen, KLayout, GNU Make, Python 3.11 with the packages in
`requirements.txt` (klayout among them, for the array script), and the SKY130
PDK under `$PDK_ROOT` (default `/opt/pdk`).

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a block, and `majra_core.spice`, which wires them with the kit buffers, the header and the always-on cells at the logic interface |
| `layout/` | The DAC array's drawing script and the script of its picture |
| `rtl/` | The conversion logic, the always-on cells around it and the `d_cosim` wrapper |
| `benches/` | ngspice decks of the benches, the logic harness that the converter decks share, and the crossings' configuration |
| `majra/` | Weights, the SAR's transfer, input placement, the end-point deviation, the convert bench's script, the array's unit count, the logic's load estimate and the crossings' table |
| `tests/` | Unit tests, the logic's Icarus testbenches in `tests/logic/` and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | The logic's reference, the design review, the crossings, the design failures met and a picture of the drawn array |
