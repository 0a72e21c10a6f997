"""Sizes and first-order estimates of hs_ota from the gm/ID tables."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

UNIT_CURRENT = 10e-6        # nbias diode, W = 5 um, L = 1 um
UNIT_WIDTH = 5.0
TAIL_CURRENT = 240e-6
# The sink runs 1.5 times the tail, so that it can pull vout down while the tail's whole current
# flows through the slow capacitor at the start of phase 1.
SINK_CURRENT = 360e-6
UGF_PHASE2 = 170e6
UGF_PHASE1 = 11e6
LOAD_PF = 1.2               # sampler 1 pF and C2 in series with the sense node
MIM_F_PER_UM2 = 2.0e-15
POLY_OHM_PER_UM = 1.0e3     # res_high_po_0p35, tt
POLY_CONTACT_OHM = 0.95e3   # both heads, dominates short pieces
MOS_CAP_F_PER_UM2 = 7.0e-15 # nfet_01v8 gate at 0.7 V
PMOS_CAP_F_PER_UM2 = 7.3e-15  # pfet_01v8 gate at 1.5 V
SINK_FILTER_HZ = 95e3
SLOW_ZERO_HZ = 11.5e6       # above the phase-1 crossover at the ss corners, so that no slow doublet is left
NULL_PIECES = 3             # res_high_po_0p35, L = 0.6 um each, in parallel near 1/gm of the drive
SUPPLY_MIN = 1.62
VOUT_TOP = 1.45             # full scale at the MIM's low corner, plus the offset allowance
TAIL_CAP_PF = 2.2
# Gate-drain of the drive device and the open slow-capacitor switch add to Cc.
MILLER_PARASITIC_PF = 0.15

SLOW_PLATES = 4
# The sink runs from a diode of its own, in strong inversion at ff_hot (gm/ID 5.4), which halves its
# channel noise there.
SINK = ("nfet_01v8", 1.0, 7.7)
SINK_REF_CURRENT = 40e-6

PAIR = ("nfet_01v8_lvt", 1.0, 16.5)
LOAD = ("pfet_01v8", 1.0, 12.0)
# Weak inversion, so that the drive stays saturated at the top of the output range.
DRIVE = ("pfet_01v8", 0.5, 15.7)


def width(device, length, gm_id, current, corner):
    row = gmid.at_gm_id(device, length, gm_id, corner)
    return current / row["id_per_w"], row


def mim_side(farad):
    return round(2 * math.sqrt(farad / MIM_F_PER_UM2)) / 2


def drawn(value, step):
    return step * round(value / step)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner

    pair_w, pair = width(*PAIR, TAIL_CURRENT / 2, corner)
    load_w, load = width(*LOAD, TAIL_CURRENT / 2, corner)
    drive_w, drive = width(*DRIVE, SINK_CURRENT, corner)
    tail_w = UNIT_WIDTH * TAIL_CURRENT / UNIT_CURRENT
    sink_w, sink_row = width(*SINK, SINK_CURRENT, corner)
    sink_ref_w = sink_w * SINK_REF_CURRENT / SINK_CURRENT

    gm1 = PAIR[2] * TAIL_CURRENT / 2
    gm_load = LOAD[2] * TAIL_CURRENT / 2
    gm6 = DRIVE[2] * SINK_CURRENT
    gm7 = sink_row["gm_id"] * SINK_CURRENT
    stage1_gain = gm1 / (gm1 / pair["gm_gds"] + gm_load / load["gm_gds"])
    stage2_gain = gm6 / (gm6 / drive["gm_gds"] + gm7 / sink_row["gm_gds"])

    miller_total = gm1 / (2 * math.pi * UGF_PHASE2)
    miller_drawn = miller_total - MILLER_PARASITIC_PF * 1e-12
    slow_total = gm1 / (2 * math.pi * UGF_PHASE1) - miller_total
    slow_ohm = 1 / (2 * math.pi * SLOW_ZERO_HZ * slow_total)
    slow_pieces = 4
    slow_length = (slow_pieces * slow_ohm - POLY_CONTACT_OHM) / POLY_OHM_PER_UM
    sink_filter_cap = 2 * MOS_CAP_F_PER_UM2 * 30 * 20
    sink_filter_ohm = 1 / (2 * math.pi * SINK_FILTER_HZ * sink_filter_cap)
    tail_cap_area = TAIL_CAP_PF * 1e-12 / PMOS_CAP_F_PER_UM2
    stage1_cap = drive["cgg_per_w"] * drive_w
    load_cap = LOAD_PF * 1e-12
    second_pole = gm6 * miller_total / (2 * math.pi * (stage1_cap * load_cap
                                                      + miller_total * (stage1_cap + load_cap)))
    mirror_pole = gm_load / (2 * math.pi * 2 * load["cgg_per_w"] * load_w)

    # SIZES
    print(f"corner {corner}")
    print(f"XMin1, XMin2   {PAIR[0]} W={drawn(pair_w, 5):g} L={PAIR[1]:g}  gm/ID {PAIR[2]:g}, {TAIL_CURRENT / 2e-6:.0f} uA")
    print(f"XMload1, 2     {LOAD[0]} W={drawn(load_w, 1):g} L={LOAD[1]:g}  gm/ID {LOAD[2]:g}")
    print(f"XMdrive        {DRIVE[0]} W={drawn(drive_w, 50):g} L={DRIVE[1]:g}  gm/ID {DRIVE[2]:g}, {SINK_CURRENT * 1e6:.0f} uA")
    print(f"XMtail         nfet_01v8 W={tail_w:g} L=1  {TAIL_CURRENT * 1e6:.0f} uA")
    print(f"XMsink         {SINK[0]} W={drawn(sink_w, 1):g} L={SINK[1]:g}  gm/ID {SINK[2]:g}, {SINK_CURRENT * 1e6:.0f} uA")
    print(f"XMsinkref      {SINK[0]} W={drawn(sink_ref_w, 0.25):g} L={SINK[1]:g}  {SINK_REF_CURRENT * 1e6:.0f} uA,"
          f" fed by a 1:1 PMOS mirror from {SINK_REF_CURRENT / UNIT_CURRENT:.0f} nbias units")
    print(f"XCmiller       {miller_drawn * 1e12:.2f} pF drawn, side {mim_side(miller_drawn):g} um")
    null_ohm = (POLY_CONTACT_OHM + 0.6 * POLY_OHM_PER_UM) / NULL_PIECES
    print(f"XRnull1..{NULL_PIECES}     {null_ohm:.0f} Ohm, {NULL_PIECES} of L=0.6 in parallel, against 1/gm6 of {1 / (DRIVE[2] * SINK_CURRENT):.0f} Ohm")
    print(f"XCslow1..{SLOW_PLATES}     {slow_total * 1e12:.2f} pF in {SLOW_PLATES} plates, side {mim_side(slow_total / SLOW_PLATES):g} um")
    print(f"XRslow1..{slow_pieces}     {slow_ohm:.0f} Ohm, {slow_pieces} of L={drawn(slow_length, 0.5):g} um in parallel")
    print(f"XRsinkfilter   {sink_filter_ohm / 1e3:.0f} kOhm, L={drawn((sink_filter_ohm - POLY_CONTACT_OHM) / POLY_OHM_PER_UM, 10):g} um,"
          f" with {sink_filter_cap * 1e12:.1f} pF of gate")
    print(f"XMtailcap      pfet_01v8 {tail_cap_area:.0f} um2 of gate, W=30 L=10")

    # ESTIMATES
    print(f"gm1 {gm1 * 1e3:.3f} mS, gm6 {gm6 * 1e3:.3f} mS")
    print(f"XMdrive VDS(sat) about {2 / DRIVE[2]:.2f} V, against {SUPPLY_MIN - VOUT_TOP:.2f} V at vout {VOUT_TOP:g} V, vdd {SUPPLY_MIN:g} V")
    print(f"gain {20 * math.log10(stage1_gain):.1f} dB + {20 * math.log10(stage2_gain):.1f} dB"
          f" = {20 * math.log10(stage1_gain * stage2_gain):.1f} dB at VDS 0.9 V")
    print(f"UGF phase 2 {gm1 / (2 * math.pi * miller_total) / 1e6:.0f} MHz,"
          f" phase 1 {gm1 / (2 * math.pi * (miller_total + slow_total)) / 1e6:.0f} MHz")
    print(f"second pole {second_pole / 1e6:.0f} MHz, mirror pole {mirror_pole / 1e6:.0f} MHz")


if __name__ == "__main__":
    main()
