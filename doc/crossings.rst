Crossings
=========

The sign-off corners put slow transistors with low supply and cold, and fast
transistors with high supply and heat. The specification's ranges also allow
the crossings between them, where a block can fail that holds at the three
corners: slow transistors that are hot or run from the high supply, fast
transistors that are cold or run from the low supply, and passives that lean
against the transistors. Each block's shortest bench is run once at six such
crossings, outside CI.

Corners
-------

``benches/crossings.toml`` includes the sign-off configuration and adds the six
corners below. Every row without a ``corners`` key runs at them as well, so the
crossings judge the same rows with the same limits. It is kept out of
``signoff/``, where CI runs every configuration whole. Every crossing keeps
VREF at 1.8 V and VCM at 0.9 V.

======================== ========= ====== =========== =========================
Corner                   Process   VDDA   Temperature Resistors and capacitors
======================== ========= ====== =========== =========================
ss_n40c_1v89             ss        1.89 V -40 C       typical
ss_105c_1v71             ss        1.71 V 105 C       typical
ff_105c_1v71             ff        1.71 V 105 C       typical
ff_n40c_1v89             ff        1.89 V -40 C       typical
ss_n40c_1v71_rc_low      ss        1.71 V -40 C       low
ff_105c_1v89_rc_high     ff        1.89 V 105 C       high
======================== ========= ====== =========== =========================

The benches are ``bias`` (bias start-up, loop stability and the start-up nodes
in power-down), ``comparator`` (preamplifier and StrongARM decisions),
``frontend`` (bootstrapped and calibration switches, DAC array and drivers),
``noise`` (the preamplifier's ``.noise`` estimate) and ``wake`` (power-down
current, power-down in mid-conversion and the conversion 1 us after release) at
every crossing, and ``convert`` (twelve transistor conversions) at the two hot
crossings with the low supply, ss_105c_1v71 and ff_105c_1v71. Rows that a
locked ``corners`` key binds to one corner are printed at a crossing too, and
are judged there by the same limit.

Running
-------

``make crossings`` runs ``signoff sim benches/crossings.toml BENCH --corner
CORNER`` for each bench and crossing, five at a time, each in its own folder
under ``build/crossings/``. ``majra/crossings.py`` then gathers the rows that
signoff judged in those logs into ``build/crossings/table.rst``. The target
fails when a row was missed or a run printed no result, except for rows that
``signoff/pending`` lists as not built yet, which show as pending. The 32 runs
took 25 minutes on eight shared cores, of which each convert run took about
500 CPU seconds for its twelve conversions.

Results
-------

The figures come from the schematics with the drawn DAC array extracted. The
table is the output of ``make crossings`` run on 20 December 2026. Every row
was met at every crossing, and the calibrated rows that wait for the model show
as pending. The closest is the sampling error of the bootstrapped switches at
ff_n40c_1v89, 0.083 LSB against 0.1 LSB.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_105c_1v71
     - ff_105c_1v89_rc_high
     - ff_n40c_1v89
     - ss_105c_1v71
     - ss_n40c_1v71_rc_low
     - ss_n40c_1v89
   * - startup (bias)
     - at most 600 ns
     - 81.2
     - 76.2
     - 68.7
     - 92.5
     - 88
     - 76.9
   * - stability (bias)
     - at most -2 dB
     - -5.25
     - -5.51
     - -5.35
     - -4.99
     - -4.84
     - -5.14
   * - startup_rails (bias)
     - at most 200 mV
     - 66.3
     - 72.2
     - 57.3
     - 68.5
     - 52.4
     - 62.4
   * - comparator_decisions (comparator)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decision_time (comparator)
     - at most 5 ns
     - 0.32
     - 0.261
     - 0.223
     - 0.467
     - 0.417
     - 0.322
   * - linearity (convert)
     - 
     - pending
     - not run
     - not run
     - pending
     - not run
     - not run
   * - agreement (convert)
     - 
     - pending
     - not run
     - not run
     - pending
     - not run
     - not run
   * - function_tt (convert)
     - at most 1 LSB
     - 0.65
     - not run
     - not run
     - 0.649
     - not run
     - not run
   * - function (convert)
     - at most 1.5 LSB
     - 0.65
     - not run
     - not run
     - 0.649
     - not run
     - not run
   * - active_current (convert)
     - at most 250 uA
     - 56.3
     - not run
     - not run
     - 59.9
     - not run
     - not run
   * - upward_trial (convert)
     - at most 0.5 unit
     - 0
     - not run
     - not run
     - 0
     - not run
     - not run
   * - decision_misses (convert)
     - at most 0
     - 0
     - not run
     - not run
     - 0
     - not run
     - not run
   * - overrange (convert)
     - at most 0
     - 0
     - not run
     - not run
     - 0
     - not run
     - not run
   * - dac_settling (frontend)
     - at most 0.1 LSB
     - 0.000256
     - 0.000313
     - 0.000256
     - 0.00432
     - 0.000853
     - 0.00333
   * - hold_droop (frontend)
     - at most 0.1 LSB
     - 0.0367
     - 0.0309
     - 1.93e-05
     - 0.0356
     - 0.00036
     - 0.000115
   * - top_parasitic (frontend)
     - at most 200 fF
     - 119
     - 119
     - 119
     - 121
     - 121
     - 121
   * - sampling_error (frontend)
     - at most 0.1 LSB
     - 0.0728
     - 0.0566
     - 0.0833
     - 0.0432
     - 0.0623
     - 0.0461
   * - noise (noise)
     - at most 0.5 mV
     - 0.214
     - 0.197
     - 0.153
     - 0.212
     - 0.166
     - 0.152
   * - wake (wake)
     - at most 1 LSB
     - 3.27e-05
     - 0.000135
     - 0.000101
     - 0.000165
     - 0.000121
     - 3.65e-05
   * - powerdown_current (wake)
     - at most 2 uA
     - 0.641
     - 0.858
     - 0.279
     - 0.22
     - 0.196
     - 0.216
   * - interrupted_conversion (wake)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
