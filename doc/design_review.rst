Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan and worked concrete cases through it by hand and
with small behavioural models. A second reading of the plan and the
specification added two cases, and building the converter added one more. The
table keeps each finding with the fix that the design carries and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Top-plate sampling converts only plus and minus VREF x 1296/C_T, so
       inputs at the ends of full scale clip and the end-point line is bent by
       several LSB.
     - high
     - Design coefficients w_k x 1024/1296 map the extreme decisions to codes
       0 and 1023, and the shortfall is an untrimmed gain error. Test inputs are
       spread over the converted range, not over plus and minus VREF.
     - ``tests/test_weights.py`` (extreme decisions give 0 and 1023); the
       convert bench prints ``c_total_ff``, ``c_parasitic_ff`` and
       ``gain_error_pct`` at each corner
   * - 2
     - One unit is 0.78 LSB and the sum is rounded again, so a DC input can land
       up to 1.28 LSB from its ideal code and the 1 LSB rows fail by chance.
     - high
     - Each input is placed at the centre of a unit step whose raw code lies
       close to an integer, from the weights and offset that the same run
       measured (see finding 11 for how close).
     - ``tests/test_measurements.py`` (placement: known answer, offset sign,
       doubled steps, garbled input); the convert bench
   * - 3
     - The mid code sums to exactly the zero input, so decision 11 compares 0 V
       and the zero-input code is 512 or 513 by microvolts.
     - high
     - The sum subtracts half the LSB coefficient, so both outcomes of the tie
       give 512.
     - ``tests/logic/tb_sum.sv`` and ``tests/test_weights.py`` (both outcomes of
       the tie); the agreement row once the model exists
   * - 4
     - A models configuration runs no DRC or LVS, so a drawn array with a
       missing unit would pass unseen.
     - high
     - A configuration of kind analog for the drawn array alone.
     - ``signoff/cdac_array.toml`` (DRC, LVS, extraction and the row
       ``units``); the planted fault ``cdac_array_msb_unit_on_bot2``
   * - 5
     - Quantisation is 1.29 mV rms, so the ENOB budget was high and a 0.95 FS
       sine clips with 5% weight errors.
     - medium
     - Sine at 0.90 FS, budget 9.6 bit, top-plate parasitic below 200 fF.
     - Row ``enob`` (model bench, every corner) and ``make sweep`` over d;
       the parasitic is held by the row ``top_parasitic``
   * - 6
     - The calibration search drifts to the smallest scale its window allows
       and its grid is coarser than the stored resolution.
     - medium
     - Rescale to the design sum after each sweep, repeat until nothing moves,
       and finish with a quarter-LSB sweep.
     - ``tests/test_calibrate.py`` (recovery of a known weight pattern, the
       quarter-LSB grid); row ``enob``. The search still stops short of
       its optimum (third review, R5)
   * - 7
     - The CPU time of the convert runs was counted too low for CI.
     - medium
     - Conversions back to back in one transient; the cost of one conversion
       is measured and recorded in the README.
     - The README's cost figure; CI's printed run time
   * - 8
     - The stretch row reads a bench that has no timing behind it.
     - medium
     - A FAST mode and a convert_fast bench, after the binding rows hold.
     - Not built yet (``fast_mode`` in ``signoff/pending``)
   * - 9
     - Trial-and-reset switching can only add lower weights, so the redundancy
       recovers a trial reset in error but never one kept in error. An upward
       trial that has not settled at the latch edge looks smaller than it is
       and is kept, and an input half a unit below the 887-unit trial then
       reads high by a unit.
     - high
     - The redundancy is taken to cover wrong resets only. DAC settling of
       0.1 LSB is held as a row at every corner, and the convert bench
       converts an input half a unit below the second trial.
     - Rows ``dac_settling`` (frontend bench) and ``upward_trial`` (convert
       bench)
   * - 10
     - With the clock stopped, a power-down pulse never reaches a clocked
       controller, which then skips the wake count and marks a code taken
       500 ns after release as valid.
     - high
     - PD resets the controller asynchronously, and its release, synchronised
       to the clock, always starts the full five-cycle wake count.
     - ``tests/logic/tb_powerdown.sv`` (PD with the clock stopped, a short PD
       pulse between edges); the wake bench
   * - 11
     - The placement asked for raw codes within 0.1 LSB of an integer, but the
       adder works in eighths of an LSB and the half-LSB term keeps the raw
       code a whole eighth off the integers whenever L_12 is an odd number of
       quarters, as it is with the design coefficients.
     - low
     - The placement accepts raw codes within one eighth of an LSB, the
       adder's own resolution, which still leaves three eighths on each side
       of the rounding.
     - ``tests/test_measurements.py`` (placed inputs convert to their codes)

Second review
-------------

The first cut was read again from its netlists, benches and waveforms, and the
plan's new parts (the power domains and the drawn array) were reviewed from the
requirements, the limits and the plan alone. Each finding below has its fix in
the design and a test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The power-down figure left out VDDD, where the synthesised logic leaks
       about 6 uA at ff, 100 C and 1.95 V by the kit's Liberty.
     - high
     - The logic sits on VDDL behind the header ``logic_switch``, with
       always-on isolation and a synchroniser of PD release on VDDD. The
       figure sums VDDA, VDDD and VREF.
     - Row ``powerdown_current`` (wake bench, ``pd_current_ua`` with its
       share by supply); ``tests/logic/tb_powerdown.sv``
   * - S2
     - The bootstrapped switch loaded its input while turning off, 1.05 mV
       differential at full scale at fast, and caused one decision miss.
     - medium
     - The boost capacitor's bottom plate follows the delayed clamp, and a
       wider gate pulldown turns the gate off within 0.1 ns.
     - Row ``sampling_error`` (front-end bench); row ``decision_misses`` at
       every corner
   * - S3
     - A bias start-up node floated beyond the rails in power-down.
     - low
     - The long pull-up devices are always on and one short switch at the
       foot is the only device that PD turns off.
     - Row ``startup_rails`` (bias bench); the planted fault
       ``bias_pullup_switched``
   * - S4
     - The power-down current was averaged while floating nodes still moved.
     - low
     - The average starts 1.5 us after PD, and a second window 1 us later is
       printed with the drift between them.
     - Wake bench (``pd_current_ua``, ``pd_current_late_ua``,
       ``pd_drift_ua``)
   * - S5
     - The offset was read on a tracking ramp in 0.5 mV steps, so mismatch
       samples were predicted from an offset that their conversions did not
       show.
     - low
     - A bisection of nine sampled decisions reads the offset to 0.094 mV
       with the top plates floating, in the session that keeps the sample's
       draw. The latch's decision is stepped at 0.05 ns.
     - Rows ``decision_misses`` and ``decision_misses_mismatch`` (convert
       bench, every corner and three samples)
   * - S6
     - Eight placed inputs cannot show code widths.
     - medium
     - A histogram of the model on a slow ramp, for the datasheet.
     - ``make histogram`` (the datasheet's Linearity section and
       ``doc/histogram.png``)
   * - S7
     - Six weights are odd and cannot be placed in point-symmetric pairs on
       an even grid.
     - medium
     - The odd leftovers are paired with each other across the centre, and
       the layout script stops when a weight of six units or more lies more
       than 0.05 pitch from the centre (the largest is 0.012).
     - ``make layout``
   * - S8
     - A capacitance row would fail correct arrays, because a weight's own
       wiring can add half a unit.
     - high
     - The array's row counts MIM units between TOP and each bottom-plate
       net in the extracted netlist. Capacitance ratios are printed. LVS
       also fails a unit moved at the MSB, on device area.
     - Row ``units`` in ``signoff/cdac_array.toml``; the planted fault
       ``cdac_array_msb_unit_on_bot2``
   * - S9
     - The gate-level logic cannot be read by ngspice in CI time.
     - high
     - The gated logic's power-down share is the header's current with VDDL
       held at VSSD, an upper bound. No gate-level netlist is simulated.
     - Wake bench (``pd_header_ua``); CI's printed run time
   * - S10
     - No bench showed the gated rail rising before the logic's reset lets
       go.
     - medium
     - A deck of the header, the synchroniser and the isolation with the
       capacitance and decap of the flow's placed logic, PD released 2 ns
       before a clock edge.
     - Row ``logic_rail_powerup`` (power-up deck, every corner)
   * - S11
     - The always-on cells' power-down budget was low.
     - low
     - Budgeted at 0.35 uA. The transistor figure at fast is 0.45 uA on
       VDDD, half of it the running clock toggling the synchroniser, and the
       total still holds the 2 uA limit.
     - Row ``powerdown_current``

Third review
------------

The landed converter was read again as a designer reads it, with short decks
of its switches and bias at fast, and the search was studied in numpy with the
project's own search and SAR functions. The plan's next steps (the calibration
dither, the 1 MS/s mode, the drawn comparator and the sign-off's time) were
reviewed from the requirements and the plan alone. Findings R4 to R10 belong to
work that is not built yet and stay open until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The bootstrapped switch's gate-off cascode was a thin-oxide device: 3.7 V
       from bulk to drain while tracking and 2.6 V from drain to source for
       60 ps as SAMPLE fell, at fast.
     - high
     - Thick-oxide cascode, boost and lift devices in both switches,
       thick-oxide DAC drivers, a ramped first charge of the gate. The
       switch's top-plate device still holds 2.00 V from bulk and gate at the
       first trial of an input a tenth beyond full scale, because that trial
       lifts the top plate 0.1 V past the input. An input at full scale takes
       it past 1.95 V too, at the edge that resets the MSB and raises bit 2,
       which the front-end bench does not drive.
     - Row ``device_stress`` (front-end bench, every corner), open in
       ``signoff/pending`` at 2.00 V with its four attempts
   * - R2
     - VDDA and VDDD were never run apart. PD from a VDDD buffer reached
       standard-threshold PMOS on VDDA and cost 0.49 uA in power-down with
       VDDA at 1.89 V and VDDD at 1.71 V.
     - medium
     - The PMOS that PD and LATCH_EN reach on VDDA (the bias's inverter and
       start-up switch, the latch's reset) are hvt. SAMPLE and CAL_SAMPLE reach
       the switches through kit level shifters onto VDDA, and COMP returns to
       VDDD through one.
     - Row ``powerdown_split`` (fast, VDDA 1.89 V, VDDD 1.71 V); the four
       split crossings of ``make crossings``
   * - R3
     - The wake row compared the wake conversion with one 2 us later, so a
       lasting fault read 0 LSB.
     - medium
     - The wake code is judged against a conversion of the same input before
       power-down.
     - Row ``wake`` (every corner); the planted fault ``bias_kick_on_pdb``
   * - R4
     - Calibration mode was never converted on transistors.
     - medium
     - DAC-generated levels converted in the convert bench's transient.
     - Open
   * - R5
     - The search stops up to 0.47 LSB short of its optimum and leaves codes
       missing.
     - medium
     - Sweeps to the optimum on the quarter-LSB grid, and a dither (R6). The
       quarter-LSB stage now moves one coefficient, or two at once in opposite
       directions, until no move lowers the error; the dither is not built.
     - In part: ``tests/test_calibrate.py`` and the model bench's ENOB; the
       rows of missing codes and coefficient error are open
   * - R6
     - One dither bit on a one-unit capacitor, or known half-unit steps, leave
       the search biased.
     - high
     - Two or three pseudo-random bits on capacitors of about half and a
       quarter of a unit.
     - Open
   * - R7
     - VALID would last half a CLK period in the 1 MS/s mode.
     - high
     - CODE, DECISIONS and VALID retimed to CLK's rising edge in FAST.
     - Open (``fast_mode`` in ``signoff/pending``)
   * - R8
     - The sign-off could not meet its time budget, with the flow starting
       last.
     - medium
     - The always-on cells run in Icarus in the convert and model decks, the
       latch's fine steps are narrowed to measured windows, the converter
       decks run with device bypass and steps of up to 10 ns between events,
       the wake deck takes fine steps only at its decisions, and the split
       power-down row has a deck of its own that stops after power-down, and
       the flow has four threads. signoff starts its runs in the order of the
       rows, so the flow still starts when the convert runs end; running more
       simulations than cores started it at once but raised the CPU.
     - The README's cost figures from the clean-clone CI run
   * - R9
     - The 1 MS/s current was misadded (about 120 uA, not 80).
     - medium
     - Budget restated in the plan.
     - Open (``fast_mode``)
   * - R10
     - A wake counted in fast pulses would sample before the bias settles.
     - medium
     - The wake counts 13 pulses in FAST.
     - Open (``fast_mode``)
