#!/usr/bin/env python3
"""The stock OpenROAD flow on mertx_logic, and the figures of the routed design."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "model"))

FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
REPORT_SCRIPT = FLOW_DIR / "report.tcl"
DESIGN = "mertx_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
BYTE_BITS = 8
# every machine runs the flow on the same number of threads, so that the routed result does not
# depend on the machine's core count
FLOW_THREADS = 4
TOOLS = ("make", "yosys", "openroad")

# report_checks -format end prints four decimals, each rounded
ROUNDING_NS = 1.5e-4


class FlowError(RuntimeError):
    pass


@dataclass
class CornerReport:
    corner: str
    setup_ns: float
    hold_ns: float
    byte_setup_ns: list
    byte_hold_ns: list
    crossed_setup_ns: float
    crossed_hold_ns: float
    cells: int
    flops: int
    area_um2: float


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (.+)", line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line.rstrip())
    return found


def section(found, name, source):
    if name not in found:
        raise FlowError(f"{source}: no section '{name}'")
    return [line for line in found[name] if line.strip()]


def parse_design(lines, source):
    area = cells = flops = None
    for line in lines:
        if match := re.fullmatch(r"Design area (\S+) u(?:m)?\^2 (\S+)% utilization\.", line.strip()):
            area = number(match.group(1), f"{source}: design area")
        elif match := re.fullmatch(r"cells (\d+)", line.strip()):
            cells = int(match.group(1))
        elif match := re.fullmatch(r"flops (\d+)", line.strip()):
            flops = int(match.group(1))
        else:
            raise FlowError(f"{source}: unread line in section 'design': {line!r}")
    for name, value in (("design area", area), ("cells", cells), ("flops", flops)):
        if value is None:
            raise FlowError(f"{source}: section 'design' gives no {name}")
    return cells, flops, area


def parse_worst(lines, source, name="worst slack"):
    worst = {}
    for line in lines:
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{source}: unread line in section '{name}': {line!r}")
        kind = match.group(1)
        if kind in worst:
            raise FlowError(f"{source}: worst {kind} slack given twice")
        worst[kind] = number(match.group(2), f"{source}: worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowError(f"{source}: no worst {kind} slack")
    return worst["max"], worst["min"]


ENDPOINT_ROW = re.compile(
    r"b\[(\d+)\] \(output\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)")
ENDPOINT_FURNITURE = (
    re.compile(r"(max_delay/setup|min_delay/hold) group \S+"),
    re.compile(r"Required\s+Actual"),
    re.compile(r"Endpoint\s+Delay\s+Delay\s+Slack"),
    re.compile(r"-+"),
)


def parse_endpoints(lines, check, source, name):
    """Slack of each of b[0] to b[7] from report_checks -format end, worst where one repeats."""
    slacks = {}
    for line in lines:
        text = line.strip()
        if any(pattern.fullmatch(text) for pattern in ENDPOINT_FURNITURE):
            continue
        match = ENDPOINT_ROW.fullmatch(text)
        if not match:
            raise FlowError(f"{source}: unread line in section '{name}': {line!r}")
        bit = int(match.group(1))
        if bit >= BYTE_BITS:
            raise FlowError(f"{source}: no port b[{bit}]")
        required, actual, slack = (number(match.group(k), f"{source}: b[{bit}] {check}") for k in (2, 3, 4))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > ROUNDING_NS:
            raise FlowError(f"{source}: b[{bit}] {check} slack {slack} is not its required and actual times")
        if (slack >= 0) != (match.group(5) == "MET"):
            raise FlowError(f"{source}: b[{bit}] {check} slack {slack} is marked {match.group(5)}")
        slacks[bit] = min(slack, slacks.get(bit, slack))
    missing = [f"b[{bit}]" for bit in range(BYTE_BITS) if bit not in slacks]
    if missing:
        raise FlowError(f"{source}: section '{name}' has no {', '.join(missing)}")
    return [slacks[bit] for bit in range(BYTE_BITS)]


def parse_corner(text, corner, source):
    found = sections(text)
    section(found, f"corner {corner}", source)
    if "end" not in found:
        raise FlowError(f"{source}: the report stops before its end")
    if "check" not in found:
        raise FlowError(f"{source}: no section 'check'")
    # check_setup prints nothing when every endpoint is constrained and no loop is cut
    if any(line.strip() for line in found["check"]):
        raise FlowError(f"{source}: check_setup reports {next(line for line in found['check'] if line.strip())!r}")
    cells, flops, area = parse_design(section(found, "design", source), source)
    setup, hold = parse_worst(section(found, "worst slack", source), source)
    crossed = parse_worst(section(found, "crossed worst slack", source), source, "crossed worst slack")
    byte_slacks = {}
    for name in ("byte setup", "byte hold"):
        check = name.split()[1]
        byte_slacks[name] = parse_endpoints(section(found, name, source), check, source, name)
    return CornerReport(corner, setup, hold, byte_slacks["byte setup"], byte_slacks["byte hold"],
                        *crossed, cells, flops, area)


def parse_route(text, source):
    """Violations left by the detailed router, from its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source}: the router reports no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.MULTILINE):
        raise FlowError(f"{source}: detailed routing did not complete")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(reports, violations):
    out = []
    first = reports[0]
    out += [("cells", first.cells), ("flops", first.flops), ("area_um2", first.area_um2)]
    for report in reports:
        out.append((f"setup_slack_{report.corner}_ns", report.setup_ns))
        out.append((f"hold_slack_{report.corner}_ns", report.hold_ns))
    for report in reports:
        for bit in range(BYTE_BITS):
            out.append((f"b{bit}_setup_slack_{report.corner}_ns", report.byte_setup_ns[bit]))
            out.append((f"b{bit}_hold_slack_{report.corner}_ns", report.byte_hold_ns[bit]))
    out.append(("byte_setup_slack_ns", min(min(report.byte_setup_ns) for report in reports)))
    out.append(("byte_hold_slack_ns", min(min(report.byte_hold_ns) for report in reports)))
    # each corner again with the other process's tx_clkbuf delay, printed and not judged
    out.append(("crossed_setup_slack_ns", min(report.crossed_setup_ns for report in reports)))
    out.append(("crossed_hold_slack_ns", min(report.crossed_hold_ns for report in reports)))
    out.append(("setup_slack_ns", min(report.setup_ns for report in reports)))
    out.append(("hold_slack_ns", min(report.hold_ns for report in reports)))
    out.append(("route_violations", violations))
    return out


def collect(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = []
    for corner in CORNERS:
        path = logs / f"mertx_sta_{corner}.log"
        reports.append(parse_corner(read(path), corner, path.name))
    for report in reports[1:]:
        if (report.cells, report.flops) != (reports[0].cells, reports[0].flops):
            raise FlowError("the corners' sessions count different designs")
    route_log = logs / "5_2_route.log"
    violations = parse_route(read(route_log), route_log.name)
    return figures(reports, violations)


def core_count():
    return FLOW_THREADS


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    # yosys-abc hangs on a long temporary path
    environment = dict(os.environ, TMPDIR="/tmp")
    # the constraints take one corner's figures when this is set, which the flow's own sessions must not
    environment.pop("MERTX_CORNER", None)
    # under make -j the flow's own make would inherit the job server and build its steps out of order
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return makefile, environment


def make(makefile, environment, work, cores, arguments, log):
    from mertx.logicsim import RTL

    command = [
        "make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"NUM_CORES={cores}", "VERILOG_FILES=" + " ".join(str(path) for path in RTL),
    ] + arguments
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"{' '.join(arguments)} failed ({result.returncode}), see {log}\n{tail}")


def run(work, cores):
    makefile, environment = flow_environment()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    make(makefile, environment, work, cores, ["finish"], work / "flow.log")
    for corner in CORNERS:
        make(makefile, environment, work, cores,
             [f"RUN_SCRIPT={REPORT_SCRIPT}", f"RUN_LOG_NAME_STEM=mertx_sta_{corner}",
              f"MERTX_CORNER={corner}", "run"],
             work / f"sta_{corner}.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return wall, usage.ru_utime + usage.ru_stime


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow" / "run"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None, help="run folder, emptied first")
    parser.add_argument("--cores", type=int, default=None)
    parser.add_argument("--report-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args(argv)
    work = (arguments.work or default_work()).resolve()
    cores = arguments.cores or core_count()

    try:
        if arguments.report_only:
            wall = cpu = None
        else:
            wall, cpu = run(work, cores)
        results = collect(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value}")
    if wall is not None:
        print(f"flow_cores = {cores}")
        print(f"flow_wall_min = {wall / 60:.2f}")
        print(f"flow_cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
