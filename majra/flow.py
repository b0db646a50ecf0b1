import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import logic_load, logic_rail

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "flow/config.mk"
SDC = "flow/constraint.sdc"
REPORT = "flow/report.tcl"
RESULTS = "results/sky130hd/majra_logic/base"
LOGS = "logs/sky130hd/majra_logic/base"
REPORTS = "reports/sky130hd/majra_logic/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
NUM_CORES = 4

# Each corner of the flow is timed at both ends of the temperature range, one view loaded at a
# time, the slow one with the largest RC and the fast one with the smallest. The kit's hottest
# views are at 100 C.
CORNERS = {"slow": (["ss_n40C_1v60", "ss_100C_1v60"], "max"), "fast": (["ff_n40C_1v95", "ff_100C_1v95"], "min")}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ValueError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def route_violations(log, report):
    """Violations that the detailed router left, from its log and its DRC report, which must agree."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ValueError("the route log gives no violation count")
    entries = drc_entries(report)
    if entries != int(counts[-1]):
        raise ValueError(f"the route log ends with {counts[-1]} violations and its report lists {entries}")
    return entries


def antenna_violations(text):
    nets = int(single(r"Found (\d+) net violations", text, "antenna nets"))
    pins = int(single(r"Found (\d+) pin violations", text, "antenna pins"))
    if (nets == 0) != (pins == 0):
        raise ValueError(f"antenna check gives {nets} nets and {pins} pins")
    return nets


def slacks(text):
    """Worst setup and hold slack in ns printed by flow/report.tcl."""
    found = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = float(single(rf"^{name} = {NUMBER}\s*$", text, name))
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{name} = {value}, so no path was timed")
        found.append(value)
    return tuple(found)


def sta_warnings(text):
    """Timing warnings and every error of an openroad session, less the unconstrained endpoint
    latch_en, which is the comparator's clock at its port and so has no data check. The router's
    warnings on reading the technology (DRT) are left to it."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not re.match(r"\s*(\[WARNING (STA|RCX|ANT|ORD|ODB)-|\[ERROR|Warning:|Error:)", line):
            continue
        following = lines[index + 1:index + 2]
        if line.strip() == "Warning: There is 1 unconstrained endpoint." and [item.strip() for item in following] == ["latch_en"]:
            continue
        found.append(line.strip())
    return found


def drc_entries(report):
    return len(re.findall(r"^\s*violation type:", report, re.M))


def core_area(text):
    return float(single(rf"^core_area_um2 = {NUMBER}\s*$", text, "core area"))


def seed(config):
    return int(single(r"^export OR_SEED = (\d+)\s*$", config, "OR_SEED"))


def worst_slack(results):
    """Worst slack over the (setup, hold) pairs of one corner's views."""
    if not results:
        raise ValueError("no timing results")
    return min(min(pair) for pair in results.values())


def revision(root):
    """The commit of the flow's inputs, marked where the work tree changes them."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", *logic_load.RTL, "flow"], cwd=root,
                             capture_output=True, text=True)
    if head.returncode or changes.returncode:
        raise RuntimeError("git could not name the flow's commit")
    return head.stdout.strip() + (" with changes to the flow's inputs" if changes.stdout.strip() else "")


def run_flow(root, work):
    # the stock flow skips steps whose results look new, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={root / CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode:
        raise RuntimeError(f"the flow failed (exit {done.returncode}), see {work / 'make.log'}")


def report(root, work, view, rules, layout):
    """One openroad session on the final layout with one Liberty view and one set of RC rules."""
    pdk = Path(os.environ["PDK_ROOT"])
    if layout:
        (work / "final_drc.rpt").unlink(missing_ok=True)
    env = os.environ | {"MAJRA_ODB": str(work / RESULTS / "6_final.odb"), "MAJRA_LIBERTY": str(pdk / LIBERTY.format(view)),
                        "MAJRA_SDC": str(root / SDC), "MAJRA_RC_RULES": str(pdk / RC_RULES.format(rules)),
                        "MAJRA_LAYOUT": "1" if layout else "0", "MAJRA_DRC": str(work / "final_drc.rpt")}
    for name in ("MAJRA_ODB", "MAJRA_LIBERTY", "MAJRA_RC_RULES"):
        if not Path(env[name]).is_file():
            raise RuntimeError(f"{env[name]} is missing")
    done = subprocess.run(["openroad", "-threads", str(NUM_CORES), "-no_init", "-no_splash", "-exit", str(root / REPORT)], cwd=work, env=env,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (work / f"report.{view}.log").write_text(output)
    if done.returncode:
        raise RuntimeError(f"openroad failed on the {view} view (exit {done.returncode})")
    warnings = sta_warnings(output)
    if warnings:
        raise RuntimeError(f"openroad warned on the {view} view: {warnings[0]}")
    return output


def main():
    root = ROOT
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "flow"
    commit = revision(root)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(root, work)
    (work / "revision.txt").write_text(f"commit {commit}, OR_SEED {seed((root / CONFIG).read_text())}\n")

    layout = None
    for corner, (views, rules) in CORNERS.items():
        results = {}
        for view in views:
            output = report(root, work, view, rules, layout is None)
            layout = layout or output
            results[view] = slacks(output)
            print(f"setup_slack_{view}_ns = {results[view][0]:.4f}")
            print(f"hold_slack_{view}_ns = {results[view][1]:.4f}")
        print(f"slack_{corner}_ns = {worst_slack(results):.4f}")

    route = route_violations((work / LOGS / "5_2_route.log").read_text(), (work / REPORTS / "5_route_drc.rpt").read_text())
    final = drc_entries((work / "final_drc.rpt").read_text())
    antennas = antenna_violations(layout)
    print(f"route_violations = {route}")
    print(f"final_drc_violations = {final}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {route + final + antennas}")
    print(f"core_area_um2 = {core_area(layout):.1f}")

    placed = logic_rail.placed_cells(layout)
    (work / "placed_cells.txt").write_text("".join(f"placed {name} {count}\n" for name, count in sorted(placed.items())))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cores = {cpu / wall:.2f}")

    for name, value in logic_rail.figures(placed).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
