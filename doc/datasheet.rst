MAJRA 10-bit 500 kS/s SAR ADC
=============================

MAJRA is a 10-bit, 500 kS/s differential successive-approximation ADC hard
macro for the SKY130 process at 1.8 V, meant for duty-cycled measurement and
data-acquisition chips. The input is sampled on the top plates of two
capacitor DACs with twelve sub-binary weights (568, 319, 179, 101, 57, 32, 18,
10, 6, 3, 2 and 1 units of a 2 x 2 um MIM capacitor, 1296 a side). A
preamplified StrongARM comparator makes twelve decisions, and the output code
is the sum of one digital coefficient per decision. The coefficients are input
pins. They are found by converting levels that the DAC itself generates, so a
weight may be off by 5% without a gap in the transfer and without trimming a
capacitor. A power-down pin turns off the bias and the logic's own rail, and
the first conversion after release is sampled 1 us later.

Every figure below names the run that made it and whether it comes from the
transistors (ngspice, with the drawn DAC array extracted), the schematic of a
block, the real-number model, the RTL or the routed logic. Unless a section names another run, the figures come from the clean-clone
run of the project's CI on 22 December 2026 at commit ac584d9, which ended
SIGNOFF OPEN with one project row open, the voltage across the bootstrapped
switch's top-plate device, which exceeds 1.95 V at an input a tenth beyond
full scale and at inputs within full scale too. The
table under Performance is written from that run's figures and the
sign-off's status of each row by ``majra/datasheet_table.py``.

Pins
----

================= ========= ======================================================================
Pin               Direction Function
================= ========= ======================================================================
VINP, VINN        analog in Differential input, plus and minus VREF around VCM
VCM               analog in 0.9 V common mode, used while a calibration level is sampled
VREF              supply    1.8 V reference of the DAC drivers
VDDA, VSSA        supply    Analog supply and ground
VDDD, VSSD        supply    Logic supply and ground
CLK               in        8 MHz clock
RST_N             in        Asynchronous reset, active low; assert it, or PD, once after power-up
PD                in        Power-down, active high, acts without the clock
START             in        Starts a conversion, back to back while high
CAL               in        The conversion that starts samples a DAC-generated level
CAL_LEVEL[11:0]   in        Level code for calibration mode, bit 11 the weight of 568 units
COEF[143:0]       in        Twelve coefficients, L_1 in COEF[143:132], L_12 in COEF[11:0]
CODE[9:0]         out       Offset-binary result
DECISIONS[11:0]   out       Raw decisions of the last conversion, decision 1 in bit 11
VALID             out       One-cycle strobe with each code
BUSY              out       High from the start of tracking to the code
================= ========= ======================================================================

Each coefficient is an unsigned 12-bit number in output LSBs with two
fractional bits. Every output is held low in power-down, and every input of
the gated logic is isolated there, so the pins may be driven or left at any
level while PD is high.

Operating conditions
--------------------

================================ ======================================================
Quantity                         Range
================================ ======================================================
VDDA, VDDD                       1.71 to 1.89 V
Junction temperature             -40 to 105 C
VREF                             1.8 V, through at most 1 ohm and 2 nH
VCM                              0.9 V, through at most 100 ohm
VINP, VINN                       driven through at most 100 ohm, VCM plus and minus VREF / 2
CLK                              8 MHz, edges of about 1 ns
================================ ======================================================

These are the conditions under which every bench runs. The VREF decoupling
(about 11 pF with a 20 ohm damping resistor) is inside the macro.

Timing
------

A conversion takes 16 cycles of 125 ns. The input is tracked for three cycles
(375 ns) and sampled at the rising edge that starts cycle 3. Decision k is
made at the rising edge that starts cycle 3 + k. CODE and DECISIONS are
registered, and VALID is high for one cycle, at the end of cycle 15. With START
held high the next conversion tracks from that edge, which gives 500 kS/s.
The register-level timing, the handling of START, CAL and RST_N inside a
conversion, and the power-down sequence are in the conversion logic's
reference manual (sections Conversion and Mode changes).

The always-on synchroniser and the gated logic come up in unknown states when
the supplies rise, and a state that the logic never enters from reset holds
the converter idle. RST_N or PD must therefore be asserted once after VDDA
and VDDD are up and before the first conversion. A part whose RST_N is tied
high and whose PD is held low from power-up may never convert.

After PD is released, the bias starts and tracking begins five cycles after
the first rising edge that sees the release, so a release just before an edge
samples exactly 1 us later. A conversion cut by PD gives no VALID.

Transfer
--------

The output is

   CODE = 512 + sum over k of L_k (m_k - d_k) - L_12 / 2,

rounded to the nearest integer and clamped to 0 to 1023, where d_k is decision
k and m is the mid code (``1000_1010_0110``). The design coefficients are
L_k = w_k x 1024 / 1296, so L_1 is 448.75. The converted range is plus and
minus VREF x 1296 / C_T, where C_T is one side's whole top-plate capacitance,
so top-plate sampling leaves a positive gain error, which is not trimmed.
The range, gain error and offset below are untrimmed, from the convert bench
of the CI run, and the top-plate parasitic is the front-end bench's, which
reads it from the charge that the top plate draws while tracking (the convert
bench prints 113 fF, from the switched capacitance of the extracted array and
the measured steps). The offset is read by a bisection of sampled comparator decisions to
0.094 mV, and the nominal corners, which carry no mismatch, read the middle of
the interval above zero.

========================== ========== ========== ==========
Quantity                   tt         slow       fast
========================== ========== ========== ==========
Converted range (plus and  1.784 V    1.787 V    1.781 V
minus)
Gain error                 +0.89%     +0.74%     +1.08%
Top-plate parasitic, one   124 fF     125 fF     123 fF
side, array extracted
Offset, nominal corner     +0.05 mV   +0.05 mV   +0.05 mV
========================== ========== ========== ==========

In the three fixed-seed mismatch samples at typical the offset read -15.98,
+4.92 and +1.27 mV, and the gain error +0.884%, +0.889% and +0.886%. The
offset of a part is therefore a few LSB and must be removed by the system if
it matters there.

Calibration
-----------

A calibration conversion samples a level that the DAC generates. With CAL high
the bootstrapped switches stay open, both top plates are tied to VCM, and the P
side holds CAL_LEVEL while the N side holds its complement. The conversion then
proceeds as a normal one. With coefficients that match the weights, the sum of
a level's decisions equals the same sum over the bits of CAL_LEVEL, so the
difference between the two shows how far the coefficients are from the
weights.

The search (``majra/calibrate.py``) takes a record of such conversions with
random level codes and finds the coefficients MSB first. For each coefficient
it tries 64 candidates over plus and minus 5% of its design value, with the
earlier ones fixed, and keeps the one of least mean-square error over the
levels, with the mean error (the comparator offset) removed. Each sweep ends by
scaling the set to the design sum, because the DAC is its own reference and the
error does not change when every coefficient scales together. Sweeps repeat
until nothing moves, eight at most. The search then takes quarter-LSB steps,
the coefficients' stored resolution, judged at the design sum: at each step
the one move that lowers the error most, of one coefficient up or down or of
two at once in opposite directions, until no move lowers it. The MSB's column
is tied to the lower ones, so the least error often lies along a move of two
coefficients that no single step finds. A record of 1024 levels, with levels beyond
90% of the range drawn again, converts in 2 ms. The coefficients are pins, so
they survive power-down.

Performance
-----------

Every row of the specification and of the project is listed, with the worst
figure at each corner of the CI run. Rows judged at typical alone show n/a at
the other corners, and a row taken over mismatch samples shows its worst
sample. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C,
high resistance and capacitance) and fast (ff, 1.89 V, 105 C, low resistance
and capacitance), with VREF at 1.8 V and VCM at 0.9 V. The transistor rows
simulate every analog block from its schematic with estimated wire loads, the
DAC array from its drawn layout extracted (C only), and the kit's standard
cells from the kit's netlists. The status is the sign-off's own, from its
table of the run. It reads "on the schematic" because every analog block but
the DAC array is simulated from its schematic, and "met" alone for the rows of
the logic. The one row missed, device_stress, is open.

.. include:: datasheet_table.rst

Linearity
---------

The linearity rows place each of eight DC inputs, spread from -7/8 to +7/8 of
full scale, at the centre of a unit step whose code the searched coefficients
put within an eighth of an LSB of an integer, and convert them with the whole
transistor circuit. The figure is the largest deviation of a code from the line
through the codes of the lowest and highest input, so it measures the
transfer's bow and not where a DC level falls within a code. The deviation at
each input is plotted below (``make curves``, from the CI run). The model
against the transistors on the same inputs, each less its zero-input code,
agreed exactly at every corner.

Eight inputs cannot show code widths, so the model converts a slow ramp at
each corner with its own calibration (``make histogram``, run at commit
5cf0ea2 on 21 December 2026, 33,423 conversions a corner, 32.6 hits a code).
The model takes the weights, offset and noise of the same corner's block
simulations.

============================= ========== ========== ==========
Code density, calibrated      tt         slow       fast
============================= ========== ========== ==========
Largest DNL                   0.75 LSB   1.00 LSB   1.00 LSB
Largest INL                   0.73 LSB   0.85 LSB   0.72 LSB
Missing codes                 0          10         3
============================= ========== ========== ==========

One unit of the DAC is 0.78 output LSB, so the codes are 0.78 or 1.56 LSB
wide, and the DNL sits near -0.22 and +0.56 LSB by construction. The missing
codes at slow and fast come from the search. Its coefficients differ from the
simulated weights' ratios by a quarter LSB at a few decisions, which widens
some transitions past one LSB. The search minimises the error over levels that
the DAC generates on its own unit grid, where the comparator's noise (about
0.07 of a unit) is too small to break the ties between decision patterns of
equal value, so the least error of its record is itself biased by up to a few
tenths of an LSB.

.. image:: deviation.png

.. image:: histogram.png

Weight errors and ENOB
----------------------

The model converts a coherent 0.90 full-scale sine (4096 samples, 127
cycles, IEEE 1241 four-parameter fit, referred to the 1024-code range) with the
first four weights scaled by 1 - 0.9d, 1 + 0.8d, 1 - 0.6d and 1 + 0.7d. At
d = 5% in the CI run, the calibrated ENOB was 9.59 bit at typical, 9.54 at slow
and 9.56 at fast, and with the design coefficients 5.20 at each. The search
ran its full eight 64-candidate sweeps at every corner before its quarter-LSB
moves. The quantisation of the unit
staircase and the final rounding limit the ENOB to about 9.66 bit. The sweep
of d from 0 to 5% at typical (``make sweep``, table in the weight-error sweep
document) is plotted below.

.. image:: sweep.png

Supply current
--------------

================================= ========== ========== ========== ==============================
Current                           tt         slow       fast       Source
================================= ========== ========== ========== ==============================
VDDA and VREF, converting at      52.9 uA    46.5 uA    64.2 uA    transistors, convert bench
500 kS/s
VDDD, interface cells,            0.63 uA    0.56 uA    0.73 uA    transistors, convert bench
converting
Power-down, VDDA                  0.0003 uA  0.0002 uA  0.020 uA   transistors, wake bench
Power-down, VDDD                  0.24 uA    0.20 uA    0.44 uA    transistors, wake bench
Power-down, VREF                  0.0001 uA  0.0000 uA  0.005 uA   transistors, wake bench
Power-down, total                 0.24 uA    0.20 uA    0.47 uA    transistors, wake bench
================================= ========== ========== ========== ==============================

The convert bench runs the always-on cells' logic in Icarus, so the VDDD
figure while converting holds the kit's interface buffers and level shifters
alone. The gated logic is not simulated as transistors either, so its own
current while converting is not in the VDDD figure. Its cells hold 22.9 pF at typical
(23.5 pF at ss, the flow's placed cells summed by the kit's device models), so
each percent of that capacitance switched in every clock cycle adds 3.3 uA at
8 MHz and 1.8 V. In power-down the header bounds the gated logic's share to
0.012 uA at fast, with VDDL held at VSSD, which an off PMOS leaks most with.
About half of the VDDD share at fast is the running clock in the always-on
synchroniser, which stops with the clock.

Wake
----

The bias is off in power-down and starts at release. At every corner the
first conversion after a release 2 ns before a clock edge sampled 1.003 us
later and gave the same code as a conversion of the same input made before
power-down (0.0002 LSB apart at worst, at typical, where both are read as
analog levels at the pins). The bias current was within 1% of its final value
68 to 105 ns after power-up or release (bias bench), and the power-up of the
logic's rail left VDDL within 0.04% of VDDD when the reset let go, with the
flow's placed load. A conversion cut by power-down in its decisions gave no
VALID. With VDDA at 1.89 V and VDDD at 1.71 V at fast, the power-down current
was 0.38 uA from every supply (0.030 uA from VDDA), read by the power-down
deck, which enters power-down as the wake deck does and stays there.

.. image:: wake.png

Area
----

================================== ============ ===============================================
Block                              Area (um2)   Source
================================== ============ ===============================================
DAC arrays, two sides              48,612       drawn, 24,306 a side
Logic core                         16,000       placed and routed at 60% utilisation, 1,411 cells
DAC drivers and VREF decoupling,   13,645       estimated
two sides
Bootstrapped switches, two         2,067        estimated
Calibration switches, two          1,477        estimated
Header and always-on cells         1,402        estimated
Preamplifier                       819          estimated
Interface and isolation cells      403          Liberty area of the kit cells
Bias                               358          estimated
StrongARM latch                    114          estimated
Total before top-level wiring      84,897
================================== ============ ===============================================

The estimates are ``majra/area.py``: every transistor and resistor grown by
0.5 um on each side and doubled for wells, guard rings and wiring, and every
MIM capacitor grown by its 1.2 um spacing, with the VREF decoupling's upper
capacitor stacked over its lower one. Only the DAC array and the logic are
drawn. The pictures below are one side's array and the routed logic.

.. image:: cdac_array.png

.. image:: majra_logic.png

Limits of these figures
-----------------------

- The noise row is a ``.noise`` estimate of the preamplifier. ngspice has no
  periodic noise analysis, so the latch's own noise and the sampled kT/C noise
  (about 26 uV differential at 12 pF) are left out of it. The model draws both
  kT/C and the comparator noise.
- The transistor runs see no device noise. The linearity and function rows
  are therefore free of noise, and their inputs sit half a unit from any
  decision threshold.
- The kit's standard-cell netlists carry no junction areas or wiring, so the
  power-down figure leaves out both the always-on cells' junction leakage and
  the charge that the running clock moves in their junctions and wiring, and
  reads low.
- The gated logic's own current is not simulated (see Supply current).
- Only the DAC array and the logic are drawn. Every other block is simulated
  from its schematic with estimated wire loads.
- The 1 MS/s mode is not built.
