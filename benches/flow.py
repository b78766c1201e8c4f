"""Flow bench: the logic through the stock OpenROAD flow, timed and checked after routing"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
RELEASE_PORTS = ("div_rst", "pfd_rst")
GATE_LATCH = "cmp_gate.enable_latched"
CLOCK_OUTPUTS = ("cmp_clk",)


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def time_unit(text):
    """Time unit of an OpenSTA report_units listing, which must be ps"""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if len(units) != 1:
        raise FlowError(f"expected one time unit in the timing log, found {len(units)}")
    if units[0] != "1ps":
        raise FlowError(f"timing log is in {units[0]}, not 1ps")
    return units[0]


def worst_slack(text, kind):
    """Worst slack of report_worst_slack -max or -min, in the report's unit"""
    values = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} is '{values[0]}', so no path is constrained") from None
    if not math.isfinite(slack) or abs(slack) >= 1e29:
        raise FlowError(f"worst slack {kind} is {values[0]}, so no path is constrained")
    return slack


def endpoint_slacks(text, endpoint):
    """Slacks of the reported paths that end at endpoint, as {'max': [...], 'min': [...]}"""
    found = {"max": [], "min": []}
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE):
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if not (end and kind and slack) or not end.group(1).startswith(endpoint):
            continue
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} at {end.group(1)} disagrees with its {slack.group(2)}")
        found[kind.group(1)].append(value)
    return found


def unconstrained_endpoints(text):
    """Endpoints that check_setup lists as unconstrained"""
    names = []
    pattern = r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.\n((?:  \S+\n?)*)"
    for count, listed in re.findall(pattern, text, re.MULTILINE):
        found = listed.split()
        if len(found) != int(count):
            raise FlowError(f"check_setup counts {count} unconstrained endpoints and lists "
                            f"{len(found)}")
        names += found
    return names


def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its last count in the log"""
    count = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and count == 0:
        raise FlowError("the DRC report has text but no 'violation type:' entry")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log holds no violation count")
    if "Complete detail routing." not in log:
        raise FlowError("the routing log does not show the detailed route finished")
    if int(counts[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations and the log {counts[-1]}")
    return count


def antenna_violations(log):
    """Net and pin antenna violations of the check after detailed routing"""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("the routing log holds no antenna check")
    return int(nets[-1]) + int(pins[-1])


def design_area(text):
    """Placed area in um^2 and utilisation in % from the final report"""
    match = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.", text,
                       re.MULTILINE)
    if not match:
        raise FlowError("the final report gives no design area")
    return float(match[-1][0]), float(match[-1][1])


def cell_counts(text):
    """Cell type report of the final report as {type: count}"""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise FlowError("the final report has no cell type report")
    counts = {}
    for line in text[start:].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*$", line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise FlowError("the cell type report has no total")
    return counts


def corner_figures(text, corner):
    """Checks of one corner's timing log: unit, both worst slacks, the release window, the latch"""
    time_unit(text)
    figures = {"setup": worst_slack(text, "max"), "hold": worst_slack(text, "min")}
    loose = [name for name in unconstrained_endpoints(text) if name not in CLOCK_OUTPUTS]
    if loose:
        raise FlowError(f"{corner}: unconstrained endpoints {' '.join(loose)}")
    for port in RELEASE_PORTS:
        slacks = endpoint_slacks(text, port)
        if not slacks["max"] or not slacks["min"]:
            raise FlowError(f"{corner}: {port} has no timed {'max' if not slacks['max'] else 'min'}"
                            " path, so its release window is not timed")
        figures[port] = (min(slacks["max"]), min(slacks["min"]))
    latch = endpoint_slacks(text, GATE_LATCH)
    if not latch["max"] or not latch["min"]:
        raise FlowError(f"{corner}: the clock gate's latch has no timed input path")
    figures["latch"] = (min(latch["max"]), min(latch["min"]))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "orfs"
    started = time.time()

    # Run the flow and the timing
    print(f"flow: {SCRIPT.relative_to(ROOT)} {run}", flush=True)
    status = subprocess.run(["bash", str(SCRIPT), str(run)], cwd=ROOT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime
    print(f"flow: {time.time() - started:.0f} s wall, {cpu_seconds:.0f} s CPU", flush=True)
    if status != 0:
        print(f"flow: run.sh ended with status {status}")
        sys.exit(1)

    # Read the figures
    try:
        slow = corner_figures(read(run / "timing_slow.log"), "slow")
        fast = corner_figures(read(run / "timing_fast.log"), "fast")
        route_log = read(run / "route.log")
        drc = route_violations(read(run / "route_drc.rpt"), route_log)
        antennas = antenna_violations(route_log)
        final_report = read(run / "final_report.log")
        area, utilisation = design_area(final_report)
        cells = cell_counts(final_report)
    except FlowError as error:
        print(f"flow: {error}")
        sys.exit(1)

    # Report progress figures, then the rows
    for corner, figures in (("slow", slow), ("fast", fast)):
        print(f"flow: {corner} corner, worst setup {figures['setup']:.2f} ps, "
              f"worst hold {figures['hold']:.2f} ps")
        for port in RELEASE_PORTS:
            late, early = figures[port]
            print(f"flow: {corner} corner, {port} window slack {late:.2f} ps late, "
                  f"{early:.2f} ps early")
        print(f"flow: {corner} corner, clock gate latch slack {figures['latch'][0]:.2f} ps setup, "
              f"{figures['latch'][1]:.2f} ps hold")
    logic = cells["Total"] - cells.get("Fill cell", 0) - cells.get("Tap cell", 0)
    print(f"flow: {area:.0f} um^2 placed at {utilisation:.0f} % utilisation, {logic} cells "
          f"without fill and taps, {cells.get('Sequential cell', 0)} sequential")
    print(f"flow: {drc} routing violations, {antennas} antenna violations")
    print(f"setup_slack_ps = {slow['setup']:.2f}")
    print(f"hold_slack_ps = {fast['hold']:.2f}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    main()
