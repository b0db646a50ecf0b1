`timescale 1ns / 1ps

module tb_powerdown #(parameter real TIMEOUT = 30000.0);

`include "harness.svh"

  real released;
  real first_edge;
  int  valids_before;

  task automatic expect_powered_down(input string what);
    check(outputs_known(), {what, ": an output is unknown"});
    check(!sample && !cal_sample && !latch_en && !valid && !busy, {what, ": not in power-down"});
    check(dac == MID && code == 10'd0 && decisions == 12'd0, {what, ": outputs not at their power-down levels"});
  endtask

  // the pins stay known only through the isolation while the rail is off
  task automatic expect_rail_off(input string what);
    check(!dut.powered && !dut.released, {what, ": the rail is up or the logic is out of reset"});
    check($isunknown(dut.gated_dac) && $isunknown(dut.gated_valid), {what, ": the gated outputs are known with the rail off"});
  endtask

  // the logic's reset lets go at the second rising edge after release, with its rail up
  int edges_since_release = 0;

  always @(negedge pd or posedge rst_n)
    edges_since_release = 0;

  always @(posedge clk)
    if (!pd && rst_n)
      edges_since_release++;

  always @(posedge dut.powered)
    check(!dut.released, "the rail came up with the logic out of reset");

  always @(posedge dut.released)
    #0.01 check(dut.powered && edges_since_release == 2,
                $sformatf("the logic's reset let go at edge %0d after release, rail up %b", edges_since_release, dut.powered));

  task automatic power_down(input string what);
    interruptions++;
    valids_before = valids;
    pd = 1'b1;
    #1 expect_powered_down(what);
  endtask

  // five full cycles of wake from the first edge that sees the release
  task automatic wake(input string what);
    check(valids == valids_before, {what, ": valid from an abandoned conversion"});
    @(posedge clk) first_edge = $realtime;
    @(posedge sample);
    check($realtime - first_edge == 5 * PERIOD,
          $sformatf("%s: tracking began %0.1f ns after the first edge past release", what, $realtime - first_edge));
    check($realtime - released >= 5 * PERIOD, {what, ": tracking began less than 625 ns after release"});
    @(negedge sample);
    check($realtime - first_edge == 8 * PERIOD, {what, ": sampled at the wrong edge"});
  endtask

  initial begin
    start = 1'b1;
    #5 rst_n = 1'b0;
    #1 watch_unknown = 1'b1;
    #100 rst_n = 1'b1;
    @(posedge valid);

    // power-down during a latch pulse, release just before a rising edge
    cycles(6);
    #20 check(latch_en, "no latch pulse in cycle 6");
    power_down("power-down during a latch pulse");
    cycles(4);
    #1 expect_powered_down("held in power-down");
    expect_rail_off("held in power-down");
    cycles(1);
    #(PERIOD - 1.0);
    pd = 1'b0;
    released = $realtime;
    wake("release 1 ns before an edge");
    check($realtime - released == 1000.0 + 1.0,
          $sformatf("sampled %0.1f ns after release, not 1 us after the edge that saw it", $realtime - released));

    // short pulse between two edges
    cycles(6);
    #70 power_down("short pulse");
    #10 pd = 1'b0;
    released = $realtime;
    check(!clk, "the short pulse did not fall between two edges");
    wake("short pulse between two edges");

    // pd raised and lowered while the clock is stopped high in a decision cycle
    cycles(5);
    #10 clock_running = 1'b0;
    #20 check(clk && latch_en, "the clock did not stop high in a latch pulse");
    power_down("power-down with the clock stopped");
    #300 expect_rail_off("power-down with the clock stopped");
    pd = 1'b0;
    released = $realtime;
    #300 expect_powered_down("released with the clock stopped");
    check(dut.powered && !dut.released, "released with the clock stopped: the rail is down or the reset let go");
    clock_running = 1'b1;
    wake("pd raised and lowered with the clock stopped");
    start = 1'b0;

    @(posedge valid);
    cycles(2);
    check(valids == conversions, $sformatf("%0d valids for %0d complete conversions", valids, conversions));
    check(conversions == 2 && track_times.size() == 5,
          $sformatf("%0d conversions of %0d begun", conversions, track_times.size()));
    finish_bench();
  end

endmodule
