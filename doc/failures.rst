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
