import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CIRCUIT = Path(__file__).resolve().parent.parent / "circuit/hs_bias.spice"

MASTER_A = 10e-6
K = 4
NMOS_W, NMOS_L = 5.0, 1.0
PMOS_L = 2.0
PMOS_GM_ID = 8.0
SENSE_W, SENSE_L = 1.0, 1.0
RES_PER_UM = 1.0e3  # res_high_po_0p35, first guess only
RES_END = 0.94e3
TRIM_LENGTHS = [4.0 + 0.25 * step for step in range(17)]


def vgs_at_density(device, length, density, corner="tt"):
    rows = sorted((r for r in gmid.load(device, corner) if abs(r["L_um"] - length) < 1e-9),
                  key=lambda r: r["id_per_w"])
    for low, high in zip(rows, rows[1:]):
        if low["id_per_w"] <= density <= high["id_per_w"]:
            share = (density - low["id_per_w"]) / (high["id_per_w"] - low["id_per_w"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"{density:.3g} A/um outside the {device} table at L = {length} um")


def device(name, drain, gate, source, body, model, width, length):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")


def trim_deck(pmos_w, raw_path):
    lines = ["bias core trim",
             f".lib {KIT_LIB} tt",
             ".param rlen=6",
             "Vdd vdd 0 1.8",
             "Vout vdd out_top 0",
             device("XMp1", "core_n", "core_p", "vdd", "vdd", "pfet_01v8_lvt", pmos_w, PMOS_L),
             device("XMp2", "core_p", "core_p", "vdd", "vdd", "pfet_01v8_lvt", pmos_w, PMOS_L),
             device("XMp3", "nbias", "core_p", "out_top", "vdd", "pfet_01v8_lvt", pmos_w, PMOS_L),
             device("XMn1", "core_n", "core_n", "0", "0", "nfet_01v8", NMOS_W, NMOS_L),
             device("XMout", "nbias", "nbias", "0", "0", "nfet_01v8", NMOS_W, NMOS_L)]
    lines += [device(f"XMn2_{unit}", "core_p", "core_n", "core_r", "0", "nfet_01v8", NMOS_W, NMOS_L)
              for unit in range(K)]
    lines += ["XRcore core_r 0 0 sky130_fd_pr__res_high_po_0p35 L={rlen}",
              ".nodeset v(core_p)=1.1 v(core_n)=0.7 v(nbias)=0.7",
              ".control", "set num_threads=1"]
    for length in TRIM_LENGTHS:
        lines += [f"alterparam rlen={length}", "reset", "op",
                  f"echo {length} $&i(vout) >> {raw_path}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_length(pmos_w):
    with tempfile.TemporaryDirectory() as work:
        data = Path(work) / "trim.txt"
        deck = Path(work) / "trim.sp"
        deck.write_text(trim_deck(pmos_w, data))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if result.returncode != 0 or not data.exists():
            sys.exit(f"ngspice failed on the trim deck:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        points = [tuple(float(x) for x in line.split()) for line in data.read_text().splitlines()
                  if re.match(r"^\s*[0-9.]", line)]
    if len(points) != len(TRIM_LENGTHS):
        sys.exit(f"trim deck gave {len(points)} of {len(TRIM_LENGTHS)} points")
    for (short, high), (long, low) in zip(points, points[1:]):
        if low <= MASTER_A <= high:
            return short + (high - MASTER_A) / (high - low) * (long - short), points
    sys.exit(f"10 uA is outside the trim range: {points}")


def check_circuit(expected):
    sizes = {}
    for line in CIRCUIT.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in expected:
            sizes[fields[0]] = {key: float(value) for key, value in
                                re.findall(r"\b([WL])=([0-9.]+)", line)}
    wrong = [f"{name}: circuit {sizes.get(name)}, sizing {want}"
             for name, want in expected.items() if sizes.get(name) != want]
    if wrong:
        sys.exit("circuit/hs_bias.spice differs from the sizing:\n  " + "\n  ".join(wrong))
    print(f"circuit/hs_bias.spice agrees on {len(expected)} devices")


def main():
    # CORE NMOS
    unit = vgs_at_density("nfet_01v8", NMOS_L, MASTER_A / NMOS_W)
    wide = vgs_at_density("nfet_01v8", NMOS_L, MASTER_A / (K * NMOS_W))
    delta = unit["vgs"] - wide["vgs"]
    first_r = delta / MASTER_A
    print(f"core nfet_01v8 W={NMOS_W:g} L={NMOS_L:g}: gm/ID {unit['gm_id']:.1f}, vgs {unit['vgs']:.3f} V")
    print(f"K device {K} x W={NMOS_W:g}: gm/ID {wide['gm_id']:.1f}, vgs {wide['vgs']:.3f} V")
    print(f"delta vgs {1e3 * delta:.1f} mV, resistor {first_r / 1e3:.2f} kOhm before body effect "
          f"(L about {(first_r - RES_END) / RES_PER_UM:.2f} um)")

    # PMOS MIRROR
    pmos = gmid.at_gm_id("pfet_01v8_lvt", PMOS_L, PMOS_GM_ID)
    pmos_w = 2 * round(MASTER_A / pmos["id_per_w"] / 2 + 0.49)
    print(f"mirror pfet_01v8_lvt W={pmos_w:g} L={PMOS_L:g}: gm/ID {PMOS_GM_ID:g}, "
          f"vsg {pmos['vgs']:.3f} V at tt")

    # RESISTOR TRIM
    # Body effect on the K device is not in the tables, so one ngspice run trims the length.
    length, points = trim_length(pmos_w)
    length = round(length / 0.05) * 0.05
    for rlen, current in points:
        print(f"  trim L={rlen:5.2f} um: output {1e6 * current:.2f} uA")
    print(f"resistor res_high_po_0p35 L={length:.2f} um for {1e6 * MASTER_A:g} uA")

    # START-UP
    sense = vgs_at_density("nfet_01v8", SENSE_L, MASTER_A / NMOS_W)
    print(f"start-up sense nfet_01v8 W={SENSE_W:g} L={SENSE_L:g}: "
          f"{1e6 * sense['id_per_w'] * SENSE_W:.1f} uA at the operating point")

    # CONSISTENCY
    nmos = {"W": NMOS_W, "L": NMOS_L}
    pmos_size = {"W": float(pmos_w), "L": PMOS_L}
    expected = {name: nmos for name in ("XMn1", "XMn2a", "XMn2b", "XMn2c", "XMn2d", "XMout", "XMibd", "XMibm")}
    expected.update({name: pmos_size for name in ("XMp1", "XMp2", "XMp3", "XMextd", "XMexto")})
    expected["XMsense"] = {"W": SENSE_W, "L": SENSE_L}
    expected["XRcore"] = {"L": length}
    check_circuit(expected)


if __name__ == "__main__":
    main()
