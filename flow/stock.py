import hashlib
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
SETTINGS_LOG = WORK / "settings.log"
FINISHED = WORK / "finished"
SOURCES = ["rtl/hs_sequencer.sv", "flow/config.mk", "flow/constraint.sdc", "flow/pdn.tcl",
           "flow/pins.tcl"]
CORNERS = ["slow", "fast"]
SETTINGS = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *[f"{corner.upper()}_LIB_FILES" for corner in CORNERS]]


# ENVIRONMENT

def environment():
    variables = dict(os.environ)
    # A caller's make must not hand its jobs or flags to the flow.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        variables.pop(name, None)
    variables.setdefault("FLOW_HOME", "/opt/orfs/flow")
    variables.setdefault("PDK_ROOT", "/opt/pdk")
    # Yosys's abc hangs with a long TMPDIR where TERM is dumb or unset.
    variables["TMPDIR"] = "/tmp"
    variables["HOME"] = str(WORK / "home")
    variables["XDG_RUNTIME_DIR"] = str(WORK / "home/runtime")
    return variables


def make(variables, *targets, log):
    command = ["make", "-f", f"{variables['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=variables, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-40:])
        raise RuntimeError(f"make {' '.join(targets)} failed (exit {result.returncode}), {log}:\n{tail}")


# SETTINGS

def read_settings(text):
    settings = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            settings[name] = value.strip()
    missing = [name for name in SETTINGS if not settings.get(name)]
    if missing:
        raise RuntimeError(f"flow settings not printed: {', '.join(missing)}")
    return settings


# SOURCES OF A RUN

def fingerprint():
    lines = []
    for name in SOURCES:
        digest = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        lines.append(f"{digest}  {name}")
    return "\n".join(lines) + "\n"


def digests(text):
    found = {}
    for line in text.splitlines():
        digest, _, name = line.partition("  ")
        found[name] = digest
    return found


def finished_run():
    """Settings of the finished flow run in build/flow, which must come from today's sources."""
    if not FINISHED.is_file():
        state = "an unfinished" if WORK.exists() else "no"
        raise RuntimeError(f"{state} flow run in {WORK}; 'make sequencer' makes it")
    recorded = digests(FINISHED.read_text())
    current = digests(fingerprint())
    changed = [name for name in SOURCES if recorded.get(name) != current[name]]
    if changed:
        raise RuntimeError(f"the flow run in {WORK} is older than {', '.join(changed)}; "
                           f"'make sequencer' makes it again")
    if not SETTINGS_LOG.is_file():
        raise RuntimeError(f"missing {SETTINGS_LOG}")
    return read_settings(SETTINGS_LOG.read_text())


# RUN

def run():
    """Runs the stock flow from the RTL to GDS in a fresh build/flow, and returns its settings."""
    variables = environment()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    Path(variables["XDG_RUNTIME_DIR"]).mkdir(mode=0o700, parents=True)
    sources = fingerprint()

    make(variables, *[f"print-{name}" for name in SETTINGS], log=SETTINGS_LOG)
    settings = read_settings(SETTINGS_LOG.read_text())

    # No LVS here: the stock flow's make lvs fails as installed.
    make(variables, "finish", log=WORK / "flow.log")
    results = Path(settings["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise RuntimeError(f"the flow finished without {results / name}")
    return settings, sources


def mark_finished(sources):
    FINISHED.write_text(sources)
