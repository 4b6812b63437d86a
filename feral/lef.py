"""The LEF abstract of a drawn cell, read from its GDS shapes.

Pins are the Metal1 pin shapes (8/2) under each label (8/25); every other
Metal1 shape is an obstruction. Directions and port order come from the
schematic, so the LEF, the CDL and the Verilog list ports alike.
"""

import gdstk

from feral import template as t
from feral.rules import LAYERS

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def _number(value):
    text = f"{t.snap(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rect(points):
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    if len(points) != 4 or len(set(map(lambda v: round(v, 6), xs))) != 2 \
            or len(set(map(lambda v: round(v, 6), ys))) != 2:
        return None
    return (min(xs), min(ys), max(xs), max(ys))


def _shape_lines(polygon, indent):
    box = _rect(polygon.points)
    if box is not None:
        return [f"{indent}RECT {' '.join(_number(v) for v in box)} ;"]
    coords = " ".join(f"{_number(x)} {_number(y)}" for x, y in polygon.points)
    return [f"{indent}POLYGON {coords} ;"]


def site_lef():
    """The SITE block of FeralSite."""
    return "\n".join([
        f"SITE {t.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {_number(t.SITE_WIDTH)} BY {_number(t.ROW_HEIGHT)} ;",
        f"END {t.SITE_NAME}",
        "",
    ])


def read_cell(gds_path, name):
    """The cell NAME of a GDS file."""
    try:
        library = gdstk.read_gds(str(gds_path))
    except OSError as error:
        raise LefError(f"{gds_path}: cannot read GDS ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LefError(f"{gds_path}: no cell {name}")
    return cells[name]


def macro_lef(gds_path, schematic):
    """The MACRO of one cell from its GDS file."""
    cell = read_cell(gds_path, schematic.name)
    try:
        return cell_macro(cell, schematic)
    except LefError as error:
        raise LefError(f"{gds_path}: {error}") from None


def cell_macro(cell, schematic):
    """The MACRO of one cell read from GDS; messages name the cell, not its file."""
    name = schematic.name

    def on(layer_name):
        gds_layer, datatype = LAYERS[layer_name]
        return [p for p in cell.polygons if p.layer == gds_layer and p.datatype == datatype]

    boundary = on("prBoundary")
    if len(boundary) != 1 or _rect(boundary[0].points) is None:
        raise LefError(f"{name} needs one prBoundary rectangle")
    x0, y0, width, height = _rect(boundary[0].points)
    if (x0, y0) != (0, 0):
        raise LefError(f"{name} outline does not start at the origin")

    text_layer, text_type = LAYERS["Metal1.text"]
    labels = [label for label in cell.labels
              if label.layer == text_layer and label.texttype == text_type]
    pin_shapes = on("Metal1.pin")
    pins = {}
    for polygon in pin_shapes:
        inside = [label.text for label in labels if polygon.contain(label.origin)]
        if len(set(inside)) != 1:
            raise LefError(f"{name} pin shape at {polygon.points[0]} "
                           f"holds labels {sorted(set(inside))}, not one")
        pins.setdefault(inside[0], []).append(polygon)
    for port in schematic.ports:
        if port not in pins:
            raise LefError(f"{name} has no Metal1 pin for port {port} of {schematic.source}")
    extra = sorted(set(pins) - set(schematic.ports))
    if extra:
        raise LefError(f"{name} has pins {extra} that {schematic.source} lacks")

    def outline(polygon):
        return tuple(sorted((round(x, 6), round(y, 6)) for x, y in polygon.points))

    pin_outlines = {outline(p) for p in pin_shapes}
    obstructions = [p for p in on("Metal1") if outline(p) not in pin_outlines]

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_number(width)} BY {_number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {t.SITE_NAME} ;",
    ]
    for port in schematic.ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {schematic.directions[port]} ;",
                  f"    USE {POWER.get(port, 'SIGNAL')} ;"]
        if port in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for polygon in sorted(pins[port], key=lambda p: tuple(p.bounding_box()[0])):
            lines += _shape_lines(polygon, "        ")
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for polygon in sorted(obstructions, key=lambda p: tuple(p.bounding_box()[0])):
            lines += _shape_lines(polygon, "      ")
        lines.append("  END")
    lines += [f"END {name}", ""]
    return "\n".join(lines)


def library_lef(macros, header):
    """A LEF file of several macros, with its header."""
    return "\n".join([header, "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                      *macros, "END LIBRARY", ""])
