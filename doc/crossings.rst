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

``signoff/crossings.toml`` includes the sign-off configuration and adds the six
corners below. Every row without a ``corners`` key runs at them as well, so the
crossings judge the same rows with the same limits. Rows bound to one corner
(such as the active current at typical) do not run there. Every crossing keeps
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
``frontend`` (bootstrapped and calibration switches, DAC array and drivers) and
``noise`` (the preamplifier's ``.noise`` estimate). The ``wake`` and ``convert``
benches are not run at the crossings yet, so the converter's function, wake and
power-down rows have no figure there.

Running
-------

``make crossings`` runs ``signoff sim signoff/crossings.toml BENCH --corner
CORNER`` for every bench at every crossing, one after another, and keeps each
log in ``build/crossings/``. ``majra/crossings.py`` then gathers the rows that
signoff judged in those logs into ``build/crossings/table.rst``. The target
fails when a row was missed or a run printed no result. The 24 runs take about
240 CPU seconds.

Results
-------

All figures come from the schematics with estimated wire loads. The table is
the output of ``make crossings`` run on 20 December 2026. Every row was met at
every crossing. The closest is the sampling error of the bootstrapped switches
at ff_n40c_1v89, 0.090 LSB against 0.1 LSB.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_n40c_1v89
     - ss_105c_1v71
     - ff_105c_1v71
     - ff_n40c_1v89
     - ss_n40c_1v71_rc_low
     - ff_105c_1v89_rc_high
   * - startup (bias)
     - at most 600 ns
     - 76.9
     - 92.5
     - 81.2
     - 68.7
     - 88
     - 76.2
   * - stability (bias)
     - at most -2 dB
     - -5.14
     - -4.99
     - -5.25
     - -5.35
     - -4.84
     - -5.51
   * - startup_rails (bias)
     - at most 200 mV
     - 62.4
     - 68.5
     - 66.3
     - 57.3
     - 52.4
     - 72.2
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
     - 0.322
     - 0.467
     - 0.32
     - 0.223
     - 0.417
     - 0.261
   * - dac_settling (frontend)
     - at most 0.1 LSB
     - 0.000597
     - 0.00114
     - 0.000171
     - 5.69e-05
     - 8.53e-05
     - 0.000171
   * - hold_droop (frontend)
     - at most 0.1 LSB
     - 0.000289
     - 0.0375
     - 0.0388
     - 0.000307
     - 0.000298
     - 0.0321
   * - top_parasitic (frontend)
     - at most 200 fF
     - 136
     - 137
     - 135
     - 134
     - 136
     - 135
   * - sampling_error (frontend)
     - at most 0.1 LSB
     - 0.0438
     - 0.0441
     - 0.0759
     - 0.0896
     - 0.0657
     - 0.0589
   * - noise (noise)
     - at most 0.5 mV
     - 0.152
     - 0.212
     - 0.214
     - 0.153
     - 0.166
     - 0.197
