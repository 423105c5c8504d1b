"""LEF writer for a block abstract: MACRO with CLASS BLOCK, SIZE, power/signal PINs with their
port rectangles, and OBS rectangles. Units are microns (LEF default DATABASE MICRONS 1000)."""
from __future__ import annotations

from dataclasses import dataclass

from blockade.layout.primitives import Box, um


@dataclass(frozen=True)
class Pin:
    direction: str                       # INPUT, OUTPUT, INOUT
    use: str                             # SIGNAL, POWER, GROUND, ...
    rects: list[tuple[str, Box]]         # (LEF routing layer name, rectangle)


def _rect(b: Box, origin: Box) -> str:
    return (f"RECT {um(b.x0 - origin.x0):.3f} {um(b.y0 - origin.y0):.3f} "
            f"{um(b.x1 - origin.x0):.3f} {um(b.y1 - origin.y0):.3f} ;")


def macro(name: str, boundary: Box, pins: dict[str, Pin], obs: dict[str, Box | list[Box]],
          site_class: str = "BLOCK") -> str:
    """LEF text of one macro; coordinates are taken relative to the boundary's lower-left."""
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
           "END UNITS", "", f"MACRO {name}", f"  CLASS {site_class} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {um(boundary.w):.3f} BY {um(boundary.h):.3f} ;",
           "  SYMMETRY X Y ;"]
    for pname, p in pins.items():
        out += [f"  PIN {pname}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;", "    PORT"]
        for layer, b in p.rects:
            out += [f"      LAYER {layer} ;", f"        {_rect(b, boundary)}"]
        out += ["    END", f"  END {pname}"]
    if obs:
        out.append("  OBS")
        for layer, boxes in obs.items():
            out.append(f"    LAYER {layer} ;")
            for b in (boxes if isinstance(boxes, list) else [boxes]):
                out.append(f"      {_rect(b, boundary)}")
        out.append("  END")
    out += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)
