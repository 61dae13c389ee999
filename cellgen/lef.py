# ----------------------------------------------------------------------------
# lef.py  LEF abstracts of the drawn cells
# ----------------------------------------------------------------------------

import klayout.db as kdb

from cellgen.netlist import SUPPLIES
from cellgen.template import SITE_NAME


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def merged_boxes(boxes):
    region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()
    parts = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            parts.append(piece.bbox())
    return sorted((p.left, p.bottom, p.right, p.top) for p in parts)


def site_lef(template):
    t = template
    return (f"SITE {SITE_NAME}\n"
            f"  CLASS CORE ;\n"
            f"  SYMMETRY Y ;\n"
            f"  SIZE {um(t.site)} BY {um(t.height)} ;\n"
            f"END {SITE_NAME}\n")


def cell_lef(drawing, template, ports, directions):
    t = template
    lines = [f"MACRO {drawing.name}",
             f"  CLASS {drawing.kind} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {drawing.name} 0 0 ;",
             f"  SIZE {um(drawing.width)} BY {um(t.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE_NAME} ;"]
    for port in ports:
        lines.append(f"  PIN {port}")
        if port in SUPPLIES:
            lines += ["    DIRECTION INOUT ;",
                      f"    USE {'POWER' if port == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[port]} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for x0, y0, x1, y1 in merged_boxes(drawing.metal[port]):
            lines.append(f"        RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
        lines += ["    END", f"  END {port}"]
    inner   = [b for net, boxes in drawing.metal.items() if net not in ports for b in boxes]
    blocked = [("Metal1", inner),
               ("Metal2", [b for boxes in drawing.metal2.values() for b in boxes]),
               ("Via1", drawing.layers.get("Via1", []))]
    if any(boxes for _, boxes in blocked):
        lines.append("  OBS")
        for layer, boxes in blocked:
            if not boxes:
                continue
            lines.append(f"    LAYER {layer} ;")
            for x0, y0, x1, y1 in merged_boxes(boxes):
                lines.append(f"      RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
        lines.append("  END")
    lines.append(f"END {drawing.name}")
    return "\n".join(lines) + "\n"


def lef_file(name, body):
    return (f"# {name}.lef  written by cellgen/build.py, copied to lef/ by make views\n"
            "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"{body}\nEND LIBRARY\n")
