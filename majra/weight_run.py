"""Differential DAC steps, top-plate capacitance and comparator offset of the core at one corner.

The core is driven straight from bench sources. Its top plates are first tied to VCM and left
floating, and each bit is raised from the tracking code alone, so every differential step is
what a trial adds. One loose unit capacitor gives the unit's value at the corner. The
comparator is then clocked while both switches track a slow ramp, and its offset is where its
decision turns.
"""

import numpy as np

from .stimulus import deck_start, pwl, timestep_grid
from .weights import MID

PERIOD = 125e-9
RELEASE = 300e-9
FIRST_SLOT = 400e-9
SLOT = 300e-9
SETTLE = 95e-9
RAMP_CYCLES = 48
RAMP_SPAN = 12e-3
AC_FREQUENCY = 1e5
STEP = 2e-9


def schedule():
    """Times of the step slots and of the offset ramp."""
    ramp_start = FIRST_SLOT + len(MID) * SLOT + 200e-9
    return {"slots": [FIRST_SLOT + k * SLOT for k in range(len(MID))], "sample": ramp_start - 200e-9,
            "ramp_start": ramp_start, "ramp_stop": ramp_start + RAMP_CYCLES * PERIOD}


def deck(header, netlist, kit, core, vdd, vref, vcm):
    times = schedule()
    lines = deck_start("majra dac steps and comparator offset", header, netlist, kit, core) + ["vpd pd 0 0"]

    # inputs: a slow differential ramp once the steps are done
    start, stop = times["ramp_start"], times["ramp_stop"]
    lines += [f"vinp inp_source 0 pwl(0 {{vcm-{RAMP_SPAN / 2}}} {start:.6g} {{vcm-{RAMP_SPAN / 2}}} {stop:.6g} {{vcm+{RAMP_SPAN / 2}}})",
              f"vinn inn_source 0 pwl(0 {{vcm+{RAMP_SPAN / 2}}} {start:.6g} {{vcm+{RAMP_SPAN / 2}}} {stop:.6g} {{vcm-{RAMP_SPAN / 2}}})",
              "rinp inp_source inp 100", "rinn inn_source inn 100"]

    # controls
    lines.append(f"vcal cal 0 pwl({pwl([(RELEASE, 0)], vdd)})")
    lines.append(f"vsample sample 0 pwl({pwl([(times['sample'], vdd)], 0)})")
    lines.append(f"vlatch latch_source 0 pulse(0 {vdd} {start:.6g} 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})")
    lines.append("rlatch latch_source latch 50")
    for k, slot in enumerate(times["slots"]):
        mid = vdd * MID[k]
        events = [(slot, 0), (slot + 100e-9, vdd), (slot + 200e-9, mid)]
        lines.append(f"vd{k + 1} d{k + 1} 0 pwl({pwl(events, mid)})")

    lines += timestep_grid([start + edge * PERIOD for edge in range(RAMP_CYCLES)])

    # Mismatch is drawn in the order of the netlist's devices, so the core comes first, as in
    # the conversions' deck, and both runs of a sample draw the same core.
    lines += ["", "xcore inp inn vcm vref vdda 0 vddd 0 vddl clk rst_n pd released sample cal latch",
              "+ " + " ".join(f"d{k + 1}" for k in range(len(MID))) + " comp majra_core",
              # two clock edges let the always-on synchroniser release the isolation before any step
              f"vrst rst_n 0 pwl({pwl([(5e-9, vdd)], 0)})", f"vclk clk 0 pwl({pwl([(20e-9, vdd), (30e-9, 0), (50e-9, vdd), (60e-9, 0)], 0)})",
              "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1", "vunit unit 0 dc 0 ac 1", "",
              ".save v(xcore.topp) v(xcore.topn) v(comp) i(vunit)", ".control"]

    # one unit as the array draws it, for the top plate's capacitance in farads
    lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"let c_unit = abs(imag(i(vunit))) / (2 * pi * {AC_FREQUENCY:g})",
              "print c_unit", f"tran {STEP:g} {stop + 20e-9:.6g}"]
    for k, slot in enumerate(times["slots"]):
        for label, time in (("low", slot + SETTLE), ("high", slot + 100e-9 + SETTLE)):
            for side in ("p", "n"):
                lines.append(f"meas tran step{k + 1}_{side}_{label} find v(xcore.top{side}) at={time:.6g}")
    lines += [f"meas tran flip when v(comp)={vdd / 2} rise=1 from={start:.6g}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def names():
    return ["c_unit", "flip"] + [f"step{k + 1}_{side}_{label}" for k in range(len(MID)) for side in "pn" for label in ("low", "high")]


def steps(found):
    """Differential step of each bit in volts, MSB first."""
    def difference(k, label):
        return found[f"step{k + 1}_p_{label}"] - found[f"step{k + 1}_n_{label}"]

    return np.array([difference(k, "high") - difference(k, "low") for k in range(len(MID))])


def offset(flip):
    """Input-referred offset from the time of the comparator's first turn to 1 on the ramp.

    The decision that turned was made at the latch edge before the flip, and the one before it
    did not turn, so the threshold lies half a ramp step below that edge's input.
    """
    times = schedule()
    start, stop = times["ramp_start"], times["ramp_stop"]
    if not start < flip <= stop + PERIOD:
        raise ValueError(f"the comparator turned at {flip:.4g} s, outside the ramp")
    edge = int(np.floor((flip - start) / PERIOD))
    if edge < 1:
        raise ValueError("the comparator decided 1 at the first edge, so its offset lies below the ramp")
    per_edge = 2 * RAMP_SPAN / RAMP_CYCLES
    return -RAMP_SPAN + per_edge * edge - per_edge / 2
