from dataclasses import dataclass

import numpy as np

from . import spice, weight_run
from .progress import say
from .stimulus import deck_start
from .weights import WEIGHTS

ZERO_CELSIUS = 273.15
NOISE_BAND = (1e4, 1e10)
GAIN_FREQUENCY = 1e4
PROBE_FREQUENCY = 1e5


@dataclass
class Blocks:
    steps: np.ndarray
    c_switched: float
    c_total: float
    weights: np.ndarray
    offset: float
    noise: float
    temperature: float
    seconds: dict


def noise_deck(header, netlist, kit, vddd):
    lines = deck_start("majra preamplifier noise, an estimate", header, netlist, kit, vddd=vddd) + ["vpd pd 0 0"]

    # inputs at the common mode through quiet source resistors, so that only the comparator counts
    lines += ["vinp inp_source 0 dc {vcm} ac 1", "vinn inn_source 0 dc {vcm}",
              "rinp inp_source inp 100 noisy=0", "rinn inn_source inn 100 noisy=0"]

    # latch held in reset, each stage loaded by the next
    lines += ["vclk clk_source 0 0", "rclk clk_source clk_in 50", "xclk_buf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2",
              "xbias ibias pd vdda 0 bias", "xpreamp inp inn prep pren ibias vdda 0 preamp",
              "xlatch prep pren clk outp outn vdda 0 strongarm",
              "xload_p outp 0 vddd vdda vddd load_p sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1",
              "xload_n outn 0 vddd vdda vddd load_n sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"]

    # KLU breaks .noise, so Sparse 1.3 solves it
    low, high = NOISE_BAND
    lines += [".options sparse", ".control", f"noise v(prep, pren) vinp dec 50 {low:g} {high:g}",
              f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}", "let gain = mag(v(prep) - v(pren))",
              "let noise_v = noise2.onoise_total / gain", "print noise_v", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_deck(header, netlist):
    """One side's array as signoff gives it, extracted once drawn, with every plate on its own 0 V source."""
    bottoms = [f"bottom{k + 1}" for k in range(len(WEIGHTS))]
    lines = ["majra dac array's switched capacitance", f'.include "{header}"', f'.include "{netlist}"', "",
             "xprobe top " + " ".join(bottoms) + " 0 cdac_array", "vtop top 0 dc 0 ac 1"]
    lines += [f"v{name} {name} 0 dc 0" for name in bottoms]

    # only the capacitance from the top plate to the bottom plates is switched
    currents = " + ".join(f"abs(imag(i(v{name})))" for name in bottoms)
    lines += [".control", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
              f"let c_switched = ({currents}) / (2 * pi * {PROBE_FREQUENCY:g})", "print c_switched", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, header, netlist, kit, core, vdd, vref, vcm, temp, vddd):
    """Simulate the blocks in folder and return the model's figures at their corner.

    header and netlist are the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, kit a file of the kit's
    cells that majra_core uses, core the paths of the core's files (stimulus.core_files). vdd (VDDA),
    vref, vcm and vddd are in volts and temp in degrees Celsius.

    The weight deck gives each decision's differential step (volts, MSB first) and the comparator
    offset that the bisection reads (volts, input-referred). The array deck gives the capacitance
    from one array's top plate to its twelve bottom plates, wiring included once the array is
    extracted. The top-plate capacitance is that switched capacitance times vref over half the sum
    of the steps, and each weight in farads is its step times c_total over 2 vref. The noise is the
    preamplifier's input-referred noise from .noise, in volts rms, an estimate that leaves out the
    latch. temperature is in kelvin and seconds holds the CPU seconds of each ngspice run. Raises
    spice.SimulationFailed or ValueError when a run fails or a figure is unusable.
    """
    output, weight_seconds = spice.run(weight_run.deck(header, netlist, kit, core, vdd, vref, vcm, vddd), folder, "weights")
    found = spice.values(output, weight_run.names())
    steps = weight_run.steps(found)
    offset = weight_run.offset(found["offset_low"], found["offset_high"])
    say("blocks", f"weight deck in {weight_seconds:.1f} CPU s, offset {offset * 1e3:+.3f} mV")

    output, noise_seconds = spice.run(noise_deck(header, netlist, kit, vddd), folder, "noise")
    noise = spice.values(output, ["noise_v"])["noise_v"]
    say("blocks", f"noise deck in {noise_seconds:.1f} CPU s, {noise * 1e3:.3f} mV rms")

    output, array_seconds = spice.run(array_deck(header, netlist), folder, "array")
    c_switched = spice.values(output, ["c_switched"])["c_switched"]
    say("blocks", f"array deck in {array_seconds:.1f} CPU s, {c_switched * 1e12:.4f} pF switched")
    return figures(steps, c_switched, offset, noise, vref, temp,
                   {"weights": weight_seconds, "noise": noise_seconds, "array": array_seconds})


def figures(steps, c_switched, offset, noise, vref, temp, seconds=None):
    """The model's figures from the blocks' measurements, in the units of measure."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (len(WEIGHTS),) or not (np.all(np.isfinite(steps)) and np.all(steps > 0)):
        raise ValueError(f"the weight deck gave unusable steps {steps}")
    if not (np.isfinite(c_switched) and c_switched > 0 and np.isfinite(offset) and np.isfinite(noise) and noise > 0):
        raise ValueError(f"unusable block figures: switched {c_switched:.4g} F, offset {offset:.4g} V, "
                         f"noise {noise:.4g} V rms")
    c_total = c_switched * vref / (steps.sum() / 2)
    return Blocks(steps=steps, c_switched=c_switched, c_total=c_total, weights=steps * c_total / (2 * vref),
                  offset=offset, noise=noise, temperature=temp + ZERO_CELSIUS, seconds=seconds or {})
