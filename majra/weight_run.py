import numpy as np

from .stimulus import SOLVER_OPTIONS, deck_start, pwl, timestep_grid, transient
from .weights import MID

PERIOD = 125e-9
STEP = 2e-9

# offset: sampled, then decided twice with the top plates floating
TRACK = (100e-9, 350e-9)
LATCH_EDGES = (400e-9, 525e-9)
# The second decision is held from about 527 ns, so each trial stops soon after it. The steps of a
# trial up to there are the same for any stop, because the largest step is given, not taken from it.
DECIDED = 560e-9
OFFSET_STOP = 570e-9
OFFSET_SPAN = 24e-3
TRIALS = 9

# steps: top plates tied to VCM, then each bit lowered and raised from the tracking code alone, and
# returned to it as the next bit is lowered
CAL = (700e-9, 1000e-9)
FIRST_SLOT = 1100e-9
SLOT = 200e-9
SETTLE = 95e-9
# The latch's edge came 0.70 to 0.81 ns after each latch pulse's edge, and its decision of the first
# trial 1.0 to 1.6 ns after it, at fast, typical and slow. The fine steps start before the edge and
# leave a trial near the offset, which decides more slowly, 0.8 ns more.
LATCH_STEPS = (0.6e-9, 2.4e-9)


def slots():
    return [FIRST_SLOT + k * SLOT for k in range(len(MID))]


def deck(header, netlist, kit, core, vdd, vref, vcm, vddd):
    lines = deck_start("majra dac steps and comparator offset", header, netlist, kit, *core, vddd=vddd) + ["vpd pd 0 0"]

    # inputs, moved between the offset trials by alterparam
    lines += [".param offset_trial=0",
              "vinp inp_source 0 dc {vcm + offset_trial/2}", "vinn inn_source 0 dc {vcm - offset_trial/2}",
              "rinp inp_source inp 100", "rinn inn_source inn 100"]

    # controls
    lines.append(f"vsample sample 0 pwl({pwl([(TRACK[0], vddd), (TRACK[1], 0)], 0)})")
    lines.append(f"vcal cal 0 pwl({pwl([(CAL[0], vddd), (CAL[1], 0)], 0)})")
    pulses = [(edge, vddd) for edge in LATCH_EDGES] + [(edge + PERIOD / 2, 0) for edge in LATCH_EDGES]
    lines += [f"vlatch latch_source 0 pwl({pwl(pulses, 0)})", "rlatch latch_source latch 50"]
    for k, slot in enumerate(slots()):
        mid = vddd * MID[k]
        events = [(slot, 0), (slot + 100e-9, vddd), (slot + 200e-9, mid)]
        lines.append(f"vd{k + 1} d{k + 1} 0 pwl({pwl(events, mid)})")

    lines += timestep_grid(LATCH_EDGES, LATCH_STEPS)

    # into the core's isolated digital inputs with the isolation cells' delay at tt
    controls = ["sample", "cal", "latch"] + [f"d{k + 1}" for k in range(len(MID))]
    lines += [".model into_isolation adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.12n fall_delay=0.15n",
              f"acontrols [{' '.join(controls)}] [{' '.join(name + '_d' for name in controls)}] into_isolation"]

    # Mismatch is drawn in the order of the netlist's devices, so the core comes first, as in
    # the conversions' deck, and both runs of a sample draw the same core.
    lines += ["", "xcore inp inn vcm vref vdda 0 vddd 0 vddl clk rst_n pd released sample_d cal_d latch_d",
              "+ " + " ".join(f"d{k + 1}_d" for k in range(len(MID))) + " comp majra_core",
              "", ".save v(xcore.topp) v(xcore.topn) v(comp)", SOLVER_OPTIONS, ".control"]

    stop = slots()[-1] + SLOT + 20e-9
    lines += ["esave none", transient(STEP, stop)]
    for k, slot in enumerate(slots()):
        for label, time in (("low", slot + SETTLE), ("high", slot + 100e-9 + SETTLE)):
            for side in ("p", "n"):
                lines.append(f"meas tran step{k + 1}_{side}_{label} find v(xcore.top{side}) at={time:.6g}")

    # Bisection of the offset. Vectors belong to the plot of their transient, so the
    # bounds and the trial are kept in variables. A session keeps its mismatch draw across reset.
    decide = [f"meas tran decided find v(comp) at={DECIDED:.6g} > /dev/null",
              f"if decided > {vddd / 2:.6g}", "  set offset_high = $trial", "else", "  set offset_low = $trial", "end",
              "let trial = ($offset_low + $offset_high) / 2", "set trial = $&trial"]
    lines += [f"set offset_low = {-OFFSET_SPAN:g}", f"set offset_high = {OFFSET_SPAN:g}", "set trial = 0", *decide,
              f"repeat {TRIALS - 1}", "alterparam offset_trial = $trial", "reset", transient(STEP, OFFSET_STOP), *decide, "end",
              "let offset_low = $offset_low", "let offset_high = $offset_high",
              "print offset_low", "print offset_high", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def names():
    return ["offset_low", "offset_high"] + [f"step{k + 1}_{side}_{label}" for k in range(len(MID))
                                                      for side in "pn" for label in ("low", "high")]


def steps(found):
    """Differential step of each bit in volts, MSB first."""
    def difference(k, label):
        return found[f"step{k + 1}_p_{label}"] - found[f"step{k + 1}_n_{label}"]

    return np.array([difference(k, "high") - difference(k, "low") for k in range(len(MID))])


def offset(low, high):
    """Input-referred offset from the bisection's last bounds, where the comparator turns from 0 to 1."""
    width = 2 * OFFSET_SPAN / 2 ** TRIALS
    if not (np.isfinite(low) and np.isfinite(high)) or not 0 < high - low <= 1.01 * width:
        raise ValueError(f"the offset bisection ended between {low:.6g} and {high:.6g} V, not {width:.3g} V apart")
    if low <= -OFFSET_SPAN + 1.01 * width or high >= OFFSET_SPAN - 1.01 * width:
        raise ValueError(f"the offset lies at the end of the bisection's range, near {(low + high) / 2:.4g} V")
    return (low + high) / 2
