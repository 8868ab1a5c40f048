# ---------------------------------------------------------------------------
# rings.py   drawn VCO pair and reference split diode
# ---------------------------------------------------------------------------

import math

import gdstk

from core import TRUNK_WIDTH, Floor, Item, halves, left_edge, mim, mos
from devices import label, rect, via, wire

# ---------------------------------------------------------------------------
# Device sizes (um), as in cells/vco.sp and cells/ictl_split.sp
# ---------------------------------------------------------------------------
# Each row holds one schematic device: total w, l and the fingers it is
# drawn in. Parallel copies (xns1 and xns2, xn1a to xn1c, xpc1 and xpc2,
# xnd1 and xnd2) and the four-device arrays share their row. Keep fingers of
# long pfets under 29 um wide, because the middle of a wider source or drain
# lies more than 15 um from the guard ring's n-tap (LU.3).

SIZE = {
    # stages
    "xpu":     (70,   10,   1),
    "xps":     (16,   0.5,  2),
    "xnen":    (1.2,  0.15, 1),
    "xn":      (1.2,  0.42, 1),   # xn1a to xn1c and xn2a to xn2d
    "xnc":     (0.42, 1,    1),
    "xns":     (14,   14,   1),
    "xcl":     (4,    1,    1),
    "xc":      (2,    2),
    # ictl diode and starver bias
    "xd1":     (135,  20,   10),
    "xpc":     (135,  20,   6),
    "xpr":     (135,  20,   6),
    "xnd":     (14,   14,   1),
    # dump gate replica and swing reference
    "xrn":     (1.2,  0.42, 1),
    "xrp":     (4,    1,    1),
    "xcg":     (5,    5),
    "xh":      (1,    20,   1),   # xhb1 to xhb4 and xht1 to xht4
    "xch":     (4,    4),
    # ictl start-up
    "xss":     (14,   14,   1),
    "xsk":     (0.55, 20,   1),   # xsk1 to xsk4
    "xinj":    (0.42, 4,    1),
    # enable switches, xsw included
    "switch":  (0.42, 0.15, 1),
    # split diode (ictl_split)
    "split":   (135,  20,   10),
    "xoff":    (0.42, 0.15, 1),
}

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------
# Stage columns of both rings share one band. Slots 0, 3, 4, 7 and 8 hold
# the ring's own stages, so the other ring, drawn as the same half turned
# by 180 degrees, fills slots 1, 2, 5, 6 and 9. The ring is folded over its
# slots (1, 2, 3, 4, 5 at slots 0, 3, 7, 8, 4), so that no node spans more
# than four slots, and the band reads T1 R4 R3 T2 T5 R5 R2 T3 T4 R1.

SLOTS       = {0: (1, "left"), 3: (2, "right"), 7: (3, "right"), 8: (4, "left"), 4: (5, "left")}
SLOT_COUNT  = 10
COLUMN_GAP  = 2.0
SHIELD_GAP  = 0.9
SHIELD_LOW  = -0.9
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
EXIT_MARGIN = 1.5
HOP_DEPTH   = 1.2
HOP_PITCH   = 4.0
HOP_WIDTH   = 0.3
RING_NETS   = ["vdd", "vss", "en", "ictl"]
NODES       = ["n1", "n2", "n3", "n4", "out"]

# enable holds: n1, n3 and out are held high, n2 and n4 low
HOLD = {"p": ("pfet_01v8", "vdd", "en"), "n": ("nfet_01v8", "vss", "enb")}


def finger(name):
    w, l, fingers = SIZE[name]
    width = round(w / fingers, 3)
    if abs(width * fingers - w) > 1e-6:
        raise ValueError(f"{name}: w = {w} does not split into {fingers} fingers")
    return width, l, fingers


def alternate(first, second, count):
    return [first if k % 2 == 0 else second for k in range(count + 1)]


def interleave(first, second):
    # symmetric sequence of two unit lists, the shorter spread through the longer
    total = len(first) + len(second)
    if len(first) == len(second):
        pattern = ("ABBA" * total)[:total]
    else:
        many, few = (first, second) if len(first) > len(second) else (second, first)
        spots = {round((k + 0.5) * total / len(few) - 0.5) for k in range(len(few))}
        pattern = ["B" if k in spots else "A" for k in range(total)]
        first, second = many, few
    units = {"A": iter(first), "B": iter(second)}
    return [next(units[tag]) for tag in pattern]


# ---------------------------------------------------------------------------
# Stage column
# ---------------------------------------------------------------------------
# Rows from the pull-up source up to the node rows, every port on an m3
# trunk leaving the top edge. A grounded m3 shield runs up the far side.

_stages = {}


def stage(nand, hold):
    name = ("vco_nand" if nand else "vco_stage") + f"_{hold}"
    if name in _stages:
        return _stages[name]

    w_ns, l_ns, nf_ns = finger("xns")
    w_n, l_n, _ = finger("xn")
    w_nc, l_nc, nf_nc = finger("xnc")
    w_cl, l_cl, nf_cl = finger("xcl")
    w_ps, l_ps, nf_ps = finger("xps")
    w_pu, l_pu, nf_pu = finger("xpu")
    starver = [alternate("vss", "z", nf_ns), ["ngate"] * nf_ns, "vss"]
    first = "mid" if nand else "out"

    # enable hold on the output, placed first to keep the output bus short
    w_sw, l_sw, _ = finger("switch")
    kind, rail, gate = HOLD[hold]
    small = [mos(kind, w_sw, l_sw, ["out", rail], [gate], rail)]
    if nand:
        w_en, l_en, nf_en = finger("xnen")
        small.append(mos("nfet_01v8", w_en, l_en, alternate("out", "mid", nf_en),
                         ["en"] * nf_en, "vss"))
    small += [mos("nfet_01v8_lvt", w_n, l_n, [first, "tn", first, "tn", "ta", "vdd", "tb", "tn"],
                  ["in", "in", "in", "gn", "gn", "gn", "gn"], "vss"),
              mos("nfet_01v8_lvt", w_nc, l_nc, alternate("tn", "z", nf_nc), ["gn"] * nf_nc, "vss")]

    # node rows last, next to the port edge, so that in and out stay short
    rows = [
        [mos("pfet_01v8_lvt", w_pu, l_pu, alternate("vdd", "pu", nf_pu), ["ictl"] * nf_pu, "vdd")],
        [mos("nfet_01v8", w_ns, l_ns, *starver)],
        [mos("nfet_01v8", w_ns, l_ns, *starver)],
        [mos("pfet_01v8_lvt", w_cl, l_cl, alternate("vss", "out", nf_cl), ["gh"] * nf_cl, "out"),
         mim("out", "vss", *SIZE["xc"]),
         mos("pfet_01v8_lvt", w_ps, l_ps, alternate("pu", "out", nf_ps), ["ictl"] * nf_ps, "vdd")],
        small,
    ]
    ports = ["vdd", "vss", "in", "out", "ictl", "ngate", "gn", "gh", gate]
    if nand and gate != "en":
        ports.append("en")

    cell = gdstk.Cell(name)
    floor = Floor(rows, exits=ports, quiet=["in", "out"])
    exits = floor.draw(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()

    # shield on the far side, tied to the vss trunk below the bottom channel
    shield = x1 + SHIELD_GAP
    ground = exits["vss"][0]
    half = TRUNK_WIDTH / 2
    rect(cell, "m3", shield - half, SHIELD_LOW, shield + half, y1)
    rect(cell, "m3", ground - half, SHIELD_LOW, shield + half, SHIELD_LOW + TRUNK_WIDTH)
    rect(cell, "m3", ground - half, SHIELD_LOW, ground + half, floor.trunks["vss"][1] + 0.1)

    _stages[name] = (cell, exits)
    return _stages[name]


def column(nand, hold, side, nets):
    # ports at the bottom edge, trunks on the given side
    cell, exits = stage(nand, hold)
    name = f"{cell.name}_{side}"
    if name not in _stages:
        wrapper = gdstk.Cell(name)
        if side == "left":
            wrapper.add(gdstk.Reference(cell, x_reflection=True))
        else:
            wrapper.add(gdstk.Reference(cell, rotation=math.pi))
        _stages[name] = wrapper
    wrapper = _stages[name]
    sign = 1 if side == "left" else -1
    pins = [(sign * x, -y, "down", nets[port], "m3") for port, (x, y) in exits.items()]
    item = Item(wrapper, [pin for pin in pins if pin[3] not in NODES])
    item.nodes = [pin for pin in pins if pin[3] in NODES]
    return item


def spacer(width):
    cell = gdstk.Cell(f"slot_{width:.3f}".replace(".", "p"))
    cell.add(gdstk.rectangle((0, 0), (width, 0.01), layer=235, datatype=4))
    return Item(cell, [])


# ---------------------------------------------------------------------------
# Ring half
# ---------------------------------------------------------------------------


def bias_rows(split):
    # ictl diode in two rows, checkered with the split diode's fingers or
    # with dummies in the same places
    w_d, l_d, nf_d = finger("xd1")
    own = [("ictl", "ictl")] * (nf_d // 2)
    if split:
        w_s, l_s, nf_s = finger("split")
        if (w_s, l_s, nf_s) != (w_d, l_d, nf_d):
            raise ValueError("the split diode must share the ictl diode's fingers")
        other = [("ictl", "ictl")] * (nf_s // 2)
    else:
        other = [("vdd", "vdd")] * (nf_d // 2)
    checkered = [(own if k % 2 == 0 else other)[k // 2] for k in range(2 * len(own))]
    diodes = [mos("pfet_01v8_lvt", w_d, l_d, *halves(units, "vdd"), "vdd")
              for units in (checkered[:len(own)], checkered[len(own):])]

    # starver bias and replica source, one replica unit in every row
    w_c, l_c, nf_c = finger("xpc")
    w_r, l_r, nf_r = finger("xpr")
    if (w_c, l_c) != (w_r, l_r):
        raise ValueError("xpc and xpr must share one finger")
    rows = nf_r // 2
    side = nf_c // (2 * rows)
    if side * 2 * rows != nf_c:
        raise ValueError("xpc must split evenly about the xpr units")
    unit = [("ngate", "ictl")] * side + [("gn", "ictl")] + [("ngate", "ictl")] * side
    sources = [mos("pfet_01v8_lvt", w_c, l_c, *halves(unit, "vdd"), "vdd") for _ in range(rows)]

    # starver diodes, replica arrays, holding capacitors and switches
    w_nd, l_nd, nf_nd = finger("xnd")
    w_rn, l_rn, _ = finger("xrn")
    w_rp, l_rp, _ = finger("xrp")
    w_sw, l_sw, _ = finger("switch")
    chains = ["gn", "ra1", "ra2", "ra3", "m", "rb3", "rb2", "rb1",
              "gn", "rc1", "rc2", "rc3", "m", "rd3", "rd2", "rd1", "gn"]
    starver_diode = mos("nfet_01v8", w_nd, l_nd, alternate("vss", "ngate", 2 * nf_nd),
                        ["ngate"] * 2 * nf_nd, "vss")
    capacitors = [mim("gn", "vss", *SIZE["xcg"]), mim("gh", "vss", *SIZE["xch"])]
    replica = [mos("nfet_01v8_lvt", w_rn, l_rn, chains, ["gn"] * 16, "vss"),
               mos("pfet_01v8_lvt", w_rp, l_rp, ["m", "rc", "vss", "rd", "m"], ["vss"] * 4, "m")]

    # one finger each, since Magic staggers the gate contacts of short fingers
    switches = [mos(kind, w_sw, l_sw, [drain, rail], [gate], rail)
                for kind, rail, gate, drains in (
                    ("pfet_01v8", "vdd", "en",  ["enb", "ictl", "gh"]),
                    ("nfet_01v8", "vss", "en",  ["enb", "sa"]),
                    ("nfet_01v8", "vss", "enb", ["ngate", "gn", "sense"]))
                for drain in drains]
    if split:
        w_off, l_off, _ = finger("xoff")
        switches.append(mos("pfet_01v8", w_off, l_off, ["ictl", "vdd"], ["en"], "vdd"))

    # swing reference, each diode in a well on its own source
    w_h, l_h, _ = finger("xh")
    reference = [
        mos("pfet_01v8_lvt", w_h, l_h, ["sa", "sd"], ["sa"], "sd"),
        mos("pfet_01v8_lvt", w_h, l_h, ["sd", "gh", "se"], ["sa", "sa"], "gh"),
        mos("pfet_01v8_lvt", w_h, l_h, ["sa", "se"], ["sa"], "se"),
        mos("pfet_01v8_lvt", w_h, l_h, ["gh", "su"], ["gh"], "su"),
        mos("pfet_01v8_lvt", w_h, l_h, ["su", "vdd", "sv"], ["gh", "gh"], "vdd"),
        mos("pfet_01v8_lvt", w_h, l_h, ["gh", "sv"], ["gh"], "sv"),
    ]
    # ictl start-up
    # The pull-up stack is split over three rows, which keeps every row
    # inside the width of the stage band.
    w_ss, l_ss, _ = finger("xss")
    w_sk, l_sk, _ = finger("xsk")
    w_inj, l_inj, _ = finger("xinj")
    sense_copy = mos("nfet_01v8", w_ss, l_ss, ["vss", "sense"], ["ngate"], "vss")
    pull_ups = [mos("pfet_01v8", w_sk, l_sk, [top, bottom], ["enb"], "vdd")
                for top, bottom in (("sk1", "sense"), ("sk2", "sk1"), ("sk3", "sk2"), ("vdd", "sk3"))]
    injector = mos("nfet_01v8", w_inj, l_inj, ["ictl", "vss"], ["sense"], "vss")

    extras = [replica + switches + [injector] + pull_ups[:2], reference[:3] + pull_ups[2:3],
              reference[3:] + pull_ups[3:]] + [[]] * rows
    return [[diodes[0], starver_diode], [diodes[1]] + capacitors + [sense_copy]] + [
        [source] + extra for source, extra in zip(sources, extras)]


def stage_row(bias_width):
    nodes = ["out", "n1", "n2", "n3", "n4", "out"]
    columns = {}
    for slot, (number, side) in SLOTS.items():
        nets = {net: net for net in RING_NETS + ["ngate", "gn", "gh", "enb"]}
        nets.update({"in": nodes[number - 1], "out": nodes[number]})
        columns[slot] = column(number == 1, "n" if number % 2 == 0 else "p", side, nets)
    widths = [columns[slot].width if slot in columns else columns[SLOT_COUNT - 1 - slot].width
              for slot in range(SLOT_COUNT)]

    # widen the gaps so that the band covers every bias row
    gap = max(COLUMN_GAP, (bias_width + 2.0 - sum(widths)) / (SLOT_COUNT - 1))
    row = []
    for slot in range(SLOT_COUNT):
        item = columns.get(slot) or spacer(widths[slot])
        item.halo = gap
        row.append(item)
    return row


def ring_half(name, split):
    rows = bias_rows(split)
    bias_width = max(sum(item.width + 1.5 for item in row) for row in rows)
    band = stage_row(bias_width)
    cell = gdstk.Cell(name)
    if split:
        floor = Floor(rows + [band], exits=RING_NETS)
    else:
        floor = Floor(rows + [band], taps=RING_NETS)
    exits = floor.draw(cell)
    for reference in [ref for ref in cell.references if ref.cell.name.startswith("slot_")]:
        cell.remove(reference)

    columns = [item for item in band if item.pins]
    bottom = min(item.y + item.y0 for item in columns)
    height = max(item.y1 - item.y0 for item in columns)
    width = band[-1].x + band[-1].x1
    output = hops(cell, columns)
    return cell, floor, exits, bottom, height, width, output


def hops(cell, columns):
    # Ring nodes leave the Floor channels and run on their own m4 tracks
    # below the band, each dropped from its column on m3. Nodes whose spans
    # do not meet share a track end to end, and tracks sit far apart,
    # because every femtofarad here slows the ring.
    ends = {}
    for item in columns:
        for x, y, _, net, _ in item.nodes:
            ends.setdefault(net, []).append((item.x + x, item.y + y))
    spans = {net: (min(x for x, _ in pins), max(x for x, _ in pins)) for net, pins in ends.items()}
    level = left_edge(spans, 1.0)[0]

    half = TRUNK_WIDTH / 2
    for net, pins in ends.items():
        top = pins[0][1]
        y = top - HOP_DEPTH - level[net] * HOP_PITCH
        for x, _ in pins:
            rect(cell, "m3", x - half, y - half, x + half, top + 0.1)
            via(cell, x, y, "m3", "m4")
        low, high = spans[net]
        wire(cell, "m4", [(low, y), (high, y)], HOP_WIDTH)
    return next(pin for pin in ends["out"] if pin[0] == spans["out"][0])


# ---------------------------------------------------------------------------
# Rings in the core
# ---------------------------------------------------------------------------


def draw_rings(cell, region, exits):
    x0, y0, x1, y1 = region
    t_cell, t_floor, _, t_bottom, height, width, t_out = ring_half("vco_t", split=False)
    r_cell, r_floor, r_exits, r_bottom, _, _, r_out = ring_half("vco_r", split=True)

    # temperature half above the supply channel, reference half turned over it
    tracks = [(net, "t") for net in RING_NETS] + [(net, "r") for net in RING_NETS]
    channel = (len(tracks) + 1) * TRACK_PITCH
    (tx0, ty0), _ = t_cell.bounding_box()
    left = max(x for x, _ in exits.values()) + EXIT_MARGIN
    tx, ty = left - tx0, y0 + channel - ty0
    rx, ry = tx + width, ty + t_bottom + height + r_bottom
    cell.add(gdstk.Reference(t_cell, (tx, ty)))
    cell.add(gdstk.Reference(r_cell, (rx, ry), rotation=math.pi))

    (_, r_low), _ = r_cell.bounding_box()
    if ry - r_low > y1:
        raise ValueError(f"rings need RING_HEIGHT of {ry - r_low - y0:.1f} um")

    # supply, enable and ictl straps of each ring, joined at the exits
    # The ictl straps stop short of the front end's sink exits below them,
    # and carry the rings' own ictl pins, so that the model bench can meter
    # the front end's currents and drive the rings apart.
    half = TRUNK_WIDTH / 2
    for number, (net, ring) in enumerate(tracks):
        level = y0 + (number + 1) * TRACK_PITCH
        outer = net if net != "ictl" else f"sink_{ring}"
        exit_x = exits[outer][0]
        if ring == "t":
            trunk_x, low, _ = t_floor.trunks[net]
            ring_x, ring_y = tx + trunk_x, ty + low
        else:
            ring_x, ring_y = rx - r_exits[net][0], ry - r_exits[net][1]
        wire(cell, "m2", [(exit_x, level), (ring_x, level)], TRACK_WIDTH)
        if net == "ictl":
            rect(cell, "m3", exit_x - half, level - 0.25, exit_x + half, level + 0.25)
            label(cell, "m3", exit_x, level, f"ictl_{ring}", size=0.3)
        else:
            rect(cell, "m3", exit_x - half, y0 - 0.2, exit_x + half, level + 0.25)
        rect(cell, "m3", ring_x - half, level - 0.25, ring_x + half, ring_y + 0.2)
        via(cell, exit_x, level, "m2", "m3")
        via(cell, ring_x, level, "m2", "m3")

    # ring outputs, labelled on the drop into the first stage
    label(cell, "m3", tx + t_out[0], ty + t_out[1] - 0.3, "ring_t")
    label(cell, "m3", rx - r_out[0], ry - r_out[1] + 0.3, "ring_r")
