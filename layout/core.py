# ---------------------------------------------------------------------------
# core.py   drawn layout of picket_core
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, label, rect, via, wire  # noqa: E402
import rings  # noqa: E402

# ---------------------------------------------------------------------------
# Routing grid (um)
# ---------------------------------------------------------------------------

BUS_WIDTH    = 0.32
BUS_PITCH    = 0.60
TRUNK_WIDTH  = 0.40
TRUNK_PITCH  = 0.80
STUB_WIDTH   = 0.23
CAP_STUB     = 0.60
CHANNEL_EDGE = 0.60
ITEM_GAP     = 1.50
WELL_GAP     = 1.40
ISO_HALO     = 6.00

# ---------------------------------------------------------------------------
# Placed items
# ---------------------------------------------------------------------------


class Item:
    # pins are (x, y, direction, net, layer) in the item's own frame, where
    # direction "up" leaves the top edge and "down" leaves the bottom edge
    def __init__(self, cell, pins, halo=ITEM_GAP):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.pins = pins
        self.halo = halo
        self.x = 0.0
        self.y = 0.0

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def mos(kind, w, l, stripes, gates, body):
    device = devices.mos(kind, w, l, len(gates))
    pins = [(x, y, "down", net, "m1") for (x, y), net in zip(device.stripes, stripes)]
    pins += [(x, y, "up", net, "m1") for (x, y), net in zip(device.gates, gates)]
    pins.append((*device.body, "down", body, "m1"))
    return Item(device.cell, pins)


def resistor(top, bottom, body, w=1, l=40):
    device = devices.resistor(w, l, len(top))
    pins = [(x, y, "up", net, "m1") for (x, y), net in zip(device.top, top)]
    pins += [(x, y, "down", net, "m1") for (x, y), net in zip(device.bottom, bottom)]
    pins.append((*device.body, "down", body, "m1"))
    return Item(device.cell, pins)


def mim(top, bottom, w=70, l=70):
    device = devices.mim(w, l)
    top_plate, bottom_plate = device.top, device.bottom
    pins = [(top_plate[0] + 1.0, top_plate[1], "down", top, "m4"),
            ((bottom_plate[0] + bottom_plate[2]) / 2, bottom_plate[1], "down", bottom, "m4")]
    item = Item(device.cell, pins)
    # keep the via stacks below clear of the bottom plate (capm.11)
    item.y0 -= 1.5
    return item


_iso_cells = {}


def iso_mos(kind, w, l, stripes, gates, body, ring="vdd"):
    # nfet in its own p-well inside a deep n-well, ring tapped on its left side
    device = devices.mos(kind, w, l, len(gates))
    (dx0, dy0), (dx1, dy1) = device.bbox
    margin = 2.1
    well = devices.deep_nwell(round(dx1 - dx0 + 2 * margin, 2), round(dy1 - dy0 + 2 * margin, 2))
    shift_x, shift_y = margin - dx0, margin - dy0
    height = well.inner[3]
    tap_x = (well.tap[0] + well.tap[2]) / 2
    name = f"iso_{device.cell.name}"
    if name not in _iso_cells:
        cell = gdstk.Cell(name)
        cell.add(gdstk.Reference(well.cell))
        cell.add(gdstk.Reference(device.cell, (shift_x, shift_y)))
        rect(cell, "m1", tap_x - 0.115, 0.5, tap_x + 0.115, height - 0.5)
        for index in range(int((height - 1.5) / 0.5)):
            box(cell, "mcon", tap_x, 0.9 + 0.5 * index, 0.17, 0.17)
        _iso_cells[name] = cell
    cell = _iso_cells[name]
    pins = [(x + shift_x, y + shift_y, "down", net, "m1")
            for (x, y), net in zip(device.stripes, stripes)]
    pins += [(x + shift_x, y + shift_y, "up", net, "m1")
             for (x, y), net in zip(device.gates, gates)]
    pins.append((device.body[0] + shift_x, device.body[1] + shift_y, "down", body, "m1"))
    pins.append((tap_x, 0.5, "down", ring, "m1"))
    return Item(cell, pins, halo=ISO_HALO)


def halves(units, rail):
    # two-finger halves (rail, drain, rail) in a row, one dummy finger at each end
    stripes, gates = [rail, rail], [rail]
    for drain, gate in units:
        stripes += [drain, rail]
        gates += [gate, gate]
    return stripes + [rail], gates + [rail]


def stacks(units, rail):
    # series pairs (rail, mid, top, mid, rail) of four fingers, one dummy at each end
    stripes, gates = [rail, rail], [rail]
    for top, mid, gate in units:
        stripes += [mid, top, mid, rail]
        gates += [gate] * 4
    return stripes + [rail], gates + [rail]


# ---------------------------------------------------------------------------
# Floor of rows over m2 buses and m3 trunks
# ---------------------------------------------------------------------------
# Each channel between two rows holds the buses of the row below, reached
# by pins going up (rising), under those of the row above, reached by pins
# going down (falling). Buses share a track where their spans do not meet.
# A net with buses in more than one group, a port and an exit each get an
# m3 trunk left of x = 0. Exits run theirs up to the top edge and taps
# down to the bottom edge. Pins on m3 (a subcell's own trunks) drop
# straight onto their buses. Quiet nets get tracks and trunk columns of
# their own with an empty one on either side, to keep their capacitance low.


def left_edge(spans, gap, used=(), skip=()):
    """Track of each net by the left-edge rule, and the end of every track.

    Nets are taken in the order of their spans, and each goes on the first
    track that ends more than gap before it starts.
    """
    ends = list(used)
    track = {}
    for net, (low, high) in sorted(spans.items(), key=lambda entry: entry[1]):
        if net in skip:
            continue
        for number, end in enumerate(ends):
            if end + gap < low:
                ends[number] = high
                track[net] = number
                break
        else:
            track[net] = len(ends)
            ends.append(high)
    return track, ends


class Floor:
    def __init__(self, rows, ports=(), exits=(), taps=(), quiet=()):
        self.rows = rows
        self.ports = list(ports)
        self.exits = list(exits)
        self.taps = list(taps)
        self.quiet = list(quiet)
        self.trunks = {}

    def _groups(self):
        groups = {}
        for index, row in enumerate(self.rows):
            for item in row:
                for x, y, direction, net, layer in item.pins:
                    key = (index, "falling") if direction == "down" else (index + 1, "rising")
                    groups.setdefault(key, []).append((item.x + x, item.y + y, net, layer))
        return groups

    def draw(self, cell):
        # rows left to right
        for row in self.rows:
            cursor = 0.0
            for position, item in enumerate(row):
                if position:
                    cursor += max(item.halo, row[position - 1].halo)
                item.x = cursor - item.x0
                cursor += item.width

        # tracks: channel k lies below row k
        groups = self._groups()
        homes = {}
        for key, pins in groups.items():
            for net in {pin[2] for pin in pins}:
                homes.setdefault(net, set()).add(key)
        trunked = {net for net, keys in homes.items()
                   if len(keys) > 1 or net in self.ports or net in self.exits
                   or net in self.taps}
        tracks = {}
        for key, pins in groups.items():
            spans = {}
            for x, _, net, _ in pins:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net in trunked & spans.keys():
                spans[net] = (-1e9, spans[net][1])
            assignment, ends = left_edge(spans, 1.0, skip=self.quiet)
            quiet = sorted(set(self.quiet) & spans.keys())
            for net in quiet:
                assignment[net] = len(ends) + 1
                ends += [None, None]
            if quiet:
                ends.append(None)
            tracks[key] = (assignment, len(ends), spans)

        # rows bottom to top
        y = 0.0
        bus_y = {}
        for index in range(len(self.rows) + 1):
            above = self.rows[index] if index < len(self.rows) else []
            below = self.rows[index - 1] if index else []
            rising = tracks.get((index, "rising"), ({}, 0, {}))
            falling = tracks.get((index, "falling"), ({}, 0, {}))
            gap = max([WELL_GAP] + [item.halo for item in above + below if item.halo > ITEM_GAP])
            start = y + CHANNEL_EDGE
            for net, number in rising[0].items():
                bus_y[(index, "rising", net)] = start + number * BUS_PITCH
            start += rising[1] * BUS_PITCH + CHANNEL_EDGE
            for net, number in falling[0].items():
                bus_y[(index, "falling", net)] = start + number * BUS_PITCH
            start += falling[1] * BUS_PITCH + CHANNEL_EDGE - BUS_PITCH
            y = max(start, y + gap)
            if index < len(self.rows):
                top = y
                for item in above:
                    item.y = y - item.y0
                    cell.add(gdstk.Reference(item.cell, (item.x, item.y)))
                    top = max(top, item.y + item.y1)
                y = top

        # trunks packed in columns by their vertical spans
        spans = {}
        for (index, part, net), level in bus_y.items():
            if net in trunked:
                low, high = spans.get(net, (level, level))
                spans[net] = (min(low, level), max(high, level))
        for net in self.exits:
            if net in spans:
                spans[net] = (spans[net][0], y)
        for net in self.taps:
            if net in spans:
                spans[net] = (0.5, spans[net][1])
        columns, trunk_x = [], {}
        for net in sorted(set(self.quiet) & spans.keys()):
            trunk_x[net] = -1.0 - len(columns) * TRUNK_PITCH
            columns += [float("inf"), float("inf")]
        for net, number in left_edge(spans, 1.5, used=columns, skip=self.quiet)[0].items():
            trunk_x[net] = -1.0 - number * TRUNK_PITCH
        for net, (low, high) in spans.items():
            x = trunk_x[net]
            rect(cell, "m3", x - TRUNK_WIDTH / 2, low - 0.5, x + TRUNK_WIDTH / 2, high + 0.5)
            self.trunks[net] = (x, low - 0.5, high + 0.5)
            if net in self.ports:
                label(cell, "m3", x, high, net, size=0.3)

        # buses, stubs and vias
        for key, pins in self._groups().items():
            net_spans = tracks[key][2]
            for net, (low, high) in net_spans.items():
                level = bus_y[(*key, net)]
                left = trunk_x.get(net, low)
                wire(cell, "m2", [(left, level), (max(high, left), level)], BUS_WIDTH)
                if net in trunk_x:
                    via(cell, left, level, "m2", "m3")
                elif net in self.ports:
                    label(cell, "m2", low, level, net, size=0.3)
            for x, y_pin, net, layer in pins:
                level = bus_y[(*key, net)]
                inward = 0.1 if y_pin < level else -0.1
                if layer == "m1":
                    wire(cell, "m1", [(x, y_pin - inward), (x, level)], STUB_WIDTH)
                    via(cell, x, level, "m1", "m2")
                elif layer == "m3":
                    wire(cell, "m3", [(x, y_pin - inward), (x, level)], TRUNK_WIDTH)
                    via(cell, x, level, "m2", "m3")
                else:
                    wire(cell, "m4", [(x, y_pin + 0.3), (x, level)], CAP_STUB)
                    via(cell, x, level, "m2", "m4")
        return {net: (trunk_x[net], y + 0.5) for net in self.exits if net in trunk_x}


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------


def naming(prefix, ports):
    return lambda net: ports.get(net, f"{prefix}{net}")


def opamp(prefix, ports):
    n = naming(prefix, ports)
    load = halves([(n("out"), n("n1")), (n("out"), n("n1")), (n("n1"), n("n2")),
                   (n("n2"), n("n2")), (n("out"), n("n1")), (n("out"), n("n1"))], n("vss"))
    sources = halves([(n("out"), n("ib")), (n("out"), n("ib")), (n("tail"), n("ib")),
                      (n("ib"), n("ib")), (n("tail"), n("ib")), (n("out"), n("ib")),
                      (n("out"), n("ib"))], n("vdd"))
    pair = halves([(n("n1"), n("inp")), (n("n2"), n("inn")),
                   (n("n2"), n("inn")), (n("n1"), n("inp"))], n("tail"))
    return [
        [mos("nfet_01v8", 8, 8, *load, n("vss")),
         mos("nfet_01v8", 0.5, 0.5, [n("enb"), n("vss")], [n("en")], n("vss")),
         mos("nfet_01v8", 1, 0.5, [n("n1"), n("vss"), n("tail")], [n("enb")] * 2, n("vss"))],
        [mos("pfet_01v8", 10, 2, *sources, n("vdd")),
         mos("pfet_01v8", 1, 0.5, [n("enb"), n("vdd"), n("ib")], [n("en")] * 2, n("vdd"))],
        [mos("pfet_01v8_lvt", 15, 4, *pair, n("tail"))],
        [resistor([n("n1")], [n("nz")], n("vss")),
         mim(n("nz"), n("out"))],
    ]


def ctat_core(prefix, ports):
    n = naming(prefix, ports)
    return [
        [mos("pfet_01v8", 1, 0.5, [n("enb"), n("vdd")], [n("en")], n("vdd")),
         mos("nfet_01v8", 0.5, 0.5, [n("enb"), n("vss")], [n("en")], n("vss")),
         mos("nfet_01v8", 1, 0.5, [n("gate"), n("vss")], [n("enb")], n("vss"))],
    ]


def follower(prefix, ports):
    n = naming(prefix, ports)
    return iso_mos("nfet_01v8_lvt", 10, 2, [n("fb"), n("fb"), n("ic_r"), n("fb"), n("fb")],
                   [n("fb"), n("gate"), n("gate"), n("fb")], n("fb"))


def ptat_core(prefix, ports):
    n = naming(prefix, ports)
    switches = halves([(n(drain), n("enb")) for drain in
                       ("sense", "nd", "ncas", "mt", "mr", "nb", "s1", "s2", "s3")], n("vss"))
    sources_a = halves([(n("s1"), n("gate")), (n("s2"), n("gate")),
                        (n("s3"), n("gate")), (n("ncas"), n("gate"))], n("vdd"))
    sources_b = halves([(n("ncas"), n("gate")), (n("s3"), n("gate")),
                        (n("s2"), n("gate")), (n("s1"), n("gate"))], n("vdd"))
    diode = (n("nd"), n("n0m"), n("nd"))
    copy_t = (n("mt"), n("ntm"), n("nd"))
    copy_r = (n("mr"), n("nrm"), n("nd"))
    replica = (n("nb"), n("nbm"), n("nb"))
    startup = (n("sense"), n("ns1"), n("nd"))

    def cascode(source, drain):
        return mos("pfet_01v8_lvt", 10, 1, [n(source), n(drain)] * 5 + [n(source)],
                   [n("nd")] * 10, n(source))

    return [
        [mos("nfet_01v8", 0.5, 0.5, *switches, n("vss")),
         mos("nfet_01v8", 0.5, 0.5, [n("enb"), n("vss")], [n("en")], n("vss")),
         mos("nfet_01v8", 1, 1, [n("gate"), n("vss")], [n("sense")], n("vss"))],
        [mos("pfet_01v8", 1, 0.5, [n("enb"), n("vdd"), n("gate")], [n("en")] * 2, n("vdd")),
         mos("pfet_01v8", 0.55, 20, [n("sense"), n("sk1"), n("sk2"), n("sk3"), n("vdd")],
             [n("enb")] * 4, n("vdd"))],
        [mos("nfet_01v8", 2, 20, *stacks([copy_t, diode, copy_r], n("vss")), n("vss"))],
        [mos("nfet_01v8", 2, 20, *stacks([copy_r, diode, copy_t], n("vss")), n("vss"))],
        [mos("nfet_01v8", 4, 20, *stacks([replica, startup], n("vss")), n("vss"))],
        [mos("pfet_01v8_lvt", 2.5, 20, *sources_a, n("vdd"))],
        [mos("pfet_01v8_lvt", 2.5, 20, *sources_b, n("vdd"))],
        [cascode("s1", "e1"), cascode("s2", "x"), cascode("s3", "nd")],
    ]


def cascodes(prefix, ports):
    n = naming(prefix, ports)
    items = []
    for drain, source in (("ncas", "nb"), ("ip_t", "mt"), ("ip_r", "mr")):
        gate = n("ncas")
        items.append(iso_mos("nfet_01v8_lvt", 10, 1,
                             [n(source), n(source), n(drain), n(source), n(source)],
                             [n(source), gate, gate, n(source)], n(source)))
    return items


def resistors(ptat, ctat, ptat_prefix, ctat_prefix):
    # R1 (4 units) spread through R2 (46 units), two dummy units at each end
    r1 = naming(ptat_prefix, ptat)
    r2 = naming(ctat_prefix, ctat)
    r1_nodes = [r1("x"), r1("r1_1"), r1("r1_2"), r1("r1_3"), r1("e2")]
    r2_nodes = [r2("fb")] + [r2(f"r2_{k}") for k in range(1, 46)] + [r2("vss")]
    r1_slots = {6, 18, 31, 43}
    top, bottom = [r2("vss")] * 2, [r2("vss")] * 2
    counts = {"r1": 0, "r2": 0}
    for slot in range(50):
        chain, nodes = ("r1", r1_nodes) if slot in r1_slots else ("r2", r2_nodes)
        k = counts[chain]
        first, second = nodes[k], nodes[k + 1]
        if k % 2:
            first, second = second, first
        top.append(first)
        bottom.append(second)
        counts[chain] += 1
    top += [r2("vss")] * 2
    bottom += [r2("vss")] * 2
    return resistor(top, bottom, r2("vss"))


def front_end():
    a1 = {"vdd": "vdd", "vss": "vss", "en": "en", "ib": "ib1", "inp": "x", "inn": "e1",
          "out": "ptat_amp"}
    a2 = {"vdd": "vdd", "vss": "vss", "en": "en", "ib": "ib2", "inp": "e1", "inn": "fb",
          "out": "ctat_amp"}
    ptat = {"vdd": "vdd", "vss": "vss", "en": "en", "gate": "ptat_gate", "x": "x", "e1": "e1",
            "e2": "e2", "ip_t": "sink_t", "ip_r": "sink_r"}
    ctat = {"vdd": "vdd", "vss": "vss", "en": "en", "gate": "ctat_gate", "fb": "fb",
            "ic_r": "sink_r"}
    amp1, amp2 = opamp("xamp1.", a1), opamp("xamp2.", a2)
    core = ptat_core("xptat.", ptat)
    rows = [
        # op-amp loads, sources and input pairs
        amp1[0] + amp2[0],
        amp1[1] + amp1[2] + amp2[1] + amp2[2],

        # Miller networks either side of R1 and R2
        amp1[3] + [resistors(ptat, ctat, "xptat.", "xctat.")] + amp2[3],

        # switches and isolated cascodes
        core[0] + ctat_core("xctat.", ctat)[0] + cascodes("xptat.", ptat)
        + [follower("xctat.", ctat)],

        # ptat_core copies and sources
        core[1] + core[4],
        core[2],
        core[3],
        core[5] + core[7],
        core[6],
    ]
    return rows


# ---------------------------------------------------------------------------
# Top
# ---------------------------------------------------------------------------

FRONT_PORTS = ["vdd", "vss", "en", "ib1", "ib2", "e1", "e2", "x", "fb", "ptat_amp", "ptat_gate",
               "ctat_amp", "ctat_gate", "sink_t", "sink_r"]
CORE_PORTS  = ["vdd", "vss", "en", "ib1", "ib2", "e1", "e2", "ptat_amp", "ptat_gate",
               "ctat_amp", "ctat_gate", "sink_t", "sink_r"]
RING_EXITS  = ["vdd", "vss", "en", "sink_t", "sink_r"]

# Ring region above the front end for both VCOs, the split diode and the
# rings' own straps. Its height is what layout/rings.py needs for the
# present device table; the rings may run a little past its right edge.
RING_GAP    = 10.0
RING_HEIGHT = 488.0


def picket_core(cell):
    exits = Floor(front_end(), CORE_PORTS, RING_EXITS).draw(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    region = (x0, y1 + RING_GAP, x1, y1 + RING_GAP + RING_HEIGHT)
    for net, (x, y) in exits.items():
        rect(cell, "m3", x - TRUNK_WIDTH / 2, y - 1.0, x + TRUNK_WIDTH / 2, region[1])
    exits = {net: (x, region[1]) for net, (x, _) in exits.items()}
    rings.draw_rings(cell, region, exits)
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, "boundary", x0, y0, x1, max(y1, region[3]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    arguments = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = gdstk.Cell("picket_core")
    picket_core(top)
    library.add(top, *top.dependencies(True))
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.gds)


if __name__ == "__main__":
    main()
