import concurrent.futures
import dataclasses
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/hinge_sense.toml"
DOC = ROOT / "doc" / "crossings.rst"
TREE = ROOT / "build" / "crossings" / "tree"
RUNS_AT_ONCE = min(6, os.cpu_count() or 1)

CORNERS = ["ff_cold_1v98", "ss_hot_1v98", "ss_cold_rc_low", "ss_hot_rc_low", "ff_hot_rc_high",
           "ff_hot_1v62_rc_high"]

BENCHES = {
    "startup": "hs_bias",
    "loop": "hs_ota",
    "settle": "hs_switches, the leakage on the summing node",
    "offset": "hs_switches, charge balance, nominal sample",
    "phases": "hs_phases",
    "wake": "hs_sequencer with the whole circuit",
    "inl": "whole circuit",
}

# The whole-circuit benches are the longest, so they start first.
ORDER = ["wake", "inl", "settle", "offset", "loop", "startup", "phases"]

NETLISTS = ["circuit/*.spice", "build/hs_sequencer.spice"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?")
FIGURE = re.compile(r"(\w+)=(.*)")
VERDICT = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)")
CLOSING = "Not a sign-off."


# PARSING

@dataclasses.dataclass
class Output:
    figures: dict = dataclasses.field(default_factory=dict)
    hidden: dict = dataclasses.field(default_factory=dict)
    failures: dict = dataclasses.field(default_factory=dict)
    verdicts: list = dataclasses.field(default_factory=list)

    @property
    def missed(self):
        return [line for line, status in self.verdicts if status == "missed"]

    @property
    def unmeasured(self):
        return [line for line, status in self.verdicts if status == "not measured"]


def parse(text, bench):
    output = Output()
    closed = False
    for line in text.splitlines():
        line = line.rstrip()

        if line.startswith("row "):
            verdict = VERDICT.fullmatch(line)
            if not verdict:
                raise ValueError(f"garbled row verdict: {line!r}")
            output.verdicts.append((line, verdict.group(2)))

        elif line.startswith(bench + " "):
            point, separator, summary = line[len(bench) + 1:].partition(": ")
            if not separator or not point:
                raise ValueError(f"garbled figure line: {line!r}")
            if FIGURE.match(summary):
                output.figures[point], output.hidden[point] = figures(summary, line)
            else:
                output.failures[point] = summary

        elif line.startswith(CLOSING):
            closed = True

    if not output.figures and not output.failures:
        raise ValueError(f"no figure line of bench {bench}")
    if not closed:
        raise ValueError(f"the output ends before the line '{CLOSING} ...'")
    return output


def figures(summary, line):
    hidden = 0
    more = re.fullmatch(r"(.*) and (\d+) more", summary)
    if more:
        summary, hidden = more.group(1), int(more.group(2))

    found = {}
    for item in summary.split(", "):
        figure = FIGURE.fullmatch(item)
        if not figure or not VALUE.fullmatch(figure.group(2)):
            raise ValueError(f"garbled figure {item!r} in {line!r}")
        found[figure.group(1)] = figure.group(2)
    return found, hidden


# RUNS

@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    returncode: int = None
    output: Output = None
    problems: list = dataclasses.field(default_factory=list)

    @property
    def folder(self):
        return ROOT / "build" / "signoff" / f"crossings.sim.{self.bench}.{self.corner}"

    @property
    def command(self):
        # One core a run, or signoff would spread a bench's conditions over every core. Each run
        # gets its own folder, since signoff empties it first and two corners of a bench overlap.
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0",
                "-j", "1", "--out", os.path.relpath(self.folder, TREE)]

    @property
    def failed(self):
        return bool(self.problems)


def simulate(run):
    environment = dict(os.environ)
    # Keep numpy in the post scripts on one thread, so each run stays on one core.
    environment.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")

    try:
        result = subprocess.run(run.command, cwd=TREE, env=environment, capture_output=True, text=True)
    except OSError as error:
        run.problems.append(f"could not start signoff: {error}")
        return run
    run.returncode = result.returncode

    # printed lines
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "output.txt").write_text(result.stdout + result.stderr)

    try:
        run.output = parse(result.stdout, run.bench)
    except ValueError as error:
        last = (result.stderr.strip().splitlines() or ["nothing on stderr"])[-1]
        run.problems.append(f"{error} (exit {result.returncode}; {last})")
        return run

    judge(run)
    return run


def judge(run):
    output = run.output
    for point, message in output.failures.items():
        run.problems.append(f"{run.bench} {point}: {message}")
    for point, found in output.figures.items():
        empty = [name for name, value in found.items() if value == "none"]
        if empty:
            run.problems.append(f"{run.bench} {point}: no number for {', '.join(empty)}")
    run.problems += output.unmeasured

    if run.returncode not in (0, 1):
        run.problems.append(f"signoff exited with {run.returncode}")
    if run.returncode == 1 and not output.missed and not run.problems:
        run.problems.append("signoff exited with 1, but printed no missed row and no failed run")


def complete(runs):
    """Every point of a bench prints the figures that the other corners print under the same
    conditions; a deck may print fewer figures under other conditions (settle at 2 MS/s)."""
    for bench in BENCHES:
        printed = [run for run in runs if run.bench == bench and run.output]
        names = {}
        for run in printed:
            for point, found in run.output.figures.items():
                names.setdefault(point.partition(" ")[2], set()).update(found)
        for run in printed:
            for point, found in run.output.figures.items():
                absent = sorted(names[point.partition(" ")[2]] - set(found))
                if absent:
                    run.problems.append(f"{bench} {point}: did not print {', '.join(absent)}")


# PROVENANCE

def text_of(words):
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"crossings: {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout


def provenance():
    changed = [line[3:] for line in text_of(["git", "status", "--porcelain"]).splitlines()
               if line[3:] != "doc/crossings.rst"]
    return {
        "date": text_of(["date", "-u", "+%F"]).strip(),
        "commit": text_of(["git", "rev-parse", "--short", "HEAD"]).strip(),
        "changed": changed,
    }


def copy_tree():
    # Other work goes on in the checkout, and a netlist that changes under a run leaves its figures
    # with no version to name. So every run reads one copy of the working tree, made here.
    def ignore(folder, names):
        skipped = {"__pycache__"}
        if Path(folder) == ROOT:
            skipped |= {".git", ".pytest_cache"}
        if Path(folder) == ROOT / "build":
            skipped |= {"signoff", "crossings"}
        return [name for name in names if name in skipped]

    if TREE.exists():
        shutil.rmtree(TREE)
    shutil.copytree(ROOT, TREE, ignore=ignore, symlinks=True)
    paths = sorted({path for pattern in NETLISTS for path in TREE.glob(pattern)})
    if not any(path.match("build/hs_sequencer.spice") for path in paths):
        raise SystemExit("crossings: build/hs_sequencer.spice is missing; make sequencer builds it")
    return {path.relative_to(TREE).as_posix(): hashlib.sha1(path.read_bytes()).hexdigest() for path in paths}


def configuration():
    corners, stretch = {}, set()
    path = TREE / CONFIG
    while path:
        config = tomllib.loads(path.read_text())
        corners |= {corner["name"]: corner for corner in config.get("corner", [])}
        stretch |= {row["name"] for row in config.get("spec", []) if row.get("stretch")}
        path = TREE / config["include"] if "include" in config else None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SystemExit(f"crossings: {CONFIG} has no corner {', '.join(missing)}")
    return corners, stretch


# DOCUMENT

def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def literal(text):
    return f"``{text}``"


def document(runs, facts, corners, stretch):
    failed = [run for run in runs if run.failed]
    missed = [line for run in runs if run.output for line in run.output.missed]
    out = os.path.relpath(ROOT / "build" / "signoff", TREE)

    lines = heading("Crossing corners", "=")
    lines += [
        "We ran each block's shortest bench once, outside CI, at the six crossings of the",
        "specification's ranges that the five locked corners leave out, from one run of",
        "``make crossings``. As in sign-off, hs_ota and hs_switches run on the netlists extracted from",
        "their layout (capacitance only), and the other blocks on their schematics with estimated wire",
        "loads.",
        "",
        f"- Date: {facts['date']} (UTC)",
        f"- Commit: {facts['commit']}, " + (f"with a dirty tree ({len(facts['changed'])} paths changed or untracked)"
                                            if facts["changed"] else "with a clean tree"),
        "",
        "Other work goes on in the checkout, so the runs read a copy of the working tree that we made",
        f"at the start, in ``{TREE.relative_to(ROOT).as_posix()}``. Each run is one bench at one corner at its",
        f"nominal sample, {RUNS_AT_ONCE} at a time.",
        "",
        ".. code-block:: sh",
        "",
        f"   cd {TREE.relative_to(ROOT).as_posix()}",
        "   signoff sim crossings/hinge_sense.toml BENCH --corner CORNER --samples 0 -j 1 \\",
        f"       --out {out}/crossings.sim.BENCH.CORNER",
        "",
        "- ``--samples 0`` leaves out the rows with mismatch samples, such as offset's.",
        "- The other rows are the locked ones and the project's own, judged at the crossing corner.",
        "- Each run's printed lines are in ``build/signoff/crossings.sim.BENCH.CORNER/output.txt``.",
        "",
    ]

    # CORNERS AND NETLISTS
    lines += table(["Corner", "Process", "vdd (V)", "Temp (C)", "R and C"],
                   [[name, corners[name]["process"], str(corners[name]["vdd"]),
                     str(corners[name]["temp"]), corners[name].get("res", "typ")] for name in CORNERS])
    lines += ["The netlists in the copy:", ""]
    lines += table(["Netlist", "SHA-1"], [[path, digest] for path, digest in facts["hashes"].items()])
    lines += [f"Of {len(runs)} runs, {len(failed)} failed and {len(missed)} row verdicts were missed.", ""]

    # TABLES
    for bench, block in BENCHES.items():
        lines += heading(f"{bench} ({block})", "-")
        mine = [run for run in runs if run.bench == bench]
        names = []
        for run in mine:
            for found in (run.output.figures.values() if run.output else []):
                names += [name for name in found if name not in names]

        rows = []
        for run in mine:
            if not run.output:
                rows.append([run.corner] + ["failed"] * max(len(names), 1))
                continue
            for point in run.output.failures:
                rows.append([point] + ["failed"] * max(len(names), 1))
            for point, found in run.output.figures.items():
                more = run.output.hidden[point]
                rows.append([point + (f" ({more} more not printed)" if more else "")]
                            + [found.get(name, "not printed") for name in names])
        lines += table(["Corner", *(names or ["Figures"])], rows)

    # MISSES AND FAILURES
    lines += heading("Rows missed", "-")
    if missed:
        lines += ["signoff printed these verdicts as missed.", ""]
        for line in missed:
            row = VERDICT.fullmatch(line).group(1)
            lines.append(f"- {literal(line)}" + " (a stretch row)" * (row in stretch))
    else:
        lines += ["None of the row verdicts that signoff printed was missed."]
    lines += [""]

    lines += heading("Failed runs", "-")
    if failed:
        lines += ["These runs printed no figure, or not all of them, and count as failed.", ""]
        lines += [f"- {run.bench} at {run.corner}: {literal(problem)}" for run in failed for problem in run.problems]
    else:
        lines += ["Every run printed all of its bench's figures."]
    return "\n".join(lines) + "\n"


# MAIN

def main():
    facts = provenance()
    facts["hashes"] = copy_tree()
    corners, stretch = configuration()

    # runs, a few at a time
    runs = [Run(bench, corner) for bench in ORDER for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        for done in concurrent.futures.as_completed([pool.submit(simulate, run) for run in runs]):
            run = done.result()
            word = "failed" if run.failed else f"{len(run.output.missed)} rows missed"
            print(f"crossings: {run.bench} at {run.corner}, {word}", flush=True)
    complete(runs)

    runs.sort(key=lambda run: (list(BENCHES).index(run.bench), CORNERS.index(run.corner)))
    DOC.write_text(document(runs, facts, corners, stretch))
    failed = [run for run in runs if run.failed]
    print(f"crossings: wrote {DOC.relative_to(ROOT)}, {len(failed)} of {len(runs)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
