#!/usr/bin/env python3

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flow.stock import CORNERS, WORK, environment, finished_run  # noqa: E402

SDC = ROOT / "flow/constraint.sdc"
CHECKS = WORK / "checks"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TIMING_TCL = """\
# DESIGN AND PARASITICS
# The reset's recovery and removal checks count as setup and hold.
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(SEQFLOW_LIBERTY)
read_db $::env(SEQFLOW_ODB)
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQFLOW_SPEF)

# DERATE
# Set again after the SDC, so that the figures carry 5% whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""

ANTENNA_TCL = """\
read_db $::env(SEQFLOW_ODB)
check_antennas -report_file $::env(SEQFLOW_ANTENNA_REPORT)
"""


# PARSING

def route_drc_count(report, route_log):
    """Violations in the detailed router's DRC report, which must agree with its last count."""
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ValueError(f"route DRC report: unexpected line {line!r}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ValueError("route log: no final violation count")
    if int(counts[-1]) != entries:
        raise ValueError(f"route DRC report has {entries} violations, its log {counts[-1]}")
    return entries


def antenna_count(log):
    """Pins that check_antennas finds in violation: each violating net has at least one."""
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations?\.$", log, re.M)
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations?\.$", log, re.M)
    if len(pins) != 1 or len(nets) != 1:
        raise ValueError("antenna log: no single count of pin and net violations")
    return int(pins[0])


def worst_slack(log):
    """Worst of setup and hold slack in ns, from report_worst_slack of one corner."""
    if re.search(r"unconstrained endpoint", log):
        raise ValueError("timing: unconstrained endpoints")
    warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", log, re.M)
    if warnings:
        raise ValueError(f"timing: {warnings[0]}")
    slacks = {}
    for role in ("max", "min"):
        found = re.findall(rf"^worst slack {role} (\S+)$", log, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"timing: no single worst {role} slack")
        slacks[role] = float(found[0])
    return min(slacks.values())


# CHECK SESSIONS

def openroad(variables, script, log, **inputs):
    script_path = CHECKS / f"{Path(log).stem}.tcl"
    script_path.write_text(script)
    session = dict(variables, **{f"SEQFLOW_{name.upper()}": str(value) for name, value in inputs.items()})
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script_path)], cwd=CHECKS,
                                env=session, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise RuntimeError(f"openroad failed on {script_path}, see {log}")
    return text


def required(path):
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return path


def main():
    # The build's own flow run is judged, never made or cleared here.
    settings = finished_run()
    results = Path(settings["RESULTS_DIR"])
    odb = required(results / "6_final.odb")
    required(results / "6_final.gds")
    variables = environment()
    CHECKS.mkdir(exist_ok=True)

    # ROUTE DRC AND ANTENNAS
    drc = route_drc_count(required(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt").read_text(),
                          required(Path(settings["LOG_DIR"]) / "5_2_route.log").read_text())
    antenna_log = openroad(variables, ANTENNA_TCL, CHECKS / "antenna.log", odb=odb,
                           antenna_report=CHECKS / "antenna.rpt")
    violations = drc + antenna_count(antenna_log)

    # TIMING, ONE CORNER A SESSION
    # Parasitics are the flow's own OpenRCX extraction, one nominal set for both corners.
    slacks = {}
    for corner in CORNERS:
        liberty = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise RuntimeError(f"{corner}: one Liberty file expected, got {liberty}")
        log = openroad(variables, TIMING_TCL, CHECKS / f"timing_{corner}.log", liberty=liberty[0],
                       odb=odb, sdc=SDC, spef=required(results / "6_final.spef"))
        slacks[corner] = worst_slack(log)

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"seqflow: {error}")
