import re
from pathlib import Path

import numpy as np

from .stimulus import SOLVER_OPTIONS, deck_start, pwl, timestep_grid, transient

COSIM = "build/majra_cosim_aon.vvp"
HARNESS = "benches/logic_aon_harness.spice"
PERIOD = 125e-9
CONVERSION = 16 * PERIOD
RESET_RELEASE = 60e-9
FIRST_TRACK = 6 * PERIOD
INPUT_DELAY = 10e-9
SETTLED_BEFORE_SAMPLE = 250e-9
STEP = 2e-9
# Fine steps run from just before the latch's own edge to a margin past its decision, after each
# rising clock edge. The clock reaches the latch through two bridges, the logic's image and a kit
# buffer, whose delay alone moves with the corner: the earliest edge came 1.18 to 1.27 ns and the
# latest decision 1.80 to 1.91 ns after the clock at fast, typical and slow. Every input lies half a
# unit or more from each of its thresholds, so no decision is slow.
LATCH_WINDOW = (1.05e-9, 2.25e-9)
DECIDED_MARGIN = 0.2e-9


def coefficient_hex(coefficients):
    return "".join(f"{round(4 * value):03x}" for value in coefficients)


def track_starts(count):
    return [FIRST_TRACK + index * CONVERSION for index in range(count)]


def deck(header, netlist, kit, core, root, vdd, vref, vcm, inputs, coefficients, vddd):
    starts = track_starts(len(inputs))
    stop = starts[-1] + CONVERSION + 2 * PERIOD
    positive = pwl([(start + INPUT_DELAY, vcm + volts / 2) for start, volts in zip(starts[1:], inputs[1:])], vcm + inputs[0] / 2)
    negative = pwl([(start + INPUT_DELAY, vcm - volts / 2) for start, volts in zip(starts[1:], inputs[1:])], vcm - inputs[0] / 2)
    lines = deck_start("majra conversions", header, netlist, kit, *core, root / HARNESS, vddd=vddd) + [
             # a flop's clock to output and an isolation cell's delay at tt
             '.model logic_aon d_cosim simulation="ivlng" delay=0.5n',
             f'+ sim_args=["{Path(COSIM).name}" "+coef+{coefficient_hex(coefficients)}" "+record+record.txt"]',
             f"vinp inp_source 0 pwl({positive})", "rinp inp_source inp 100",
             f"vinn inn_source 0 pwl({negative})", "rinn inn_source inn 100",
             f"vclock clock_source 0 pulse(0 {vddd} 0 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})", "rclock clock_source clk 50",
             "cclock clk 0 10f",
             f"vreset reset_source 0 pwl({pwl([(RESET_RELEASE, vddd)], 0)})", "rreset reset_source rst_n 50", "creset rst_n 0 10f",
             "vpd pd_source 0 0", "rpd pd_source pd 50", "cpd pd 0 10f",
             f"vstart start_source 0 {vddd}", "rstart start_source start 50", "cstart start 0 10f", "",
             *timestep_grid(latch_edges(starts), LATCH_WINDOW),
             "xcore inp inn vcm vref vdda 0 vddd 0 vddl clk rst_n pd released sample cal_sample latch_en",
             "+ dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp majra_core", "",
             ".save v(xcore.sample_i) v(xcore.latch_a) v(xcore.xlatch.setp) v(xcore.xlatch.setn) i(vvdda) i(vvddd) i(vvref)",
             SOLVER_OPTIONS, ".control", "esave none", transient(STEP, stop)]
    for index in range(len(inputs)):
        lines += [f"meas tran sample_rise{index} when v(xcore.sample_i)={vddd / 2} rise={index + 1}",
                  f"meas tran sample_fall{index} when v(xcore.sample_i)={vddd / 2} fall={index + 1}"]
    # a decision is made once one latch node's inverter has crossed half the supply
    lines.append("let decision = abs(v(xcore.xlatch.setp) - v(xcore.xlatch.setn))")
    for index in range(len(latch_edges(starts))):
        lines += [f"meas tran latch{index} when v(xcore.latch_a)={vddd / 2} rise={index + 1}",
                  f"meas tran decided{index} when decision={vdd / 2} rise={index + 1}"]
    lines += [f"meas tran ivdda avg i(vvdda) from={starts[0]:.6g} to={starts[-1] + CONVERSION:.6g}",
              f"meas tran ivref avg i(vvref) from={starts[0]:.6g} to={starts[-1] + CONVERSION:.6g}",
              f"meas tran ivddd avg i(vvddd) from={starts[0]:.6g} to={starts[-1] + CONVERSION:.6g}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


def latch_edges(starts):
    """The rising clock edges that start the twelve decisions of each conversion."""
    return [start + (3 + decision) * PERIOD for start in starts for decision in range(1, 13)]


def names(count):
    decisions = 12 * count
    return ["ivdda", "ivref", "ivddd"] + [f"sample_{edge}{index}" for index in range(count) for edge in ("rise", "fall")] \
        + [f"{event}{index}" for index in range(decisions) for event in ("latch", "decided")]


def check_timing(found, starts):
    """Each input must change while its conversion tracks, and settle well before the sample. Each
    latch edge and its decision must lie in the fine steps, the decision a margin before their end.
    Returns the earliest latch edge and the latest decision after their clock edges, in seconds."""
    for index, start in enumerate(starts):
        rise, fall = found[f"sample_rise{index}"], found[f"sample_fall{index}"]
        change = start + INPUT_DELAY
        if index and not rise < change < fall - SETTLED_BEFORE_SAMPLE:
            raise ValueError(f"input {index} changes at {change:.4g} s, outside its tracking from {rise:.4g} to {fall:.4g} s")
        if abs(rise - start) > PERIOD / 4:
            raise ValueError(f"conversion {index} tracks from {rise:.4g} s, not near {start:.4g} s")
    edges = np.array(latch_edges(starts))
    latched = np.array([found[f"latch{index}"] for index in range(edges.size)]) - edges
    decided = np.array([found[f"decided{index}"] for index in range(edges.size)]) - edges
    if not (np.all(np.isfinite(latched)) and np.all(np.isfinite(decided))):
        raise ValueError("a latch edge or a decision was not found")
    early, late = np.argmin(latched), np.argmax(decided)
    if latched[early] <= LATCH_WINDOW[0]:
        raise ValueError(f"latch edge {early} rises {latched[early] * 1e9:.3f} ns after its clock edge, before the fine steps")
    if np.any(decided <= latched) or decided[late] >= LATCH_WINDOW[1] - DECIDED_MARGIN:
        raise ValueError(f"decision {late} is made {decided[late] * 1e9:.3f} ns after its clock edge, too close to the end "
                         f"of the fine steps at {LATCH_WINDOW[1] * 1e9:.2f} ns")
    return float(latched[early]), float(decided[late])


def read_record(text, count):
    """Codes and decisions, one line a conversion: time in ns, code, decisions MSB first."""
    rows = [line.split() for line in text.strip().split("\n") if line.strip()]
    if len(rows) != count:
        raise ValueError(f"the logic recorded {len(rows)} conversions, not {count}")
    codes, decisions = [], []
    for row in rows:
        if len(row) != 3 or not re.fullmatch(r"\d+", row[1]) or not re.fullmatch(r"[01]{12}", row[2]):
            raise ValueError(f"unreadable conversion record line: {' '.join(row)}")
        codes.append(int(row[1]))
        decisions.append([int(bit) for bit in row[2]])
    return np.array(codes), np.array(decisions)
