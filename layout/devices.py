# ---------------------------------------------------------------------------
# devices.py   kit device cells and wiring helpers
# ---------------------------------------------------------------------------

import hashlib
import os
import subprocess
from pathlib import Path

import gdstk

ROOT     = Path(__file__).resolve().parent.parent
CACHE    = ROOT / "build" / "layout" / "devices"
PDK_ROOT = os.environ["PDK_ROOT"]
MAGICRC  = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYER = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "m1":       (68, 20),
    "via1":     (68, 44),
    "m2":       (69, 20),
    "via2":     (69, 44),
    "m3":       (70, 20),
    "via3":     (70, 44),
    "m4":       (71, 20),
    "via4":     (71, 44),
    "m5":       (72, 20),
    "capm":     (89, 44),
    "boundary": (235, 4),
}
LABEL_TYPE = 5
PIN_TYPE   = 16

# cut, lower pad and upper pad sizes in um
VIA = {
    "mcon": (0.17, 0.33, 0.29),
    "via1": (0.15, 0.32, 0.32),
    "via2": (0.20, 0.37, 0.50),
    "via3": (0.20, 0.40, 0.40),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
CUT   = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, layer, points, width):
    # manhattan path, square ends
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
             max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, bottom, top):
    # stack from layer bottom up to layer top, each cut with its own pads
    first = STACK.index(bottom)
    for lower, upper in zip(STACK[first:STACK.index(top)], STACK[first + 1:]):
        cut = CUT[lower]
        size, lower_pad, upper_pad = VIA[cut]
        box(cell, cut, x, y, size, size)
        box(cell, lower, x, y, lower_pad, lower_pad)
        box(cell, upper, x, y, upper_pad, upper_pad)


def label(cell, layer, x, y, text, size=0.3):
    # text on the label purpose over a pin shape, read by Magic and KLayout
    number = LAYER[layer][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))
    cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)),
                             (snap(x + size / 2), snap(y + size / 2)),
                             layer=number, datatype=PIN_TYPE))


# ---------------------------------------------------------------------------
# Kit devices drawn by Magic
# ---------------------------------------------------------------------------
# Every terminal position is in the device cell's own frame:
#   mos        stripes [(x, bottom)] left to right, gates [(x, top)] one per
#              finger, body (x, bottom) of the guard ring's left m1 column
#   resistor   top [(x, top)] and bottom [(x, bottom)] per unit, body as mos
#   mim        top and bottom plates as m4 rectangles (x0, y0, x1, y1)
#   deep_nwell inner (x0, y0, x1, y1) and tap, the left li side of its ring


class Device:
    def __init__(self, cell, **terminals):
        self.cell = cell
        self.bbox = cell.bounding_box()
        self.__dict__.update(terminals)


_cells = {}


def _generate(name, script):
    CACHE.mkdir(parents=True, exist_ok=True)
    gds = CACHE / f"{name}.gds"
    stamp = CACHE / f"{name}.sha"
    digest = hashlib.sha1(script.encode()).hexdigest()[:12]
    if not gds.exists() or not stamp.exists() or stamp.read_text() != digest:
        tcl = CACHE / f"{name}.tcl"
        tcl.write_text(f"load {name} -silent\n{script}\nsave {name}\n"
                       f"gds write {gds}\nquit -noprompt\n")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(tcl)],
                       cwd=CACHE, check=True, stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL)
        stamp.write_text(digest)
    if name not in _cells:
        library = gdstk.read_gds(str(gds))
        _cells[name] = next(cell for cell in library.cells if cell.name == name)
    return _cells[name]


def _draw(kind, params):
    settings = " ".join(f"{key} {value}" for key, value in params.items())
    return (f"box 0 0 0 0\n"
            f"set p [dict merge [sky130::sky130_fd_pr__{kind}_defaults] {{{settings}}}]\n"
            f"sky130::sky130_fd_pr__{kind}_draw $p")


def _rects(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == LAYER[layer]]
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in found]


def _tag(value):
    return f"{value:g}".replace(".", "p")


def mos(kind, w, l, nf):
    # Source and drain stripes are left apart, so that wiring can share the
    # fingers of one diffusion among several devices and dummies.
    name = f"{kind}_w{_tag(w)}_l{_tag(l)}_nf{nf}"
    cell = _generate(name, _draw(kind, {"w": w, "l": l, "nf": nf, "topc": 1, "botc": 0,
                                        "guard": 1, "viagl": 100}))
    diff_x0, _, diff_x1, diff_y1 = _rects(cell, "diff")[0]
    metal = _rects(cell, "m1")
    stripes = sorted(((x0 + x1) / 2, y0) for x0, y0, x1, y1 in metal
                     if diff_x0 - 0.01 < (x0 + x1) / 2 < diff_x1 + 0.01 and y1 <= diff_y1 + 0.01)
    gates = sorted(((x0 + x1) / 2, y1) for x0, y0, x1, y1 in metal if y0 > diff_y1)
    guard = min(metal, key=lambda r: r[0])
    assert len(stripes) == nf + 1 and len(gates) == nf, name
    return Device(cell, stripes=stripes, gates=gates, body=((guard[0] + guard[2]) / 2, guard[1]))


def resistor(w, l, units):
    # res_high_po units side by side in one guard ring; the 0p69 generator
    # draws any width, and Magic extracts it as the plain res_high_po
    name = f"res_high_po_w{_tag(w)}_l{_tag(l)}_n{units}"
    cell = _generate(name, _draw("res_high_po_0p69", {"w": w, "l": l, "nx": units,
                                                      "viagl": 100}))
    metal = _rects(cell, "m1")
    guard = min(metal, key=lambda r: r[0])
    ends = [r for r in metal if r is not guard]
    top = sorted(((x0 + x1) / 2, y1) for x0, y0, x1, y1 in ends if y0 > 0)
    bottom = sorted(((x0 + x1) / 2, y0) for x0, y0, x1, y1 in ends if y1 < 0)
    assert len(top) == units and len(bottom) == units, name
    return Device(cell, top=top, bottom=bottom, body=((guard[0] + guard[2]) / 2, guard[1]))


def mim(w, l):
    name = f"cap_mim_m3_1_w{_tag(w)}_l{_tag(l)}"
    cell = _generate(name, _draw("cap_mim_m3_1", {"w": w, "l": l}))
    plates = sorted(_rects(cell, "m4"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    return Device(cell, top=plates[-1], bottom=plates[0])


def deep_nwell(width, height):
    # deep n-well of inner size width x height with its n-well ring and li tap
    name = f"dnwell_{_tag(width)}x{_tag(height)}"
    cell = _generate(name, f"box 0 0 {width}um {height}um\nsky130::deep_nwell_draw")
    tap = min(_rects(cell, "li"), key=lambda r: (r[2] - r[0], r[0]))
    return Device(cell, inner=(0.0, 0.0, width, height), tap=tap)
