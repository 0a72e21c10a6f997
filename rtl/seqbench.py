#!/usr/bin/env python3

import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_SOURCES = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
DESIGNS = {"rtl": ROOT / "rtl/hs_sequencer.sv", "netlist": ROOT / "build/hs_sequencer.v"}
MINUTES = 10


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    top: str
    sources: tuple
    figure: str
    marker: str


BENCHES = [
    Bench("bench", "seqbench_tb", (ROOT / "model/hs_readout.sv", ROOT / "rtl/tb/seqbench_tb.sv"),
          "failures", "FAILURE at "),
    Bench("reset", "seqreset_tb", (ROOT / "rtl/tb/seqreset_tb.sv",), "unknown_outputs", "UNKNOWN at "),
    Bench("reset_late", "seqreset_late_tb", (ROOT / "rtl/tb/seqreset_tb.sv",),
          "unknown_outputs_late_clock", "UNKNOWN at "),
]


# PARSING
# The count must be the last line, and must equal the itemised lines above it, so that a
# bench cut short or a counter that missed an item reads as garbled, never as a clean zero.

def parse(text, figure, marker):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"no output, so no line '{figure} = N'")
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", lines[-1])
    if match is None:
        raise ValueError(f"the last line is not '{figure} = N': {lines[-1][:120]!r}")
    if any(line.startswith(f"{figure} ") or line.startswith(f"{figure}=") for line in lines[:-1]):
        raise ValueError(f"'{figure}' is printed more than once")
    value = int(match.group(1))
    items = sum(line.startswith(marker) for line in lines[:-1])
    if items != value:
        raise ValueError(f"{figure} = {value}, but {items} lines begin '{marker.strip()}'")
    return value


# SIMULATION

def run(command, log, cwd):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {MINUTES} minutes, see {log}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def simulate(bench, design, folder):
    name = f"{bench.name}_{design}"
    image = folder / f"{name}.vvp"
    sources = KIT_SOURCES + [DESIGNS[design], *bench.sources]
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-DSEQUENCER_{design.upper()}",
         "-s", bench.top, "-o", str(image)]
        + [str(source) for source in sources], folder / f"{name}.compile.log", folder)
    log = folder / f"{name}.log"
    run(["vvp", "-n", str(image)], log, folder)
    try:
        return parse(log.read_text(errors="replace"), bench.figure, bench.marker)
    except ValueError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder, False
    (ROOT / "build").mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="seqbench.", dir=ROOT / "build")), True


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"seqbench: {tool} is not on PATH", file=sys.stderr)
            return 1
    missing = [str(path) for path in KIT_SOURCES + list(DESIGNS.values())
               + [source for bench in BENCHES for source in bench.sources] if not path.is_file()]
    if missing:
        print(f"seqbench: missing {', '.join(missing)} (the netlist comes from 'make sequencer')",
              file=sys.stderr)
        return 1

    folder, temporary = work_folder()
    jobs = [(bench, design) for bench in BENCHES for design in DESIGNS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {job: pool.submit(simulate, *job, folder) for job in jobs}
    errors = [str(future.exception()) for future in futures.values() if future.exception()]
    if errors:
        for error in errors:
            print(f"seqbench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {}
    for (bench, design), future in futures.items():
        figures[f"{bench.figure}_{design}"] = future.result()
    for bench in BENCHES:
        figures[bench.figure] = sum(figures[f"{bench.figure}_{design}"] for design in DESIGNS)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if temporary:
        shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
