"""Sizes of hs_switches: C2, S1 with its dummy, C2's plate switches and the drive switches.

On-resistance is not in the gm/ID tables (they hold saturation at VDS = 0.9 V), so one
ngspice run gives the triode conductance per um of the lvt devices at a 0.9 V node, bodies
on the rails, at ss_cold and tt. Gate loads for hs_phases come from the tt tables.
"""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

C2_F = 200e-15
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
LVT_L = 0.35
RAIL_L = 0.15
NODE_V = 0.9
VR_SOURCE_OHM = 1e3
DRIVE_LOAD_F = 1e-12
SETTLE_FRACTION = 1e-3

S1_TARGET_OHM = 1.3e3          # 1.5 kOhm limit at ss_cold, with margin for mismatch
S1_P_PER_N = 8 / 3             # the PMOS carries most of the current at 0.9 V
DRIVE_TARGET_OHM = 470.0
DRIVE_P_PER_N = 4.0
PLATE_SIZES = {"vref": (1.0, 2.0), "vout": (2.0, 4.0)}
RAIL_W = 5.0                   # charge balance against the vr switch, set in the offset bench
CORNERS = {"ss_cold": ("ss", -40, 1.62), "tt": ("tt", 27, 1.8)}
UNIT_W = 10.0


def device_line(name, drain, gate, source, body, model, width, length):
    area = 0.29 * width
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g} "
            f"ad={area:.3f} as={area:.3f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}")


def conductance_deck(process, temp, vdd):
    lines = [f"switch conductance {process} {temp}",
             f".lib {KIT_LIB} {process}",
             f".temp {temp}",
             f"Vdd vdd 0 {vdd}",
             f"Vnode node 0 {NODE_V}",
             f"Vn node n_end 1m",
             f"Vp node p_end 1m",
             device_line("XMn", "n_end", "vdd", "node", "0", "nfet_01v8_lvt", UNIT_W, LVT_L),
             device_line("XMp", "p_end", "0", "node", "vdd", "pfet_01v8_lvt", UNIT_W, LVT_L),
             ".control", "set num_threads=1", "op",
             "echo conductance $&i(Vn) $&i(Vp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def conductance_per_um(corner):
    process, temp, vdd = CORNERS[corner]
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work) / "switch.sp"
        deck.write_text(conductance_deck(process, temp, vdd))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["conductance"] and len(words) == 3:
            return tuple(abs(float(word)) / 1e-3 / UNIT_W for word in words[1:])
    sys.exit(f"ngspice gave no conductance at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def on_resistance(widths, conductance):
    return 1.0 / (widths[0] * conductance[0] + widths[1] * conductance[1])


def tg_widths(target_ohm, p_per_n, conductance):
    nmos = 1.0 / (target_ohm * (conductance[0] + p_per_n * conductance[1]))
    nmos = round(nmos * 2) / 2
    return nmos, round(nmos * p_per_n)


def gate_farad_per_um(device, length):
    row = min((r for r in gmid.load(device) if abs(r["L_um"] - length) < 1e-9),
              key=lambda r: abs(r["vgs"] - 1.8))
    return row["cgg_per_w"], row["vth"]


# PMOS-only dummy, sized in the offset bench for net charge; the half-size pair put 0.1% of
# leakage droop into the settle bench at ss_hot through its n-well junctions on sense
DUMMY_P_UM = 2.0


def main():
    side = math.sqrt(C2_F / MIM_F_PER_UM2) - MIM_GROWTH_UM
    print(f"C2: cap_mim_m3_1 W = L = {side:.2f} um, {MIM_F_PER_UM2 * (side + MIM_GROWTH_UM) ** 2 * 1e15:.0f} fF at tt")

    slow = conductance_per_um("ss_cold")
    typical = conductance_per_um("tt")
    print(f"lvt conductance at {NODE_V} V: ss_cold N {slow[0] * 1e6:.1f} P {slow[1] * 1e6:.1f} uS/um, "
          f"tt N {typical[0] * 1e6:.1f} P {typical[1] * 1e6:.1f} uS/um")

    s1 = tg_widths(S1_TARGET_OHM, S1_P_PER_N, slow)
    drive = tg_widths(DRIVE_TARGET_OHM, DRIVE_P_PER_N, slow)
    switches = {"S1": s1, "S1 dummy": (0.0, DUMMY_P_UM), "drive to vr": drive, **{
        f"C2 to {name}": widths for name, widths in PLATE_SIZES.items()}}
    print("\nswitch          Wn    Wp    R ss_cold   R tt")
    for name, widths in switches.items():
        print(f"{name:14s} {widths[0]:5.1f} {widths[1]:5.1f} {on_resistance(widths, slow):9.0f} "
              f"{on_resistance(widths, typical):7.0f}")

    for corner, conductance in (("ss_cold", slow), ("tt", typical)):
        tau = (VR_SOURCE_OHM + on_resistance(drive, conductance)) * DRIVE_LOAD_F
        print(f"drive settling to 0.1% into 1 pF at {corner}: {tau * math.log(1 / SETTLE_FRACTION) * 1e9:.1f} ns "
              f"(first order; the 1 kOhm source alone takes {VR_SOURCE_OHM * DRIVE_LOAD_F * math.log(1 / SETTLE_FRACTION) * 1e9:.1f} ns)")
    for name in ("vref", "vout"):
        tau = on_resistance(PLATE_SIZES[name], slow) * C2_F
        print(f"C2 to {name}: time constant {tau * 1e9:.2f} ns at ss_cold")

    print(f"\nrail NMOS to vss: W = {RAIL_W:g} L = {RAIL_L:g} um, so that its charge at p1e cancels "
          f"the vr switch's (offset bench at tt)")

    # GATE LOADS
    loads = gate_loads(s1, drive)
    print("\ngate loads, fF (tt tables, no wire):")
    for net, farad in loads.items():
        print(f"  {net:5s} {farad * 1e15:6.1f}")


def gate_loads(s1=None, drive=None):
    """Switch gate capacitance on each phase net."""
    if s1 is None:
        s1 = (6.0, 16.0)
    if drive is None:
        drive = (12.0, 48.0)
    n_lvt, _ = gate_farad_per_um("nfet_01v8_lvt", LVT_L)
    p_lvt, _ = gate_farad_per_um("pfet_01v8_lvt", LVT_L)
    n_rail, _ = gate_farad_per_um("nfet_01v8", RAIL_L)
    vref, vout = PLATE_SIZES["vref"], PLATE_SIZES["vout"]
    return {
        "p1": s1[0] * n_lvt + s1[1] / 2 * p_lvt,
        "p1b": s1[1] * p_lvt + s1[0] / 2 * n_lvt,
        "p1e": (vref[0] + drive[0]) * n_lvt + RAIL_W * n_rail,
        "p1eb": (vref[1] + drive[1]) * p_lvt,
        "p2": vout[0] * n_lvt,
        "p2b": vout[1] * p_lvt,
        "p2e": drive[0] * n_lvt + RAIL_W * n_rail,
        "p2eb": drive[1] * p_lvt,
    }


if __name__ == "__main__":
    main()
