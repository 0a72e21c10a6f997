"""Sizes of hs_phases: output inverters for the switch gate loads, and the two delay cells.

Edge time is taken as C * vdd / I_on with I_on from the tt tables at VGS = 1.8 V and
VDS = 0.9 V. The delay cells are starved inverters into MOS capacitors; their
load widths were set in the phases bench at ff and ss on the drawn block's extraction, whose
wiring adds to them, and the delays printed here are first-order estimates only.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import size_switches  # noqa: E402

VDD = 1.8
WIRE_F = 10e-15                # about the drawn top level's, 4 to 32 fF (layout/top_wiring.csv)
OTA_MILLER_SWITCH_F = 45e-15   # hs_ota's switched-Miller TG, W = 20 lvt on p1 and on p1b
STROBE_LOAD_F = 25e-15         # next stage: kit inv_2 and a 2 um NMOS, plus the pin
EDGE_TARGET_S = 0.3e-9
P_PER_N = 2.5
WIDTHS = [0.42, 1.0, 2.0, 3.0, 4.0]
DELAY_LOADS = {"non-overlap and strobe lead": 2.2, "early to late": 1.0}


# L = 0.15 leaked 1.8 uA in power-down at ff_hot; 0.25 cuts it twelvefold
LOGIC_LENGTH = 0.25


def current_per_um(device, length, vgs=1.8):
    row = min((r for r in gmid.load(device) if abs(r["L_um"] - length) < 1e-9),
              key=lambda r: abs(r["vgs"] - vgs))
    return row["id_per_w"]


def main():
    loads = size_switches.gate_loads()
    loads["p1"] += OTA_MILLER_SWITCH_F
    loads["p1b"] += OTA_MILLER_SWITCH_F
    loads["strobe"] = STROBE_LOAD_F
    nmos = current_per_um("nfet_01v8", LOGIC_LENGTH)
    pmos = current_per_um("pfet_01v8", LOGIC_LENGTH)
    print(f"on-current at VGS = 1.8 V: nfet {nmos * 1e6:.0f} uA/um, pfet {pmos * 1e6:.0f} uA/um (tt)")
    print("\nnet     load fF  Wn    Wp    fall ns  rise ns")
    for net, farad in loads.items():
        total = farad + WIRE_F
        needed = total * VDD / (EDGE_TARGET_S * nmos)
        width = next((w for w in WIDTHS if w >= needed), WIDTHS[-1])
        if net in ("p2", "p2b"):
            width = WIDTHS[0]
        fall = total * VDD / (width * nmos)
        rise = total * VDD / (width * P_PER_N * pmos)
        print(f"{net:7s} {total * 1e15:7.1f}  {width:4.2f} {width * P_PER_N:5.2f}  {fall * 1e9:6.2f}  {rise * 1e9:6.2f}")

    # DELAY CELLS
    starved_n = current_per_um("nfet_01v8", 2.0) * 0.42 / 2
    starved_p = current_per_um("pfet_01v8", 1.0) * 0.84
    for name, load in DELAY_LOADS.items():
        cap = load * (gate_per_um("nfet_01v8") + gate_per_um("pfet_01v8"))
        fall = cap * VDD / 2 / starved_n
        rise = cap * VDD / 2 / starved_p
        print(f"\ndelay cell, {name}: MOS capacitors W = {load:g} L = 2, about {cap * 1e15:.0f} fF; "
              f"starved currents {starved_n * 1e6:.0f} uA down, {starved_p * 1e6:.0f} uA up; "
              f"{fall * 1e9:.1f} and {rise * 1e9:.1f} ns at tt")


def gate_per_um(device):
    row = min((r for r in gmid.load(device) if abs(r["L_um"] - 2.0) < 1e-9), key=lambda r: abs(r["vgs"] - 1.8))
    return row["cgg_per_w"]


if __name__ == "__main__":
    main()
