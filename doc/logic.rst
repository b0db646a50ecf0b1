Conversion logic
================

The conversion logic sequences tracking, the twelve decisions, calibration
mode and wake, and forms the output code from the decisions. It is
synthesisable SystemVerilog in three files. ``rtl/majra_ctrl.sv`` holds every
register, ``rtl/majra_sum.sv`` is the combinational weighted sum, and
``rtl/majra_logic.sv`` is the top for synthesis. This gated logic runs from its
own rail VDDL, which is switched off in power-down. A few always-on kit cells
on VDDD release its reset and isolate its outputs (see Power domains).
``rtl/majra_aon.sv`` describes those cells, ``rtl/majra_digital.sv`` puts them
around the gated logic for simulation, and ``rtl/majra_cosim.sv`` wraps the
gated logic alone for ngspice's ``d_cosim``.

Ports
-----

=============== ====== ==========================================================
Port            Dir    Function
=============== ====== ==========================================================
clk             in     8 MHz clock
rst_n           in     Asynchronous reset, active low, from the always-on synchroniser
start           in     Begins a conversion, back-to-back while high
cal             in     Calibration mode for the conversion that begins
cal_level[11:0] in     DAC code sampled in calibration mode
coef[143:0]     in     Twelve coefficients, L_1 in coef[143:132], L_12 in coef[11:0]
comp            in     Comparator output, high when the P top plate is above the N
                       top plate (the trial was too large)
dac[11:0]       out    P-side bottom-plate bits, dac[11] is the weight of 568 units
sample          out    Bootstrapped switches on
cal_sample      out    Calibration switches on
latch_en        out    Comparator clock, high in the first half of each decision cycle
code[9:0]       out    Offset-binary result
valid           out    One-cycle strobe with each code
busy            out    High from the start of tracking to the code
decisions[11:0] out    Decisions of the last conversion, decision 1 in bit 11
=============== ====== ==========================================================

These are the ports of ``majra_logic``. ``majra_digital`` has the same outputs
after isolation, and takes the macro's own RST_N and PD in place of the
synchronised reset. The N side of the DAC takes the complement of ``dac`` in
the analog part.
Each coefficient is an unsigned 12-bit number in output LSBs with two
fractional bits, so the design value of L_1 (448.75) is stored as 1795.

Conversion
----------

A conversion takes 16 cycles of 125 ns. Every DAC bit is a falling-edge
register and every other output is a rising-edge register, except
``latch_en``, which is ``clk`` gated by a falling-edge register and so has no
glitch. During tracking the DAC holds the mid code m (``12'b1000_1010_0110``,
the weights 568, 57, 18, 3 and 2, exactly half of the 1296 units).

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0
     - Tracking begins, and cal and cal_level are taken
     - In calibration mode the DAC takes cal_level
   * - 1, 2
     - Tracking
     -
   * - 3
     - The switches open
     - The DAC takes the first trial, the MSB alone
   * - 3 + k, k = 1 to 11
     - The comparator latches decision k
     - d_k = not comp is registered, bit k is kept or reset, and bit k + 1 is raised
   * - 15
     - The comparator latches decision 12
     - d_12 is registered and the DAC returns to m
   * - 16, the next 0
     - code, decisions and valid are registered, and start is sampled for the next conversion
     -

With ``start`` held high the next conversion tracks from the edge that
registers the code, which gives 500 kS/s. In calibration mode ``sample`` stays
low and ``cal_sample`` is high for the three tracking cycles instead. The level
code reaches the DAC at the falling edge of cycle 0, half a cycle after the
calibration switches close, because the DAC bits change only on falling edges.
It has 312.5 ns to settle before the switches open. The conversion then
proceeds exactly as a normal one.

Output code
-----------

The code is

   CODE = 512 + sum over k of L_k (m_k - d_k) - L_12 / 2,

rounded to the nearest integer, with halves rounded up, and clamped to 0 to
1023. The adder works in eighths of an LSB so that the half-coefficient term is
exact. The term moves a zero input off the exact comparator tie that the mid
code gives at decision 11, so both outcomes of that tie give 512 with the
design coefficients. The design coefficients give 1023.375 with every decision
reset and -0.375 with every decision kept, so the extreme decisions reach
1023 and 0 by rounding, and coefficients above design reach them by the clamp.

Mode changes
------------

PD and RST_N reach the gated logic only through the always-on synchroniser,
whose output is the asynchronous reset of every register. Assertion therefore
acts at once, without the clock, and release is synchronous. The two
synchroniser stages count as the first two of the five wake cycles, which are
the bias start-up allowance.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Case
     - Defined behaviour
     - Testbench
   * - pd asserted
     - The isolation holds every output at its power-down level and the gated logic is cleared at once, with or without a clock, before its rail falls. sample, cal_sample, latch_en, valid and busy are low, the DAC is at m, and code and decisions are zero. A conversion in flight is abandoned and gives no valid.
     - tb_powerdown
   * - pd released
     - Tracking begins five full cycles (625 ns) after the first rising edge that sees the release, and the switches open three cycles later. A release just before a rising edge with start high therefore samples 1 us after the release.
     - tb_powerdown
   * - Short pd pulse between two edges
     - The same as a long one, including the full wake count.
     - tb_powerdown
   * - pd raised and lowered while clk is stopped
     - The logic is held cleared with its rail up, and the full wake count starts at the first rising edge once the clock runs. latch_en falls even if the clock stopped high.
     - tb_powerdown
   * - rst_n low
     - The same clear as pd, after which every output is known, with or without a clock. Release is followed by the wake count.
     - tb_reset
   * - start
     - Sampled only at the end of the wake count, at every edge while idle, and at the edge that ends cycle 15. Lowering it inside a conversion lets the conversion finish, and a pulse inside a conversion is not seen.
     - tb_start
   * - cal and cal_level
     - Taken at the edge that begins a conversion and held for it. A change inside a conversion affects only the next one.
     - tb_calibration
   * - Zero input
     - Decisions follow m up to an exact tie at decision 11. Either outcome gives code 512.
     - tb_convert, tb_sum, tb_calibration
   * - Extreme decisions
     - Every decision reset gives 1023 and every decision kept gives 0, with design coefficients and with coefficients up to the largest that the pins hold.
     - tb_convert, tb_sum

Power domains
-------------

The gated logic runs from VDDL, which the header ``cells/logic_switch.spice``
connects to VDDD. The header is an hvt PMOS 480 um wide, whose gate is pulled up
at once when PD rises and pulled down over 30 to 45 ns when PD falls, so the
logic's rail charges over about 20 ns. In the clean-clone CI run of
22 December 2026 at commit ac584d9, the power-up bench (VDDD through 1 ohm and
2 nH, the flow's placed cells as the load) printed an inrush of 6.61 mA at
typical, 6.01 mA at slow and 6.63 mA at fast, a dip on VDDD of 7.17, 6.41 and
7.21 mV, and VDDL at 95% of VDDD 20.4, 23.7 and 18.3 ns after PD fell. The
always-on cells run from VDDD and are placed in ``cells/power_gating.spice`` as
two subcircuits, ``power_gating`` (the header, the synchroniser and the
isolation towards the analog part) and ``output_isolation`` (the isolation at
the macro's pins). ``majra_core`` instantiates ``power_gating``, so every deck
that includes the core includes one of the two files that define it (see
Cosimulation).

========================= =========================== ================================================================
Instance                  Kit cell                    Function
========================= =========================== ================================================================
xclear                    nor2b_1                     Clears the synchroniser while PD is high or RST_N is low
xsync_first, xsync_second dfrtp_1                     Synchroniser, whose output RELEASED is the gated logic's reset
xtie                      conb_1                      Logic 1 into the first stage
xawake_buf                buf_2                       Drives the isolation from RELEASED, one in each subcircuit
xiso_*                    lpflow_inputiso0n_1 or 1n_1 Isolation, whose output follows its input while RELEASED is high
========================= =========================== ================================================================

Each isolation cell holds its output at the level that the gated logic's own
reset gives, so the release of the isolation together with the reset moves no
output. The isolation is released with the synchronised reset and not with PD,
so nothing that the rising rail leaves on the gated outputs reaches the analog
part or the pins.

============================ ================== =====================
Outputs                      Level while held   Kit cell
============================ ================== =====================
dac bits 11, 7, 5, 2 and 1   1 (the mid code)   lpflow_inputiso1n_1
other dac bits               0                  lpflow_inputiso0n_1
sample, cal_sample, latch_en 0                  lpflow_inputiso0n_1
code, valid, busy, decisions 0 at the pins      lpflow_inputiso0n_1
============================ ================== =====================

When PD rises, the header turns off, the synchroniser is cleared, and the
isolation closes in 0.7 ns at the slow corner without the clock. When PD
falls, the header turns on at once, and the synchroniser lets the reset and the
isolation go at the second rising edge of CLK. A release 2 ns before an edge
leaves VDDL 127 ns to rise, and ``benches/powerup.sp`` shows it within 5% of
VDDD in 24 ns at the slow corner, with the placed logic's cells and the decap
that the flow placed as the load (see Physical design).

``benches/wake.sp`` holds VDDL at VSSD inside power-down and moves it only
while the header is off, so the header's current bounds what the gated logic
can draw in power-down, and the synthesised logic need not be simulated as
transistors.

Cosimulation
------------

``majra_cosim`` has one input and one output vector, because Verilator's
``vlnggen`` reorders ports. ngspice's Icarus shim (``ivlng``) carries at most
32 bits a port, so the coefficients come in as a plusarg and the decisions,
which do not fit in the output vector, can be written to a record file. The
first node of each ``d_cosim`` port list is the vector's most significant bit.

======= ============ ======= ============
Input   Signal       Output  Signal
======= ============ ======= ============
16      clk          26      sample
15      rst_n        25      cal_sample
14      start        24      latch_en
13      cal          23:12   dac[11:0]
12      comp         11      busy
11:0    cal_level    10      valid
\                    9:0     code[9:0]
======= ============ ======= ============

In the wake deck the logic's ``rst_n`` comes through a bridge from RELEASED, the
output of the synchroniser simulated as transistors, and the outputs reach the
analog part through the isolation cells.

The convert and model benches run the always-on cells in Icarus instead, because
their transistors more than doubled the cost of a conversion. ngspice runs only
one Icarus image a process (a second ``d_cosim`` instance stops with "This VVP
simulation has already run and can not be reused"), so ``majra_cosim_aon``
wraps ``majra_digital``, the gated logic with ``majra_aon`` around it from the
kit's functional models, and its release reaches the gated logic 0.35 ns after
the clock edge, as the transistor synchroniser's does. The decks include
``benches/power_gating_cosim.spice`` in place of ``cells/power_gating.spice``.
Its ``power_gating`` keeps the header as transistors and takes the isolated
outputs as digital nets, which one bridge each turns into the isolation cell's
output edge, so the kit buffers and inverters that drive the analog blocks still
see real edges. The delays come from the kit's tt Liberty: the image's outputs
follow the clock by 0.5 ns (a flop's clock to output and an isolation cell), and
the weight deck's sources reach the core through bridges of 0.12 and 0.15 ns.
The wake and power-up decks, where power-down, wake and power-up are judged,
keep the always-on cells as transistors.

======= ============ ======= ============
Input   Signal       Output  Signal
======= ============ ======= ============
17      clk          27      released
16      rst_n        26      sample
15      pd           25      cal_sample
14      start        24      latch_en
13      cal          23:12   dac[11:0]
12      comp         11      busy
11:0    cal_level    10      valid
\                    9:0     code[9:0]
======= ============ ======= ============

These are the ports of ``majra_cosim_aon``, whose outputs have passed the
isolation, and it takes the same plusargs as ``majra_cosim``.

============== ===========================================================================
Plusarg        Meaning
============== ===========================================================================
+coef+HEX      Required. coef[143:0] as 36 hex digits, L_1 first. Without it the logic
               stops at time zero with a FATAL message and its outputs stay low.
+record+FILE   Optional. One line per code with the time in ns, the code and the
               decisions, decision 1 first.
============== ===========================================================================

``make cosim`` compiles the wrapper with Icarus into
``build/majra_cosim.vvp``. A deck loads it with a model line such as::

   .model logic d_cosim simulation="ivlng" delay=0.35n
   + sim_args=["build/majra_cosim.vvp" "+coef+7033f023613f0b4065039020013009006003"]

The value is the design coefficient set. ngspice reads ``name=value`` inside
``sim_args`` as a parameter expression, so the plusargs use ``+`` as the
separator. ``d_cosim`` finds ``ivlng.so`` and ``ivlng.vpi`` in ngspice's library
directory (the ``lib/ngspice`` folder of ngspice's installation), and the shim
loads ``libvvp.so`` from the same place. Icarus needs the wrapper's ``timescale``.

Every bridge into the logic must have a single threshold (``in_low`` equal to
``in_high``). A band between the two reaches the logic as x, and Verilog counts
a 0-x-1 clock edge as two rising edges, so the logic would run at twice the
clock rate. The ``delay`` of ``d_cosim`` applies to every output and stands for
a flip-flop's clock-to-output delay. The bridges' own delays and edges default
to 1 ns and must be set to what the real cells do.

Physical design
---------------

``majra_logic`` is placed and routed by the stock OpenROAD flow on sky130hd
from ``flow/config.mk`` and ``flow/constraint.sdc``. ``make flow`` runs it in
``build/flow`` and then writes ``benches/logic_rail.spice``, the placed load of
the power-up deck. The bench ``flow`` runs the same script,
``python3 -m majra.flow``, in its own run folder. The core is filled to 60%,
every run uses OR_SEED 1 and two cores, and the gaps left after routing are
filled with decap cells first and fill cells last.

The flow repairs timing at two corners. The script then reads the final layout
once for each of four Liberty views, one view to a session, with parasitics
extracted from the kit's RC rules and a 5% derate, and takes the worst setup or
hold slack of each corner's two views.

======= ================================ ====================== ========
Corner  Repaired in the flow             Also timed             RC rules
======= ================================ ====================== ========
slow    ss, -40 C, 1.60 V                ss, 100 C, 1.60 V      max
fast    ff, -40 C, 1.95 V                ff, 100 C, 1.95 V      min
======= ================================ ====================== ========

VDDL is VDDD (1.71 to 1.89 V) less the header's drop, so 1.60 V and 1.95 V
bound it. At 1.60 V the registers are slower at -40 C than at 100 C, and at
1.95 V they are faster. The kit has no view above 100 C, which stands for the
105 C end of the range.

The ports are constrained as the converter uses them. Rows marked as an
assumption are not taken from a simulation of the neighbouring block.

============================ ========================================================== ============
Ports                        Constraint                                                 Basis
============================ ========================================================== ============
clk                          8 MHz (125 ns), driven by buf_2                            assumption for the driver
latch_en                     Generated clock, clk & gate                                RTL
comp                         6 ns (max) and 0.3 ns (min) after the rising edge of       assumption, from the 5 ns decision_time limit and 1 ns of cells
                             latch_en, driven by buf_1, registered at the falling edge
                             of clk
rst_n                        Released 0 to 0.5 ns after the rising edge of clk, plus    the synchroniser's own cell
                             the delay of its dfrtp_1 driver
start, cal                   Up to 25 ns after the rising edge                          assumption
coef, cal_level              125 ns bound and no hold check, as they never change in a  assumption
                             conversion that uses them
dac                          50 ns before the next rising edge, for the DAC to settle   the dac_settling row
sample, cal_sample           10 ns before the next falling edge, when the DAC moves     assumption
code, valid, busy, decisions 25 ns before the next rising edge                          assumption
every output                 10 fF load (an isolation cell and about 100 um of wire)    assumption
============================ ========================================================== ============

``latch_en`` has no data check at its port because it is a clock there, and it
is the only unconstrained endpoint allowed. OpenSTA infers no clock-gating
check at the AND gate that forms ``latch_en``. The gate register changes only
at the falling edge, while clk is low, which the RTL guarantees.

``violations`` adds the router's own count, a DRC check of the final layout
with its decap and fill cells, and the antenna check. The figures of the run
from commit ed26c8e are:

============================== =============================================
Figure                         Value
============================== =============================================
violations                     0
slack_slow_ns                  0.717 (hold, ss at -40 C)
slack_fast_ns                  0.254 (hold, ff at -40 C)
worst setup slack              9.41 ns (dac outputs, ss at -40 C)
cells                          1,411 logic cells, of which 198 port buffers
decap, fill and tap            363 decap, 488 fill, 216 tap cells
core area                      16,000 um2
placed cells' capacitance      23.5 pF (ss), 22.9 pF (tt), 22.2 pF (ff)
flow cost                      1,204 CPU seconds over 795 s, 1.5 cores
============================== =============================================

``doc/majra_logic.png`` shows metal 1 to 4 of the routed logic, drawn by
``$PYTHON_EXE -m layout.logic_picture`` after ``make flow``.

Verification
------------

``make test`` runs ``tests/test_logic.py``, which compiles each testbench in
``tests/logic`` with ``iverilog -g2012`` and fails on any compiler message, a
FAIL or UNKNOWN line, or a missing PASS line. The always-on cells come from the
kit's functional models (``primitives.v`` and ``sky130_fd_sc_hd.v`` with
``FUNCTIONAL`` defined and ``UNIT_DELAY`` defined empty, which compile without
a warning). The testbenches drive ``majra_digital``, and all but ``tb_model``
use a behavioural comparator that resets a trial above the level held at
sampling. In ``majra_digital`` every output of the gated logic is x while its
rail is down, so the isolation alone keeps the pins known. The rail comes up
50 ns after PD falls, more than twice what the power-up deck shows, and goes
down 1 ns after PD rises. Every conversion is checked twice a cycle against the
timing above, and every output is checked for x and z at each clock and
control edge. Each testbench has its own limit in simulated time (the
``TIMEOUT`` parameter), after which it fails with a timeout.

============== ================================================================================
Testbench      Covers
============== ================================================================================
tb_convert     Eight back-to-back conversions, including both tie outcomes and the extremes
tb_sum         The adder alone: the tie, rounding and clamping, and 4000 random cases
tb_reset       Known outputs right after reset, with and without a clock, and the wake count
tb_powerdown   Power-down in a conversion, a short pulse, and pd with the clock stopped, with
               the rail off and the reset held until the second edge after release
tb_start       Idle with start low, start lowered or pulsed inside a conversion, start in wake
tb_calibration Calibration conversions and changes of cal and cal_level inside conversions
tb_model       The logic around the real-number model: 24 conversions begun, normal and in
               calibration mode, with pd, rst_n, start and cal each changed inside one
============== ================================================================================

Bench around the model
----------------------

``tb_model`` connects ``model/majra_model.sv`` to ``majra_digital`` in place of
the behavioural comparator. The model and the testbench read the same file,
``tests/cases/logic_model.txt``, given as ``+model=FILE``. It holds the design
weights of 8 fF units with the first four scaled by 0.955, 1.04, 0.97 and
1.035 (the weight errors of the model bench at d = 5%), a top-plate parasitic
of 150 fF, an offset of 0.4 mV, and no noise or kT/C, so the expected transfer
is exact. The coefficient pins carry the model's own weights scaled to the
design sum of 1023.75 and rounded to quarters, which differ from the design set.

The expected decisions come from an ideal trial-and-reset SAR in real
arithmetic over the model's steps, in the testbench and not in the RTL. A
normal conversion converts the input that the testbench applied, and a
calibration conversion converts the level code's equivalent input,
(m - c) times the steps. The expected code is the output sum in real
arithmetic. Every input and level lies at least 0.25 mV from the comparator's
threshold at each of its twelve trials, and the testbench counts a failure
otherwise. Each code inside 0.95 of the range is also checked within 1 LSB of
the ideal line, which guards the reference itself.

========================= ==========================================================================
Event inside a conversion Checked
========================= ==========================================================================
cal and cal_level changed The calibration conversion converts its own level
for a cycle in decisions
cal raised or lowered in  Only the next conversion changes mode
tracking
pd in tracking            No valid from the conversion, known outputs at their power-down levels, and
                          the conversion after the wake right
rst_n in decisions        The same, for a calibration conversion
start lowered in          The conversion finishes with its code and no other begins
decisions
pd in decisions           As pd in tracking
========================= ==========================================================================

``python3 -m majra.logic_bench`` is the logic bench of the sign-off. It runs
``tb_reset`` and prints ``unknown_outputs``, then ``tb_model`` and prints
``failures``, the testbench's count of failed checks. The count must agree with
the failure reports before the verdict. A testbench that does not compile
cleanly, stops with an error, times out, or gives no single verdict makes the
command exit with 1 and print no figure. The command took 0.86 CPU seconds
(``tb_model`` 0.30 to compile and 0.12 to run). ``tests/faults/sum_truncates.patch``
makes the adder truncate in place of rounding, and with it the bench printed
``failures = 5``.

``tests/logic/cosim_smoke.sp`` runs the wrapper in ``d_cosim`` with real
bridges for one conversion after its reset lets go, with a behavioural
comparator in the deck, and ``tests/test_logic.py`` checks its timing, code and
record against the same trial-and-reset reference.
