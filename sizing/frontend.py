#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frontend.py   front-end sizes from the gm/ID tables
# ---------------------------------------------------------------------------
# Run from the repository root after `ngspice -b sizing/gmid.sp`.

import csv
import math
from pathlib import Path

import numpy as np

TABLES = Path("build/tables")

# ---------------------------------------------------------------------------
# Kit and design constants
# ---------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_ROOM = 300.15
VT = BOLTZMANN * T_ROOM / CHARGE

# threshold mismatch of one device, V*um (kit mismatch parameters)
AVT = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}

SHEET_HIGH_PO = 325.0          # ohm/sq, res_high_po body
HEAD_HIGH_PO = 345.8           # ohm*um, both heads together
CAP_MIM = 2.0e-15              # F/um2, cap_mim_m3_1
COX = 8.0e-15                  # F/um2, 4.1 nm oxide

EMITTER_RATIO = 8              # 80 units against 10
I_PTAT = 1.0e-6                # A at 27 C
VBE_27 = 0.6198                # V, Q1 at 1 uA (benches/pnp_pair.sp)
DVBE_27 = 0.0546               # V, same bench
I_BIAS = 2.0e-6                # A, each op-amp bias diode
F_CROSS = 0.3e6                # Hz, converter loop crossover


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def load(device):
    rows = {}
    with open(TABLES / f"gmid_{device}.csv") as handle:
        for row in csv.DictReader(handle):
            length = float(row["l_um"])
            rows.setdefault(length, []).append(
                [float(row[key]) for key in ("vgs", "id_w", "gm_id", "gm_gds")])
    return {length: np.array(data) for length, data in rows.items()}


def lookup(tables, device, length, current_density):
    """Vgs, gm/ID and gm/gds at a current density in A/um, nearest length."""
    table = tables[device]
    nearest = min(table, key=lambda known: abs(math.log(known / length)))
    data = table[nearest]
    order = np.argsort(data[:, 1])
    log_density = np.log(data[order, 1])
    point = math.log(current_density)
    vgs, gm_id, gm_gds = (np.interp(point, log_density, data[order, column])
                          for column in (0, 2, 3))
    return float(vgs), float(gm_id), float(gm_gds), nearest


def pair_sigma(device, width, length):
    """Threshold difference sigma of a matched pair, V."""
    return math.sqrt(2) * AVT[device] / math.sqrt(width * length)


def unit_resistor(width, length):
    return SHEET_HIGH_PO * (length + 0.247) / width + HEAD_HIGH_PO / (width + 0.156)


def report(name, size, reason):
    print(f"  {name:<22} {size:<28} {reason}")


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def main():
    tables = {device: load(device) for device in AVT}

    print("op-amp (A1 and A2)")
    tail = 2 * I_BIAS
    width, length = 60, 4
    sigma_vos = pair_sigma("pfet_01v8_lvt", width, length)
    vsg, gm_id, _, _ = lookup(tables, "pfet_01v8_lvt", length, tail / 2 / width)
    gm_input = gm_id * tail / 2
    report("input pair", f"pfet_01v8_lvt {width}/{length}",
           f"sigma(Vos) = {sigma_vos * 1e3:.2f} mV, Vsg = {vsg:.2f} V, gm/ID = {gm_id:.1f}")

    report("tail", "2 x pfet_01v8 20/2", f"{tail * 1e6:.0f} uA, twice the bias diode")

    load_w, load_l = 16, 8
    vgs, gm_id_load, _, _ = lookup(tables, "nfet_01v8", load_l, tail / 2 / load_w)
    offset_load = pair_sigma("nfet_01v8", load_w, load_l) * gm_id_load / gm_id
    report("mirror load", f"nfet_01v8 {load_w}/{load_l}",
           f"adds {offset_load * 1e3:.2f} mV to the offset, Vgs = {vgs:.2f} V, "
           "low enough for the input pair at VBE")

    second = 4 * tail / 2
    _, gm_id_out, _, _ = lookup(tables, "nfet_01v8", load_l, second / 4 / load_w)
    gm_out = gm_id_out * second
    report("second stage", f"4 x nfet_01v8 {load_w}/{load_l}",
           f"{second * 1e6:.0f} uA at the load's density, no systematic offset")
    report("second-stage load", "4 x pfet_01v8 20/2", "four copies of the bias diode")

    # PTAT loop factor: gate line to (x - e1) through M2 and R1
    vsg_m, gm_id_m, _, _ = lookup(tables, "pfet_01v8_lvt", 20, I_PTAT / 10)
    r1 = DVBE_27 / I_PTAT
    loop_factor = gm_id_m * I_PTAT * r1
    side = 70
    cc = CAP_MIM * (side + 0.15) ** 2
    cc_wanted = gm_input * loop_factor / (2 * math.pi * F_CROSS)
    report("Cc", f"cap_mim_m3_1 {side}x{side}",
           f"{cc * 1e12:.1f} pF, PTAT crossover {gm_input * loop_factor / (2 * math.pi * cc) / 1e6:.2f} MHz "
           f"(loop factor {loop_factor:.2f}), CTAT {gm_input / (2 * math.pi * cc) / 1e6:.2f} MHz, "
           f"{cc_wanted * 1e12:.1f} pF would give {F_CROSS / 1e6:.1f} MHz")

    report("nulling resistor", "res_high_po 1/40",
           f"{unit_resistor(1, 40) / 1e3:.1f} kOhm above 1/gm6 = {1 / gm_out / 1e3:.1f} kOhm, "
           "zero in the left half-plane")

    print("PTAT core")
    sigma_m = pair_sigma("pfet_01v8_lvt", 10, 20) * gm_id_m
    report("M1, M2, M3, M4", "pfet_01v8_lvt 10/20",
           f"Vsg = {vsg_m:.2f} V, gm/ID = {gm_id_m:.1f}, copy sigma {sigma_m * 100:.2f} %")

    # two devices in series act as one of twice the length
    n_width = 8
    vgs_n, gm_id_n, _, _ = lookup(tables, "nfet_01v8", 20, I_PTAT / n_width)
    gm_id_n *= 0.8
    sigma_n = math.sqrt(2) * AVT["nfet_01v8"] / math.sqrt(2 * n_width * 20) * gm_id_n
    report("N0, N_T, N_R", f"2 x nfet_01v8 {n_width}/20 in series",
           f"Vgs about {vgs_n:.2f} V, gm/ID about {gm_id_n:.1f}, copy sigma {sigma_n * 100:.2f} %")

    # M1, M2 and M3 drains sit at Vgs(N0) + Vsg(cascode)
    vsg_mc, _, gm_gds_mc, _ = lookup(tables, "pfet_01v8_lvt", 1, I_PTAT / 100)
    report("source cascodes", "pfet_01v8_lvt 100/1",
           f"Vsg = {vsg_mc:.2f} V, M drains at {vgs_n + vsg_mc:.2f} V, gm/gds = {gm_gds_mc:.0f}")

    vgs_c, _, _, _ = lookup(tables, "nfet_01v8_lvt", 1, I_PTAT / 20)
    report("cascodes", "nfet_01v8_lvt 20/1",
           f"Vgs = {vgs_c:.2f} V in its own well, copy drains held at Vgs(N0)")

    unit = unit_resistor(1, 40)
    count_r1 = round(r1 / unit)
    report("R1", f"{count_r1} x res_high_po 1/40",
           f"{count_r1 * unit / 1e3:.1f} kOhm for dVBE = {DVBE_27 * 1e3:.1f} mV, "
           f"ideal VT*ln8 = {VT * math.log(EMITTER_RATIO) * 1e3:.1f} mV")

    print("CTAT core")
    alpha = VBE_27 / DVBE_27
    count_r2 = math.ceil(alpha * count_r1)
    report("R2", f"{count_r2} x res_high_po 1/40",
           f"alpha = VBE/dVBE = {alpha:.2f} asks for {alpha * count_r1:.1f} units, "
           "rounded up because I_P runs 1 % high in the loop")
    vgs_5, _, _, _ = lookup(tables, "nfet_01v8_lvt", 2, I_PTAT / 20)
    report("M5", "nfet_01v8_lvt 20/2",
           f"Vgs = {vgs_5:.2f} V with no body effect, gate near 1.2 V at ss_cold")

    print("bias")
    n_slope = 1.35
    rs = n_slope * VT * math.log(8) / I_BIAS
    count_rs = max(1, round(rs / unit))
    report("beta multiplier", "nfet_01v8 4/4, 1:8",
           f"weak inversion, I = n*VT*ln8/Rs, Rs = {rs / 1e3:.1f} kOhm")
    report("Rs", f"{count_rs} x res_high_po 1/40", f"{count_rs * unit / 1e3:.1f} kOhm")
    report("sinks ib1, ib2", "nfet_01v8 4/4", "copies of the diode, one per op-amp")


if __name__ == "__main__":
    main()
