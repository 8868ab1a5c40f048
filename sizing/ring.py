#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring.py   ring capacitor, starver and diode sizes
# ---------------------------------------------------------------------------
import csv
import math
import pathlib

TABLE = pathlib.Path("build/tables/stage_delay.csv")

STAGES = 5
F_REF = 4e6                 # Hz at 2 uA into ictl
I_CTL = 2e-6                # A
MIRROR = 0.25               # starver over diode, one unit of four
MIM_CA = 2e-15              # F/um^2
MIM_DW = 0.15               # um
AVT_PFET_LVT = 10.89e-3     # V um
GM_OVER_I = 18.0            # 1/V, lvt pfet at W/L = 4 per unit


def read_table(path=TABLE):
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            cw = float(row["cw_um"])
            rows.setdefault(cw, []).append((float(row["istage_a"]), float(row["tpd_s"])))
    return rows


def charge_per_edge(points):
    # stage delay times current is the charge moved per edge
    return sum(i * t for i, t in points) / len(points)


def main():
    rows = read_table()
    i_stage = I_CTL * MIRROR
    t_stage = 1 / (2 * STAGES * F_REF)
    q_target = i_stage * t_stage

    # charge per edge is linear in the capacitor area
    widths = sorted(rows)
    areas = [(w + MIM_DW) ** 2 for w in widths]
    charges = [charge_per_edge(rows[w]) for w in widths]
    n = len(widths)
    mean_a = sum(areas) / n
    mean_q = sum(charges) / n
    slope = sum((a - mean_a) * (q - mean_q) for a, q in zip(areas, charges)) / \
        sum((a - mean_a) ** 2 for a in areas)
    q_parasitic = mean_q - slope * mean_a
    area = max((q_target - q_parasitic) / slope, 0.0)
    cw = max(math.sqrt(area) - MIM_DW, 1.0)
    swing = slope / MIM_CA

    print("capacitor")
    print(f"  cw = {cw:.2f} um, {MIM_CA * (cw + MIM_DW) ** 2 * 1e15:.1f} fF: "
          f"{q_target * 1e15:.1f} fC per edge at {i_stage * 1e6:.2f} uA for {F_REF / 1e6:.0f} MHz, "
          f"{q_parasitic * 1e15:.1f} fC of it from the switches and wiring")
    print(f"  effective swing per edge {swing:.2f} V")

    print("starvers")
    area_starver = 40 * 10
    sigma_one = GM_OVER_I * AVT_PFET_LVT / math.sqrt(area_starver)
    print(f"  pfet_01v8_lvt w=40 l=10 ({area_starver} um^2): sigma(I) {sigma_one * 100:.2f} % each, "
          f"{sigma_one / math.sqrt(STAGES) * 100:.2f} % over the ring")
    print("  nfet_01v8 w=20 l=20 (400 um^2): same area, lower Avt")

    print("ictl diode")
    area_diode = 2 * 80 * 10
    sigma_diode = GM_OVER_I * AVT_PFET_LVT / math.sqrt(area_diode)
    print(f"  two pfet_01v8_lvt w=80 l=10 ({area_diode} um^2, W/L = 16): Vsg under 0.7 V "
          f"at ss, 1.62 V, -20 C and 2.4 uA; sigma(I) {sigma_diode * 100:.2f} %, not averaged")
    print(f"  mirror to each starver {MIRROR}, so the ring runs on a quarter of ictl")


if __name__ == "__main__":
    main()
