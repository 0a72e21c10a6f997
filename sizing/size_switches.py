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

# S1 is an lvt NMOS alone: a standard PMOS beside it is off at 0.9 V at ss_cold, where the NMOS
# sets the pole with the 2.9 pF of sense. That pole sits near 10 MHz with the poly, above the
# slow branch's zero, and the loop bench holds the phase margin.
S1_TARGET_OHM = 4e3
S1_P_PER_N = 0.0
# A poly resistor in series sets a floor under S1's resistance at the fast corners, so that S1 and
# sense filter the OTA's output-stage noise there too.
S1_SERIES_OHM = 1.5e3
POLY_OHM_PER_UM = 1.0e3         # res_high_po_0p35, tt
POLY_CONTACT_OHM = 0.95e3       # both heads
POLY_MIN_UM = 0.6               # Magic reads a shorter piece as narrower than 0.35 um
SENSE_F = 2.9e-12
# The dummies and the leakage balancer are set in benches, not from the tables: the offset bench
# at both supply ends of each process and temperature, and the leak bench at 105 C.
DUMMY_N_W = 11.6
DUMMY_P_W = 11.7
LEAK_P_W = 16.5
DELAY_N_W, DELAY_P_W, DELAY_L = 0.5, 1.0, 1.0
DRIVE_TARGET_OHM = 470.0
DRIVE_P_PER_N = 4.0
PLATE_SIZES = {"vref": (1.0, 2.0), "vout": (2.0, 4.0)}
RAIL_W = 5.0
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
             f"Vs node s_end 1m",
             device_line("XMs", "s_end", "0", "node", "vdd", "pfet_01v8", UNIT_W, LVT_L),
             ".control", "set num_threads=1", "op",
             "echo conductance $&i(Vn) $&i(Vp) $&i(Vs)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def conductance_per_um(corner):
    process, temp, vdd = CORNERS[corner]
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work) / "switch.sp"
        deck.write_text(conductance_deck(process, temp, vdd))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["conductance"] and len(words) == 4:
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


def main():
    side = math.sqrt(C2_F / MIM_F_PER_UM2) - MIM_GROWTH_UM
    print(f"C2: cap_mim_m3_1 W = L = {side:.2f} um, {MIM_F_PER_UM2 * (side + MIM_GROWTH_UM) ** 2 * 1e15:.0f} fF at tt")

    slow = conductance_per_um("ss_cold")
    typical = conductance_per_um("tt")
    print(f"conductance at {NODE_V} V, uS/um: ss_cold lvt N {slow[0] * 1e6:.1f} lvt P {slow[1] * 1e6:.1f}"
          f" P {slow[2] * 1e6:.1f}, tt lvt N {typical[0] * 1e6:.1f} lvt P {typical[1] * 1e6:.1f} P {typical[2] * 1e6:.1f}")

    s1_n = math.ceil(1.0 / (S1_TARGET_OHM * (slow[0] + S1_P_PER_N * slow[2])))
    s1 = (s1_n, s1_n * S1_P_PER_N)
    drive = tg_widths(DRIVE_TARGET_OHM, DRIVE_P_PER_N, slow)
    print("\nswitch          Wn    Wp    R ss_cold   R tt")
    s1_standard = (slow[0], slow[2]), (typical[0], typical[2])
    print(f"{'S1':14s} {s1[0]:5.1f} {s1[1]:5.1f} {on_resistance(s1, s1_standard[0]):9.0f} "
          f"{on_resistance(s1, s1_standard[1]):7.0f}")
    for name, widths in {"drive to vr": drive, **{
            f"C2 to {name}": widths for name, widths in PLATE_SIZES.items()}}.items():
        print(f"{name:14s} {widths[0]:5.1f} {widths[1]:5.1f} {on_resistance(widths, slow):9.0f} "
              f"{on_resistance(widths, typical):7.0f}")
    series_length = (S1_SERIES_OHM - POLY_CONTACT_OHM) / POLY_OHM_PER_UM
    for corner, conductance in (("ss_cold", s1_standard[0]), ("tt", s1_standard[1])):
        total = on_resistance(s1, conductance) + S1_SERIES_OHM
        print(f"S1 with its poly at {corner}: {total:.0f} Ohm, pole {1 / (2 * math.pi * total * SENSE_F) / 1e6:.1f} MHz"
              f" with {SENSE_F * 1e12:g} pF of sense")
    print(f"S1 series poly: res_high_po_0p35 L = {max(POLY_MIN_UM, round(series_length * 2) / 2):g} um")
    print(f"S1 dummies: lvt NMOS W = {DUMMY_N_W:g}, PMOS W = {DUMMY_P_W:g}, each behind an inverter of"
          f" W = {DELAY_N_W:g}/{DELAY_P_W:g} L = {DELAY_L:g} um; off PMOS on sense W = {LEAK_P_W:g}")

    for corner, conductance in (("ss_cold", slow), ("tt", typical)):
        tau = (VR_SOURCE_OHM + on_resistance(drive, conductance)) * DRIVE_LOAD_F
        print(f"drive settling to 0.1% into 1 pF at {corner}: {tau * math.log(1 / SETTLE_FRACTION) * 1e9:.1f} ns "
              f"(first order; the 1 kOhm source alone takes {VR_SOURCE_OHM * DRIVE_LOAD_F * math.log(1 / SETTLE_FRACTION) * 1e9:.1f} ns)")
    for name in ("vref", "vout"):
        tau = on_resistance(PLATE_SIZES[name], slow) * C2_F
        print(f"C2 to {name}: time constant {tau * 1e9:.2f} ns at ss_cold")

    print(f"\nrail NMOS to vss: W = {RAIL_W:g} L = {RAIL_L:g} um")

    # GATE LOADS
    loads = gate_loads(s1, drive)
    print("\ngate loads, fF (tt tables, no wire):")
    for net, farad in loads.items():
        print(f"  {net:5s} {farad * 1e15:6.1f}")


def gate_loads(s1=None, drive=None):
    """Switch gate capacitance on each phase net, the OTA's slow-capacitor switch aside."""
    if s1 is None:
        s1 = (14.0, 0.0)
    if drive is None:
        drive = (12.0, 48.0)
    n_lvt, _ = gate_farad_per_um("nfet_01v8_lvt", LVT_L)
    p_lvt, _ = gate_farad_per_um("pfet_01v8_lvt", LVT_L)
    p_standard, _ = gate_farad_per_um("pfet_01v8", LVT_L)
    n_rail, _ = gate_farad_per_um("nfet_01v8", RAIL_L)
    delay = DELAY_N_W * gate_farad_per_um("nfet_01v8", DELAY_L)[0] + DELAY_P_W * gate_farad_per_um("pfet_01v8", DELAY_L)[0]
    vref, vout = PLATE_SIZES["vref"], PLATE_SIZES["vout"]
    return {
        "p1": (vref[0] + drive[0]) * n_lvt + RAIL_W * n_rail,
        "p1b": (vref[1] + drive[1]) * p_lvt,
        "p1e": s1[0] * n_lvt + s1[1] * p_standard + delay,
        "p1eb": delay,
        "p2": vout[0] * n_lvt,
        "p2b": vout[1] * p_lvt,
        "p2e": drive[0] * n_lvt + RAIL_W * n_rail,
        "p2eb": drive[1] * p_lvt,
    }


if __name__ == "__main__":
    main()
