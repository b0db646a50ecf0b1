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
     - Not built yet; listed in ``signoff/pending`` as ``cdac_array_layout``
   * - 5
     - Quantisation is 1.29 mV rms, so the ENOB budget was high and a 0.95 FS
       sine clips with 5% weight errors.
     - medium
     - Sine at 0.90 FS, budget 9.6 bit, top-plate parasitic below 200 fF.
     - The model bench, not built yet (``model`` in ``signoff/pending``); the
       parasitic is held by the row ``top_parasitic``
   * - 6
     - The calibration search drifts to the smallest scale its window allows
       and its grid is coarser than the stored resolution.
     - medium
     - Rescale to the design sum after each sweep, repeat until nothing moves,
       and finish with a quarter-LSB sweep.
     - Not built yet (``calibration_search`` in ``signoff/pending``)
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
