import os
from pathlib import Path

EDGE = 1e-9
# Between the events that set breakpoints the step may grow to 10 ns, and device bypass skips the
# devices whose terminals have not moved. Side by side with 2 ns and no bypass, neither changed a
# code or a decision of the convert bench at tt, nor the weight deck's offset.
MAX_STEP = 10e-9
SOLVER_OPTIONS = ".options bypass=1"
# the core with its always-on cells' logic in the deck's d_cosim, which the convert and model decks use
CORE = ["cells/majra_core.spice", "benches/power_gating_cosim.spice"]

# supplies, the reference through its bond wire, and VCM through its source resistance
SUPPLIES = ["vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}",
            "vvref vref_source 0 {vref}", "rvref vref_source vref_series 1", "lvref vref_series vref 2n",
            "vvcm vcm_source 0 {vcm}", "rvcm vcm_source vcm 100"]


def corner_vddd(environ=os.environ):
    """VDDD in volts: the corner's own where it sets one, else VDDA's."""
    return float(environ.get("SIGNOFF_VDDD") or environ["SIGNOFF_VDD"])


def deck_start(title, *includes, vddd):
    """A deck's title line and its includes, then the bench's supplies with VDDD at vddd volts."""
    return [title, *(f'.include "{path}"' for path in includes), "", f".param vddd = {vddd:.6g}", *SUPPLIES]


def transient(step, stop):
    """A control-section tran command with the converter decks' largest step."""
    return f"tran {step:g} {stop:.6g} 0 {MAX_STEP:g}"


def pwl(events, start):
    """A PWL value list from (time, level) changes, each a straight edge of EDGE seconds."""
    points = [(0.0, start)]
    level = start
    for time, new in sorted(events):
        if new == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"an edge at {time:.4g} s overlaps the one before")
        points += [(time, level), (time + EDGE, new)]
        level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def timestep_grid(edges, after=(0.2e-9, 2.4e-9), spacing=0.05e-9):
    """A source that only places breakpoints just after each latch edge.

    With the large steps that keep a conversion affordable, ngspice can cross the StrongARM's
    whole integration phase in one step and lose the input's sign. Breakpoints every 0.05 ns
    there keep the step small where the decision is made and nowhere else. At 0.1 ns a latch
    with a mismatch offset still decided 3 mV of input the wrong way.
    """
    count = int(round((after[1] - after[0]) / spacing)) + 1
    times = sorted({round(edge + after[0] + index * spacing, 13) for edge in edges for index in range(count)})
    points = " ".join(f"{time:.10g} 0" for time in times)
    return [f"vgrid grid 0 pwl(0 0 {points})", "rgrid grid 0 1k"]


def core_files(root):
    return [Path(root) / name for name in CORE]
