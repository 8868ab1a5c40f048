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
PULL_UP = 1 / 6             # pull-up over ictl, one unit of six
MIM_CA = 2e-15              # F/um^2
MIM_DW = 0.15               # um
MIM_CELL = 2.0              # um, side of the capacitor in vco_stage
AVT_PFET_LVT = 10.89e-3     # V um
GM_OVER_I = 18.0            # 1/V, lvt pfet in weak inversion


def read_table(path=TABLE):
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(float(row["cx_f"]), []).append(
                (float(row["istage_a"]), float(row["swing_v"]), float(row["period_s"])))
    return rows


def node_capacitance(points):
    # every node is charged by I/6 over the swing once up and once down a
    # period, so period = 5 C swing / istage
    values = [i * t / (STAGES * v) for i, v, t in points]
    return sum(values) / len(values), (max(values) - min(values)) / min(values)


def main():
    rows = read_table()
    extras = sorted(rows)
    caps = []
    print("node capacitance")
    for extra in extras:
        c, spread = node_capacitance(rows[extra])
        caps.append(c)
        print(f"  extra {extra * 1e15:5.1f} fF: C = {c * 1e15:5.1f} fF, "
              f"spread over current {spread * 100:.1f} %")

    # the extra capacitor adds one for one; the intercept is the cell's own node
    n = len(extras)
    mean_x = sum(extras) / n
    mean_c = sum(caps) / n
    slope = sum((x - mean_x) * (c - mean_c) for x, c in zip(extras, caps)) / \
        sum((x - mean_x) ** 2 for x in extras)
    c_cell = mean_c - slope * mean_x
    c_mim = MIM_CA * (MIM_CELL + MIM_DW) ** 2
    swing = sum(v for points in rows.values() for _, v, _ in points) / \
        sum(len(points) for points in rows.values())
    i_stage = I_CTL * PULL_UP
    c_target = i_stage / (STAGES * F_REF * swing)
    area = max((c_target - (c_cell - c_mim)) / MIM_CA, 0.0)
    print(f"  cell node {c_cell * 1e15:.1f} fF, {c_mim * 1e15:.1f} fF of it MIM "
          f"(w = l = {MIM_CELL:.1f} um); extra capacitor slope {slope:.2f}")
    print(f"  mean swing {swing:.2f} V; {F_REF / 1e6:.0f} MHz at {I_CTL * 1e6:.0f} uA "
          f"needs {c_target * 1e15:.1f} fF, MIM w = l = {math.sqrt(area) - MIM_DW:.2f} um")

    print("pull-up and bias")
    area_unit = 20 * 10
    sigma_unit = GM_OVER_I * AVT_PFET_LVT / math.sqrt(area_unit)
    print(f"  pfet_01v8_lvt w=20 l=10 unit ({area_unit} um^2): sigma(I) {sigma_unit * 100:.2f} %; "
          f"pull-down bias two units")
    area_diode = 2 * 60 * 10
    sigma_diode = GM_OVER_I * AVT_PFET_LVT / math.sqrt(area_diode)
    print(f"  ictl diode two pfet_01v8_lvt w=60 l=10 ({area_diode} um^2, W/L = 12): "
          f"sigma(I) {sigma_diode * 100:.2f} %, not averaged")
    print(f"  each stage pulls up I/6 and steers I/3 down, so a VCO draws about "
          f"{STAGES * 2.5 * PULL_UP + 3 * PULL_UP:.1f} x ictl beyond ictl")


if __name__ == "__main__":
    main()
