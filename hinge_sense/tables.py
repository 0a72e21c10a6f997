"""Results tables of the README and the datasheet, written from the values.csv of named runs.

Usage: python3 -m hinge_sense.tables CI_BUILD [--integrator RUN] FILE...

CI_BUILD holds one folder per configuration of signoff/ (build/signoff of the run); RUN holds
the run folder of each group of `make integrator`. Each table goes between its markers in the
files given.
"""

import argparse
import csv
import dataclasses
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .post import printed
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MAIN = "hinge_sense"
BLOCKS = ["hs_ota", "hs_switches", "hs_bias", "hs_phases", "hinge_sense_macro"]
INTEGRATOR_CONFIG = "integrator/hinge_sense.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
DRAWN = ["hs_ota", "hs_switches", "hs_bias", "hs_phases", "hs_sequencer", "hinge_sense"]
MODEL_FIGURES = [
    ("c2_ff", "C2 (fF)", "noise: the switches' fixture at 1 MHz"),
    ("beta", "phase-2 feedback factor", "loop: sense over vout at 100 Hz"),
    ("loop_gain", "phase-2 loop gain (V/V)", "loop: at 100 Hz"),
    ("a0_open_db", "OTA open-loop gain at the zero level (dB), a check", "open_loop: DC sweep"),
    ("gain_k2", "OTA input against output move, second order (1/V)", "open_loop: DC sweep"),
    ("gain_k3", "third order (1/V²)", "open_loop: DC sweep"),
    ("vos_mv", "offset of vout at dC = 0 (mV)", "offset: vout 2 ns before strobe falls"),
    ("tau_ns", "effective time constant (ns)", "settle: error at the end of phase 2"),
    ("tau_main_ns", "main-pole time constant (ns), a check", "settle: phase-2 step"),
    ("p2_delay_ns", "phase_req falling to phase 2 (ns)", "settle: phase-2 step"),
    ("strobe_delay_ns", "phase_req rising to strobe falling (ns)", "settle: phase-2 step"),
    ("csense_ff", "sense capacitance in phase 2 (fF)", "noise: C2 over the divider at 1 MHz"),
    ("noise_p1_uv", "OTA noise held on sense, phase 1 (µV rms)", "noise: phase-1 .noise"),
    ("noise_p2_uv", "OTA noise at vout, phase 2 (µV rms)", "noise: phase-2 .noise"),
    ("sensor_ff", "C_X + C_R (fF)", "bench parts"),
    ("span_v", "model's span of vout (V)", "model"),
    ("span_transistors_v", "transistors' span of vout (V)", "inl"),
    ("error_mv", "model against transistors, worst step (mV)", "model and inl"),
    ("sampler_low_mv", "next stage's own charge on held at −100 fF (mV)", "inl: held less vout"),
    ("sampler_high_mv", "next stage's own charge on held at +100 fF (mV)", "inl: held less vout"),
]
BEGIN = re.compile(r"^<!-- table ([\w-]+) -->$")
END = "<!-- end of table -->"


@dataclasses.dataclass
class Row:
    name: str
    about: str = ""
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    statistic: str = ""


@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


# INPUTS

def read_values(path):
    """Every line of a values.csv that signoff wrote; a garbled line fails."""
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise MeasurementError(f"values: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path} does not begin with the line '{','.join(COLUMNS)}'")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            value = float(fields[2])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {','.join(fields)!r}") from None
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    if not values:
        raise MeasurementError(f"{path} holds no figure")
    return values


def read_configuration(path, root=ROOT):
    """Rows and corner names of a configuration and the files it includes."""
    path = Path(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"configuration {path}: {error}") from None
    rows, corners = {}, []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_configuration(included, root)
        rows.update(more_rows)
        corners += more_corners
    corners += [corner["name"] for corner in data.get("corner", []) if corner["name"] not in corners]
    for spec in data.get("spec", []):
        rows[spec["name"]] = Row(spec["name"], spec.get("about", ""), spec.get("unit", ""), spec.get("min"),
                                 spec.get("max"), bool(spec.get("stretch", False)), spec.get("statistic", ""))
    return rows, corners


def git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"git {arguments[0]} in {folder}: {result.stderr.strip()}")
    return result.stdout.strip()


def source(path, run=None):
    """A run's file named within its tree, with the commit it ran on: the commit.txt that the run's
    make target wrote, or else the tree's commit and whether it had changes."""
    path = Path(path).resolve()
    top = Path(git(path.parent, "rev-parse", "--show-toplevel"))
    stamp = Path(run) / "commit.txt" if run is not None else None
    if stamp is not None and stamp.is_file():
        commit = stamp.read_text().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}( with uncommitted changes)?", commit):
            raise MeasurementError(f"{stamp}: '{commit}' is no commit")
        return f"{path.relative_to(top)} of commit {commit}"
    commit = git(top, "rev-parse", "--short", "HEAD")
    changed = " with uncommitted changes" if git(top, "status", "--porcelain", "--untracked-files=no") else ""
    return f"{path.relative_to(top)} of commit {commit}{changed}"


# FIGURES

def margin(row, value):
    """Distance of a value inside its nearest limit, negative outside; None without a limit."""
    inside = [value - row.low] if row.low is not None else []
    inside += [row.high - value] if row.high is not None else []
    return min(inside) if inside else None


def worst(row, values):
    """The value nearest a limit (the largest without one), and its margin."""
    if not values:
        raise MeasurementError(f"row {row.name} has no figure")
    if row.low is None and row.high is None:
        chosen = max(values, key=lambda item: item.value)
        return chosen, None
    chosen = min(values, key=lambda item: margin(row, item.value))
    return chosen, margin(row, chosen.value)


def corner_of(where, corners):
    name = re.split(r"[ ,]", where, maxsplit=1)[0]
    return name if name in corners else None


def conditions(where, corners):
    """The NAME=VALUE settings after the corner in a value's place ('tt temp=105 vr=0.8'), or ''."""
    if corner_of(where, corners) is None:
        return ""
    rest = where.split(" ", 1)[1] if " " in where else ""
    return rest if re.fullmatch(r"(\w+=\S+)( \w+=\S+)*", rest) else ""


def number(value):
    if value == 0:
        text = "0"
    elif abs(value) >= 1000:
        text = f"{value:.0f}"
    elif abs(value) >= 100:
        text = f"{value:.1f}"
    elif abs(value) >= 1e-3:
        text = f"{value:.4g}"
    else:
        text = f"{value:.2g}"
    return text.replace("-", "−")


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"≥ {number(row.low)}")
    if row.high is not None:
        parts.append(f"≤ {number(row.high)}")
    return (", ".join(parts) + f" {row.unit}").strip() if parts else "reported"


def status(row, values):
    if row.low is None and row.high is None:
        return "reported"
    missed = any(margin(row, item.value) < 0 for item in values)
    return ("missed" if missed else "met") + (" (stretch)" if row.stretch else "")


def grouped(values):
    rows = {}
    for item in values:
        rows.setdefault(item.row, []).append(item)
    return rows


def known(rows, by_row, source):
    unknown = sorted(set(by_row) - set(rows))
    if unknown:
        raise MeasurementError(f"{source} has rows that its configuration lacks: {', '.join(unknown)}")


# TABLES

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return out + ["| " + " | ".join(line) + " |" for line in lines]


def summary(rows, values):
    """One line a row: the worst figure over the corners, its limit and its margin."""
    by_row = grouped(values)
    known(rows, by_row, "the run")
    lines = []
    for name, items in by_row.items():
        row = rows[name]
        chosen, room = worst(row, items)
        unit = f" {row.unit}" if row.unit else ""
        lines.append((name, number(chosen.value) + unit, chosen.where, limit_text(row),
                      "–" if room is None else number(room) + unit, status(row, items)))
    return table(["Row", "Worst", "Where", "Limit", "Margin", "Status"], lines)


def cell(row, found):
    if not found:
        return "–"
    if len(found) == 1:
        return number(found[0])
    if row.statistic == "3sigma" and len(found) == 2:
        return " / ".join(number(value) for value in sorted(found))
    return f"{number(min(found))} to {number(max(found))}"


def corner_lines(rows, values, corners, with_limit=True, other=False):
    """One line a row, one cell a corner: samples as a range, a 3-sigma row as its two bounds.
    Figures of no corner (an area) go in a last cell where other is set. Without a limit, the
    row's unit and its description take the limit's place."""
    known(rows, grouped(values), "the run")
    by_line = {}
    for item in values:
        by_line.setdefault((item.row, conditions(item.where, corners)), []).append(item)
    lines = []
    for (name, setting), items in by_line.items():
        row = rows[name]
        label = f"{name} ({setting})" if setting else name
        line = [label, limit_text(row)] if with_limit else [label, row.about, row.unit]
        line += [cell(row, [item.value for item in items if corner_of(item.where, corners) == corner])
                 for corner in corners]
        outside = [item for item in items if corner_of(item.where, corners) is None]
        if outside and not other:
            raise MeasurementError(f"row {name}: figures at no corner ({outside[0].where})")
        if other:
            line.append("; ".join(f"{number(item.value)} ({item.where})" for item in outside) or "–")
        if with_limit:
            line.append(status(row, items))
        lines.append(line)
    return lines


def per_corner(rows, values, corners, with_limit=True):
    other = any(corner_of(item.where, corners) is None for item in values)
    header = ["Row"] + (["Limit"] if with_limit else ["Figure", "Unit"]) + corners + (["Other"] if other else [])
    header += ["Status"] if with_limit else []
    return table(header, corner_lines(rows, values, corners, with_limit, other))


# VIEWS

def read_lef(path):
    """Size, pins and obstructed layers of the macro's LEF abstract."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"LEF: {error}") from None
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if size is None:
        raise MeasurementError(f"{path} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    pins = []
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        shapes = re.findall(r"LAYER (\w+) ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)
        if direction is None or not shapes:
            raise MeasurementError(f"{path}: pin {name} has no direction or no shape")
        edges = sorted({"bottom" if float(y0) <= 0 else "top" if float(y1) >= height else "inside"
                        for _, _, y0, _, y1 in shapes})
        pins.append((name, direction.group(1).lower(), use.group(1).lower() if use else "signal",
                     ", ".join(sorted({layer for layer, *_ in shapes})), " and ".join(edges),
                     ", ".join(f"{0.5 * (float(x0) + float(x1)):.2f}" for _, x0, _, x1, _ in shapes)))
    obstruction = re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", text, re.M | re.S)
    layers = re.findall(r"LAYER (\w+)", obstruction.group(1)) if obstruction else []
    if not pins:
        raise MeasurementError(f"{path} has no pin")
    return width, height, pins, layers


def drawn_sizes(root):
    """Bounding box of each block's top cell in the build's GDS."""
    import gdstk

    sizes = []
    for name in DRAWN:
        path = Path(root) / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        cells = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name]
        if len(cells) != 1:
            raise MeasurementError(f"{path} has no top cell {name}")
        (x0, y0), (x1, y1) = cells[0].bounding_box()
        sizes.append((name, x1 - x0, y1 - y0))
    return sizes


def view_tables(root):
    root = Path(root)
    lef = root / "build" / "layout" / "hinge_sense.lef"
    width, height, pins, layers = read_lef(lef)
    commit = source(lef)
    pin_lines = [list(pin) for pin in pins]
    macro = [heading(commit),
             f"The LEF abstract gives a macro of {width:g} × {height:g} µm ({width * height:.0f} µm²) with "
             f"{len(pins)} pins and an obstruction on {', '.join(layers) or 'no layer'}.", ""]
    macro += table(["Pin", "Direction", "Use", "Layer", "Edge", "x (µm)"], pin_lines)

    try:
        summary = json.loads((root / "build" / "hs_sequencer.json").read_text())
        cells, area, die = summary["cells_with_devices"], summary["cell_area_um2"], summary["die_um"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasurementError(f"sequencer summary: {error}") from None
    lines = []
    for name, x, y in drawn_sizes(root):
        note = f"{cells} cells with devices, {area:g} µm² of cells, die {die[0]:g} × {die[1]:g} µm" \
            if name == "hs_sequencer" else ""
        lines.append((name, f"{x:.2f} × {y:.2f}", f"{x * y:.0f}", note))
    areas = [heading(source(root / "build" / "layout" / "hinge_sense.gds").replace("hinge_sense.gds", "*.gds"))]
    areas += table(["Cell", "Bounding box (µm)", "Area (µm²)", "Note"], lines)
    return {"macro": macro, "areas": areas}


def groups(path, root=ROOT):
    """Rows of a configuration by the heading comment (in capitals) above them, keyed by the
    heading's first word in lower case."""
    try:
        lines = (root / path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"configuration {path}: {error}") from None
    found, key = {}, None
    for line in lines:
        heading = re.match(r"^# ([A-Z][A-Z ,-]+)$", line)
        name = re.match(r'^name\s*=\s*"(\w+)"', line)
        if heading:
            key = heading.group(1).split()[0].strip(",").lower()
        elif name and key:
            found.setdefault(key, []).append(name.group(1))
    return found


def heading(described):
    return f"Generated by `make tables` (hinge_sense/tables.py) from {described}.\n"


def replace(text, key, lines):
    """The text with the lines between the markers of key put anew."""
    out, inside, found = [], False, 0
    for line in text.splitlines():
        match = BEGIN.match(line)
        if match and match.group(1) == key:
            if inside:
                raise MeasurementError(f"table {key}: marker opened twice")
            out.append(line)
            out += lines
            inside, found = True, found + 1
        elif line == END and inside:
            out.append(line)
            inside = False
        elif not inside:
            out.append(line)
    if inside:
        raise MeasurementError(f"table {key}: no '{END}' after its marker")
    if found != 1:
        raise MeasurementError(f"table {key}: {found} markers, not one")
    return "\n".join(out) + "\n"


def run_tables(build, integrator=None):
    """Every table by its key, from the CI build folder and the integrator's run."""
    build = Path(build)
    rows, corners = read_configuration(f"signoff/{MAIN}.toml")
    path = build / MAIN / "spec" / "values.csv"
    main = read_values(path)
    named = heading(source(path))
    tables = {"summary": [named] + summary(rows, main), "corners": [named] + per_corner(rows, main, corners)}

    block_lines = []
    for block in BLOCKS:
        block_rows, _ = read_configuration(f"signoff/{block}.toml")
        values = read_values(build / block / "spec" / "values.csv")
        block_lines += [[block] + line for line in corner_lines(block_rows, values, corners, other=True)]
    described = source(build / BLOCKS[0] / "spec" / "values.csv").replace(BLOCKS[0], "{" + ",".join(BLOCKS) + "}", 1)
    tables["blocks"] = [heading(described)] + table(["Block", "Row", "Limit"] + corners + ["Other", "Status"],
                                                     block_lines)

    lines = []
    logs = {}
    for corner in corners:
        log = build / MAIN / "spec" / "model" / corner / "command.log"
        logs[corner] = printed(log)
    for name, label, bench in MODEL_FIGURES:
        missing = [corner for corner in corners if name not in logs[corner]]
        if missing:
            raise MeasurementError(f"the model bench printed no {name} at {', '.join(missing)}")
        lines.append([label, bench] + [number(logs[corner][name]) for corner in corners])
    tables["model"] = [heading(source(build / MAIN / "spec" / "model" / corners[0] / "command.log")
                               .replace(f"model/{corners[0]}/", "model/*/"))] + \
        table(["Parameter", "Bench"] + corners, lines)

    tables.update(view_tables(git(build, "rev-parse", "--show-toplevel")))

    if integrator is not None:
        rows, corners = read_configuration(INTEGRATOR_CONFIG)
        for group, names in groups(INTEGRATOR_CONFIG).items():
            run = Path(integrator) / group
            path = run / "spec" / "values.csv"
            values = read_values(path)
            known(rows, grouped(values), f"the integrator's {group} run")
            chosen = [item for item in values if item.row in names]
            if not chosen:
                raise MeasurementError(f"{path} holds no row of the group {group}")
            tables[f"integrator-{group}"] = [heading(source(path, run))] + per_corner(
                rows, chosen, corners, with_limit=False)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build")
    parser.add_argument("--integrator")
    parser.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        tables = run_tables(arguments.build, arguments.integrator)
        for name in arguments.files:
            path = Path(name)
            text = path.read_text()
            for key in re.findall(r"^<!-- table ([\w-]+) -->$", text, re.M):
                if key not in tables:
                    raise MeasurementError(f"{name}: no table '{key}' from these runs")
                text = replace(text, key, tables[key])
            path.write_text(text)
    except (MeasurementError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
