# KLayout Python macro: the project's latch-up layout rule (run by blockade.runners.latchup as
# `klayout -b -r latchup_rule.py -rd input_gds=... -rd cell=... -rd report=...`).
#
# Rule: every PMOS and every NMOS must be separated by a closed tap ring, that is, some tap ring
# must enclose one of the two and not the other. A PMOS in its own N+ ring next to an NMOS in its
# own P+ ring passes; two devices in the same ring, or both in none, fail. Neither Magic's DRC nor
# the kit's KLayout deck checks this, and extraction cannot see the parasitic thyristor.
#
# Devices: every diffusion shape crossed by poly (a transistor finger group), PMOS when it lies in
# an N-well, NMOS otherwise; diffusion under the diode marker is a diode, not a transistor. A device
# is named by the GDS property 1 of its diffusion shape (blockade.layout.device.name_devices), else
# by kind and position. Rings: the holes of the merged tap layer (tap columns split one ring into
# several holes; each hole is a fenced region). Coordinates in the report are um in the top cell.
#
# Output: a JSON file {"cell", "pmos", "nmos", "rings", "violations": [{"pmos", "nmos",
# "pmos_at", "nmos_at", "distance_um"}]}.
import json

import pya

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "diode": (81, 23)}

layout = pya.Layout()
layout.read(input_gds)  # noqa: F821 (set by -rd)
top = layout.cell(cell)  # noqa: F821
if top is None:
    raise RuntimeError(f"cell {cell} not in {input_gds}")  # noqa: F821
dbu = layout.dbu
idx = {k: layout.find_layer(*v) for k, v in LAYERS.items()}


def region(name):
    i = idx[name]
    return pya.Region() if i is None else pya.Region(top.begin_shapes_rec(i)).merged()


nwell, poly, tap, marker = region("nwell"), region("poly"), region("tap"), region("diode")

# transistor finger groups, with names from the diffusion's property
devices = []
if idx["diff"] is not None:
    it = top.begin_shapes_rec(idx["diff"])
    while not it.at_end():
        shape = it.shape()
        poly_dev = shape.polygon.transformed(it.trans())
        r = pya.Region(poly_dev)
        if not (r & poly).is_empty() and (r & marker).is_empty():
            kind = "pmos" if not (r & nwell).is_empty() else "nmos"
            box = poly_dev.bbox()
            c = box.center()
            name = shape.property(1)
            at = [round(c.x * dbu, 3), round(c.y * dbu, 3)]
            devices.append({"kind": kind, "name": str(name) if name is not None else f"{kind.upper()}@({at[0]}, {at[1]})",
                            "box": box, "at": at})
        it.next()

holes = []
for p in tap.each():
    for h in range(p.holes()):
        holes.append(pya.Polygon(list(p.each_point_hole(h))))


def fences(box):
    """Indices of the ring holes that hold the whole box."""
    out = set()
    for i, h in enumerate(holes):
        hb = h.bbox()
        if hb.contains(box.p1) and hb.contains(box.p2) and all(
                h.inside(pt) for pt in (box.p1, box.p2, pya.Point(box.left, box.top), pya.Point(box.right, box.bottom))):
            out.add(i)
    return frozenset(out)


for d in devices:
    d["fences"] = fences(d["box"])

violations = []
pm = [d for d in devices if d["kind"] == "pmos"]
nm = [d for d in devices if d["kind"] == "nmos"]
for p in pm:
    for n in nm:
        if p["fences"] == n["fences"]:
            dx = max(0, max(p["box"].left, n["box"].left) - min(p["box"].right, n["box"].right))
            dy = max(0, max(p["box"].bottom, n["box"].bottom) - min(p["box"].top, n["box"].top))
            violations.append({"pmos": p["name"], "nmos": n["name"], "pmos_at": p["at"], "nmos_at": n["at"],
                               "distance_um": round((dx * dx + dy * dy) ** 0.5 * dbu, 3)})
violations.sort(key=lambda v: v["distance_um"])
seen = set()
violations = [v for v in violations if (v["pmos"], v["nmos"]) not in seen and not seen.add((v["pmos"], v["nmos"]))]
with open(report, "w") as fh:  # noqa: F821
    json.dump({"cell": cell, "pmos": len(pm), "nmos": len(nm), "rings": len(holes),  # noqa: F821
               "violations": violations}, fh, indent=1)
print(f"LATCHUP cell={cell} pmos={len(pm)} nmos={len(nm)} rings={len(holes)} violations={len(violations)}")  # noqa: F821
