Design failures
===============

Each entry is a failure met while building the converter, with its cause and
the fix that stands in the design now.

Logic ran at twice the clock rate in ngspice
   An ``adc_bridge`` with separate ``in_low`` and ``in_high`` hands the logic an
   unknown level during every edge, and Verilog counts a 0-x-1 transition as
   two rising edges. The bridges into the logic now use one threshold at half
   the supply.

ngspice hung on a wide cosimulation port
   ngspice's Icarus link carries at most 32 bits a port, and a 33-bit port
   stalled the simulator with no message. The wrapper now has an 18-bit input
   and a 27-bit output vector. The coefficients enter as a ``+coef+`` argument
   and the decisions leave through a record file.

ngspice rejected ``+record=file`` in ``sim_args``
   ngspice reads ``name=value`` inside ``sim_args`` as a parameter expression.
   The plusargs use ``+`` as the separator instead.

The unknown-output check fired on every edge
   Icarus 13's ``$isunknown`` on a concatenation returns 1. The testbench
   gathers the outputs into one variable before the check.

Icarus printed warnings for part-selects in the adder
   The adder in ``always_comb`` used variable part-selects that Icarus does not
   support. It is now written with ``generate`` and continuous assignments, and
   the tests fail on any compiler message.

Bias stuck at 0.25 uA at slow
   The start-up kick tied the mirror gate to the core's return node, which held
   a false state that the sensing device could not leave. The kick now pulls the
   gate to VSSA.

A kit model failed at slow
   ``pfet_01v8`` at W = 0.42 um, L = 20 um has a negative channel-length
   modulation parameter in the ss model, which is fatal in ngspice. The start-up
   pull-up is two L = 10 um devices in series.

The StrongARM repeated its last decision
   The SR latch's NAND gates loaded the latch nodes differently depending on the
   state they held. Inverters now sit between the latch nodes and a NOR SR latch.

A 1 mV input was decided wrong
   The preamplifier had 1.4 GHz of bandwidth, strong kickback and a 1.59 V
   output common mode. The loads were raised to 32 kohm with 50 fF of MIM on each
   output, and the latch got a weaker tail and a wider input pair.

The SR latch settled metastable at the operating point
   Both NOR gates sat mid-rail and drew 78 uA in power-down at fast. The pull-up
   of OUTP is narrower than that of OUTN, so the operating point falls to one
   state and power-down current is 0.067 uA.

Hold leakage of 0.21 LSB at fast
   A single 7 um switch device leaked from a top plate 0.11 V below ground. The
   kit's leakage per micron depends strongly on width, and 12 um devices leak a
   tenth as much per micron. The bootstrapped switch is now two 12 um devices in
   series with a delayed clamp that grounds their shared node once the gate is
   off, because without it the shared node was pushed below ground and leaked.

The boost capacitor drained while tracking
   A plain PMOS precharge device drained it by 32 mV a microsecond at fast with
   the input at 1.8 V. An hvt device brings this to 0.36 mV a microsecond.

An internal node shorted the cal switch to its own port
   A node named ``top`` inside the cal switch is the port ``TOP`` to SPICE,
   which is case-blind. The internal nodes are ``boost_top`` and
   ``boost_bottom``.

The latch lost the sign of 30 mV in the converter's transient
   With the large time steps that keep a conversion affordable, ngspice crossed
   the StrongARM's whole integration phase in one step, and a -30 mV preamplifier
   output was latched as positive. The offset ramp then read -5 mV where the
   conversions showed none. The convert bench now places breakpoints every
   0.1 ns for 2 ns after each latch edge, checks that the latch clock falls
   inside that window, and counts the conversions whose decisions differ from
   those that the measured weights and offset predict.

The VREF decoupling rang for 30 ns after each DAC step
   The 22 pF of decoupling on each side and the reference's 2 nH form a circuit
   with a Q near 10, which took more than half of a conversion's time steps to
   follow. Half of each side's decoupling now reaches VSSA through 20 ohm.

The top-plate capacitance read 0.2 pF
   The bench measured the top plates' capacitance in an AC analysis with the
   cal switches closed, but a bootstrapped switch has no boost charge at the
   operating point and stays open there. The total is now found from the
   measured steps and the value of one unit capacitor.

Power-down current read negative
   At the operating point the logic's outputs are unknown, so the DAC inputs sit
   at mid-rail, and the step to real levels at reset kicked a floating top plate
   to -0.5 V. Its slow recovery pushed about 0.1 uA back into VREF for
   microseconds. The wake bench now converts once before power-down, so the
   plates hold tracked levels when the current is measured.

Mismatch samples decided against their own measured weights
   In every conversion of a mismatch sample the decisions differed from those
   that the sample's measured steps and offset predicted. The weight deck put a
   loose unit capacitor ahead of the core, and since ngspice draws mismatch in
   the order of the netlist's devices, the two runs of one sample drew different
   cores. The core now comes first in both decks, and two samples then showed no
   decision that differed. Their offsets reached 5.8 mV, so the offset ramp was
   widened to plus and minus 12 mV.

Mismatch samples were predicted from an offset that their conversions did not show
   The offset was read on a ramp that both switches tracked, in steps of
   0.5 mV, so neither the switches' charge injection nor the hold state that
   a conversion decides in was part of it. It is now found by bisection in
   eight trials, each sampling a DC input and deciding twice with the top
   plates floating, which reads it to 0.094 mV in one ngspice session that
   keeps the sample's mismatch draw across ``alterparam`` and ``reset``.

The bisection read 8.4 mV where the latch turned at 5.7 mV
   With breakpoints every 0.1 ns after each latch edge, a StrongARM whose
   mismatch gave it about 20 mV of offset at its own input still decided
   3 mV of input the wrong way under the sign-off's start-up options, and 11
   of 12 conversions of that sample missed their prediction. Runs with a
   0.02 ns maximum step set the reference. Breakpoints every 0.05 ns over
   2.2 ns in the offset deck, and over 2.8 ns around each conversion's latch
   edge, agree with it. The breakpoint times are written to ten digits,
   because six digits resolve only 0.1 ns beyond 10 us.

The bootstrapped switch loaded its input as it turned off
   The boost capacitor's bottom plate was grounded by the same signal that
   started to pull the gate down, so for about 0.1 ns the input drove the
   plate through the still-open input device, and the device that lifts the
   gate drained the capacitor into the input while the gate fell. At fast the
   differential sampling error at full scale was 1.13 mV (0.33 LSB). The
   bottom plate now follows the delayed clamp, the gate pulldown is 4.5 um
   wide so the gate leaves VIN within 0.1 ns, and the boost capacitor grew to
   24 x 24 um to keep the on-resistance. The error is 0.27 mV at fast.

The front-end bench stepped over the switch's turn-off
   With the default truncation error limit, ngspice crossed the 0.2 ns
   turn-off of the bootstrapped switch in one step and read a quarter of the
   sampling error. The bench runs with ``trtol=1``, which agrees with a run at
   a 0.02 ns maximum step.

The front-end bench ran at 1.8 V at every corner
   A ``.param vdd=1.8`` line in the deck came after the corner's parameters,
   and ngspice keeps the last definition. The line is gone, so the bench runs
   at 1.71 V at slow and 1.89 V at fast.

A bias start-up node left the rails in power-down
   The start-up pull-up was two long devices in series, both switched by PD,
   so the node between them floated. PD's edges put channel charge on it, and
   it reached 0.9 V above VDDA at power-down entry and tens of volts below
   ground at release in simulation. Switching only the upper device, or a short
   switch above the pair, left a floating node all the same. Both long devices
   are now always on and one short switch at the foot is the only device that
   PD turns off, so no start-up node goes more than 73 mV beyond the rails.

The logic's rail drew 35 mA when it turned on
   A header driven as fast as a kit buffer charged the logic's 25 pF in a few
   nanoseconds. Its gate now falls through a long pull-down, which limited the
   inrush to about 5 mA and the dip on VDDD to 6 mV with the estimated logic
   load of the time, and the rail still reaches 95% in 23 ns at slow, well
   before the synchroniser lets the reset go.

Unknown outputs reached the pins in the logic's test
   The test's model of the gated rail fell at the same instant as PD, and with
   the kit's zero-delay cell models the unknowns passed the isolation cells in
   the same time step. The model's rail now falls 1 ns after PD. The
   transistor isolation closes 0.4 to 0.7 ns after PD, and the real rail takes
   microseconds to fall.

The search's last sweep shrank the coefficients
   Judged on the raw mean-square error, a quarter-LSB step on one coefficient
   won by shrinking the whole set, so the MSB drifted 0.4 to 0.6 LSB low and the
   sum fell by more than an LSB. Each quarter-LSB step is now compared with the
   set scaled to the design sum, and the set is scaled back before rounding.

Two calibration levels sat on a decision edge in the logic's bench
   Levels taken over from the behavioural testbench lay 0.002 mV and 0.14 mV
   from a trial's threshold once the model carried the 5% weight pattern. The
   bench's own margin check caught them, and its levels now lie at least
   0.4 mV from every threshold.

The model's noise deck printed no value
   ``gain[0]`` on the result of a one-point ``ac lin`` is indexing a scalar in
   ngspice, and the noise figure came out empty. The deck divides by the
   scalar itself.

A model test disagreed with the SAR reference on a tie
   With whole-unit weights a DAC level can land exactly on a trial, and the
   summing order of Python and SystemVerilog then settles the tie differently.
   The test levels carry an offset of 0.3 of a unit.

The code spread was taken for the comparator noise
   A redundant SAR corrects most decisions that noise flips, so 4 mV of
   comparator noise gave only 2.8 mV of code spread. The model's noise test
   counts how often the first trial is kept with the top plates one sigma
   above the threshold (15.9% expected).

The layout check found thousands of false shorts
   ``drt::check_drc`` run after ``extract_parasitics`` in the same OpenROAD
   session reported 5,431 shorts, and none before it. The flow's report script
   checks the layout before it extracts.

A timing session deleted the layout check's report
   Each session of the report script cleared the reports folder, so the timing
   sessions removed the DRC report of the first. Only the layout session
   clears it now.

The router's warnings failed the flow bench
   DRT-0349 warnings on reading the technology matched the bench's warning
   check. Only timing, extraction, antenna, database and error lines fail a
   run now.

latch_en showed as an unconstrained endpoint
   It is a generated clock on its own output port, so OpenSTA lists it as
   unconstrained. It is the one endpoint that the flow bench allows, and a
   test covers that.

No test input suited both coefficient sets
   The convert bench places each input where the searched coefficients and
   those of the simulated weights both give a code within an eighth of an LSB.
   Two sets whose codes differ by half an LSB over the whole search span can
   never do that, because every code lies on an odd eighth. The searched set
   keeps the eighth, the other set is allowed three eighths where no step
   suits both, and the search span is 16 units.

The offset bisection had little room left in the mismatch samples
   The three fixed-seed samples read offsets of +9.7, -9.3 and -0.8 mV, and the
   bisection spanned plus and minus 12 mV, so a sample of about 1.5 sigma would
   have stopped the bench. The span is now plus and minus 24 mV in nine trials,
   with the same resolution of 0.094 mV.

The gate-off cascode saw 3.7 V
   The cascode under the bootstrapped gate was a 1.8 V device, and its drain
   carries VIN plus VDDA. At fast, with an input a tenth beyond full scale, it
   held 3.7 V from bulk to drain while tracking and 2.6 V from drain to source
   for about 60 ps each time SAMPLE fell, because its source was grounded before
   the gate came down. The cal switch's cascode saw 2.7 V. Both cascodes are
   thick-oxide devices now.

The switch's delay chain kicked its own nodes past the rails
   The delay that holds the middle clamp used a long PMOS switched by SAMPLE and
   a long NMOS as its load. Their channel charge pushed the delay nodes 0.6 V
   beyond the rails at each edge, which put up to 2.5 V across devices of the
   chain. The long devices are now always on and only limit the current, and the
   load is a grounded MOS capacitor.

The boost capacitor was dragged below ground at turn-on
   The bottom plate was let go as SAMPLE rose, and the gate's first charge,
   drawn from the floating capacitor, pulled both plates down until the bottom
   plate's junctions clamped it at -0.6 V. That put 2.5 V across the input
   device. The bottom plate now stays grounded for about 2 ns, until the gate
   has its first charge.

The gate overran a lagging top plate
   With 2 V between the held top plate and the new input, the gate reached VIN
   plus VDDA in under a nanosecond while the top plate was still far below VIN,
   and the device on the top plate saw 2.2 to 2.5 V from gate to source. The
   gate now takes VDDA first and then rises with the bottom plate, which a weak
   input device lifts to VIN over about 15 ns, so the top plate follows as a
   source follower. The front-end bench reads ron 16 ns into each track, where
   it had read it at 8 ns in the middle of the ramp (705 ohm at slow).

Inputs below ground overstressed the switch's lift devices
   The node that drives the boost PMOS follows VIN, and 0.09 V below ground put
   1.98 V across the PMOS that lifts it to VDDA and from SAMPLE to the NMOS that
   starts it. The NMOS is thick-oxide now, and the thin PMOS reaches the node
   through an always-on thick-oxide PMOS that keeps its drain above ground.

The turn-off drained the boost capacitor below ground
   With a weak input device, the gate pulldown drained the floating capacitor
   through the boost PMOS, whose gate followed the bottom plate, until the bottom
   plate reached -0.6 V. The boost PMOS and the precharge device are
   thick-oxide now, SAMPLE's complement rises over about 0.3 ns so that the lift
   comes up while the gate falls, and the bottom plate stays above -0.35 V.

The gate pulldown kicked the gate below ground at turn-on
   xgate_low's channel charge reached the floating gate as SAMPLE rose, 64 mV
   below ground, which put 1.955 V between the gate and an input at 1.89 V. It is
   3 um wide now instead of 4.5 um, and the gate dips 50 mV.

The DAC drivers saw up to 2.75 V
   A bottom plate is kicked past the rails whenever its top plate moves, by up
   to 0.9 V at a full-scale step into tracking, and the thin drivers, with their
   gates at VDDD, saw up to 2.75 V. The drivers are thick-oxide devices now,
   sized so that the MSB settles faster than before.

A thick-oxide cal switch leaks into a top plate below ground
   The cal switch's main device is thick-oxide now, because the top plate
   reaches 2.0 V with its gate off. At ff and 105 C it leaks about 1.5 nA into a
   top plate 0.11 V below ground, so the hold droop at fast rose from 0.045 to
   0.091 LSB. The leakage follows its width over length, and ron the inverse,
   so it is 8 um at l = 1 um, 1.65 kohm at fast. A 4 um device at l = 0.5 um,
   split in two fingers, leaked more than twice as much for the same ron.

The top plate's own switch device holds 2.0 V
   At the first trial of an input a tenth beyond full scale the N top plate
   reaches 2.0 V, and the thin device on it sees that from bulk and from its
   grounded gate. A thick-oxide device of 40 um there, on the substrate, had
   1.85 kohm at slow with 1.8 V in, and in its own p-well tied to the middle node
   it reached 322 ohm but moved the sample by 4 mV (1.16 LSB) and raised the
   hold droop to 0.5 LSB at fast. That 4 mV did not come from the p-well
   stepping to ground with the clamp: with the clamp taken out the sample moved
   as far, because the middle node and its p-well fall by up to 1.9 V during
   the turn-off itself under the wide device's channel charge. A fourth design
   kept the thin device in its own p-well and rested its gate, the p-well and
   the middle node on a floor that a latch on VIN raised 0.12 to 0.17 V after
   an input above about 0.9 V, with 26 more devices a switch and the p-well's
   junction to its deep n-well in the netlist. It read 1.943, 1.939 and
   1.946 V at typical, slow and fast, but at ss, -40 C and 1.89 V the held
   plate moved (DAC settling 0.68 LSB, top-plate parasitic read as 686 fF, hold
   droop 0.083 LSB), it drew 0.29 uA more from VDDA in power-down at fast, and
   a conversion cost 10% more CPU. The switch stays as it was, and the
   device_stress row is open at 2.00 V.

ngspice did not expand $SIGNOFF_DIR
   A control-section ``write $SIGNOFF_DIR/stress.raw`` stopped the front-end
   bench with "no such variable", because ngspice reads $NAME there as its own
   variable. The deck writes stress.raw into its working directory, which is the
   run folder.

A second Icarus image would not run beside the logic's
   The always-on cells were first given a ``d_cosim`` instance of their own in
   ``power_gating``, next to the logic's. ngspice's Icarus shim loads one
   ``libvvp`` a process, and the second instance stopped with "This VVP
   simulation has already run and can not be reused". The convert and model
   decks now run the gated logic and the always-on cells in one image,
   ``majra_cosim_aon``, and their ``power_gating`` keeps only the header and one
   bridge for each isolated output.

The conversion record ran one conversion behind
   With the kit's zero-delay models, ``valid`` passed its isolation cell before
   the code passed its own, and the record written at the rising edge of the
   isolated ``valid`` held the previous conversion. The convert bench's check
   that each code is the sum of its decisions failed on it. The record now
   reads the gated logic's own outputs, as ``majra_cosim`` does.

The top plate read 12.08 pF where the front end read 12.88 pF
   The weight deck took the switched capacitance as 1296 bare MIM units of
   9.245 fF from an AC run of one unit, so the wiring that the extracted array
   adds between its top plate and its bottom plates was left out of C_T. An AC
   run of the array as signoff gives it, with each bottom plate on its own 0 V
   source, now reads 12.764 pF switched at typical, and C_T is 12.874 pF, within
   4 fF of the front-end bench. The weights in farads and the model's kT/C follow
   it. The codes and the searched coefficients at typical did not change.

The convert bench ran out of its 20 minutes
   On a machine loaded with five to seven other simulations, twelve conversions
   with the always-on cells as transistors took more than the bench's 20
   minutes, at about 100 CPU seconds a conversion, and signoff stopped the bench
   after nine of them. The always-on cells now run in Icarus in the convert and
   model decks, and the fine latch steps cover only the latch edge and its
   decision.

Power-down current from VDDA doubled with VDDD below it
   PD reached the bias's power-down inverter and the foot switch of its
   start-up from a buffer on VDDD, and both were plain PMOS on VDDA. At fast
   with VDDA at 1.89 V and VDDD at 1.71 V their gates sat 0.18 V below their
   sources, and the power-down current from VDDA rose from 0.42 to 0.90 uA.
   In a trial of the bias and preamplifier alone, a level shifter on PD left
   66 nA and hvt devices in the same places 12 nA, so both PMOS are hvt.

The latch reset leaked while the latch held its decision
   The latch clock comes from a buffer on VDDD, and with VDDA 0.18 V above
   it the four plain PMOS reset devices stayed slightly on while the clock
   was high, 1.7 uA at fast against 0.28 uA with the supplies tied. A level
   shifter on the clock added 0.18 ns at slow and left 0.11 ns of the
   convert bench's fine-step window, so the reset devices are hvt (0.12 uA)
   and the clock keeps its buffer.

The comparator's output buffer leaked with VDDA below VDDD
   The kit buffer on VDDD that took the latch's output leaked about 10 nA at
   fast from a high input at VDDA, with VDDA at 1.71 V and VDDD at 1.89 V.
   COMP and the dummy load beside it now pass through level shifters, which
   draw 1.3 nA together there.

The wake row saw a dead bias only as two wrong codes apart
   The wake bench compared the first conversion after power-down with the
   next one, 2 us later. With the start-up's foot switch on the wrong
   polarity the bias stays off for 0.85 ms at typical and longer at slow and
   fast, and the row read 28 to 151 LSB, the difference of two wrong codes,
   where the wake code was 264 to 315 LSB from the right one. It would read
   0 for a fault that moves both codes alike. The bench now compares the
   wake conversion with a conversion of the same input made before
   power-down.

The split power-down row ran again at every crossing
   A row on the wake bench with VDDD held at 1.71 V made each crossing run
   the wake deck a second time, with VDDD forced over the split corners' own
   value. The row reads its own bench, wake_split, which runs the same deck
   at the fast corner alone.

The bias's start-up switch leaked at slow once it was hvt
   With the foot switch of the start-up an hvt device of 0.42 by 0.5 um, the
   power-down current from VDDA at slow rose from 0.15 to 27 nA with no
   voltage across its gate, and to 190 nA at ss and -40 C with VDDA at 1.89 V
   and VDDD at 1.71 V. The kit's ss model gives that one size the leakage,
   and hvt devices of 0.15 or 1 um length leave the bias and preamplifier at
   0.43 nA there. The switch is 1 um long, in series with the 20 um of the
   pull-up.

The wake deck took fine steps through power-down
   The five pulse sources that place breakpoints where the comparator decides
   ran at every rising clock edge, through the 4 us of power-down and the wake
   count, and each breakpoint restarts ngspice's step at a tenth of the gap.
   With the largest step at 2 ns the deck took 17,600 time points and 59,500
   iterations at typical. The breakpoints now come only at the decisions of its
   three conversions (pulses with a count), and the step may grow to 10 ns
   between events: 9,800 time points and 43,300 iterations, with the same
   codes and the power-down current 0.7% apart.

The model's ENOB at fast fell to 9.48 bit
   The search's last quarter-LSB stage stepped one coefficient at a time, and
   at fast it stopped a quarter LSB off at coefficients 2 and 3 in opposite
   directions, where the MSB's column is tied to the lower ones. On that
   record the true weights' ratios leave 0.129 LSB squared of error, the search
   0.142, so the search had not reached the least error of its own criterion.
   The stage now takes the best quarter-LSB move of one coefficient, or of two
   at once in opposite directions, until none lowers the error. Replayed on the
   same records, the ENOB is 9.59, 9.54 and 9.57 bit at typical, slow and fast.

A transistor conversion cost 45 CPU seconds against 35
   With breakpoints at every latch window and no step longer than 2 ns, a
   conversion took about 4,000 time points and 13,000 iterations. Device bypass
   skips the devices whose terminals have not moved, and the step may now grow
   to 10 ns between breakpoints. Side by side at typical, with nine simulations
   sharing the eight cores, twelve conversions took 633 CPU seconds as they
   were, 597 with bypass, 572 with the longer step and 538 with both, with the
   same codes and decisions in each. The weight deck went from 112 to 88 CPU
   seconds with both and with each bit returned to the tracking code as the
   next is lowered, its steps within 0.01 unit and its offset the same.

The flow started among the last runs
   signoff starts the runs of a configuration in the order of the rows that
   read them, the locked rows first, and the flow's rows come after those of
   convert, wake, bias, noise and model. With one run a core the flow starts
   when the convert runs end, and the faults give each of their four sub-runs
   two cores, so the wake fault runs its three corners in two rounds. A
   clean-clone run with half again as many simulations as cores (commit
   85e7aef) started the flow at once and ran the wake fault's corners
   together, but the crowded cores raised a conversion to 46 to 48 CPU
   seconds and the whole run to 169 CPU minutes in 30 minutes. The sign-off
   runs one simulation a core again, and the flow has four threads, so that it
   ends sooner once the convert runs have freed their cores.

The front-end bench's figure at full scale was taken for the whole conversion
   The front-end bench drives the first trial alone, and its figure at full
   scale, below 1.95 V, was given as the bound for inputs within full scale.
   At the falling edge that resets the MSB and raises bit 2, bit 2's bottom
   plate rises at once while the MSB's is first kicked above VREF through its
   driver's gate-drain capacitance and then falls over a few nanoseconds, so
   the top plate follows bit 2 up before the MSB takes it down, and the
   switch's top-plate device sees more than 1.95 V at full scale too. The
   codes are not affected. The documents no longer say that full scale keeps
   the switch devices within 1.95 V, and the device_stress row stays open.

The logic's inrush was quoted from the first estimated load
   The header's comment and the logic's reference manual gave an inrush near
   5 mA, a figure of the estimated logic load that the flow's placed cells
   have since replaced. The comment now names the power-up bench's printed
   figures, and the manual gives them from the run that it names.
