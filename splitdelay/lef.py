# ==============================================================================
# lef.py
# LEF abstracts of the row cells from their GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from splitdelay import netlist
from splitdelay import spec as spec_module
from splitdelay.layout import tech

CELLS      = netlist.CELLS
LIBRARY    = "splitdelay"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES   = {"VDD": "POWER", "VSS": "GROUND"}
RAIL_EDGE  = {"VSS": "bottom", "VDD": "top"}


class LefError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schematic ports
# ------------------------------------------------------------------------------

def subckt_ports(path, cell):
    """Ports of the cell's .subckt line, in order."""
    path = Path(path)
    try:
        subckts = [line.split()[:2] for line in netlist.read_lines(path)
                   if line.split()[0].lower() == ".subckt"]
        if not subckts or subckts[0][1:] != [cell]:
            raise LefError(f"{path}: the first .subckt is not {cell}")
        ports = netlist.ports(path)
    except netlist.NetlistError as error:
        raise LefError(str(error)) from None
    if not ports:
        raise LefError(f"{path}: .subckt {cell} has no ports")
    doubled = sorted({port for port in ports if ports.count(port) > 1})
    if doubled:
        raise LefError(f"{path}: .subckt {cell} lists {', '.join(doubled)} twice")
    return ports


def pin_directions(path, ports):
    """{port: LEF direction} from the *.PININFO lines; empty when there are none."""
    directions = {}
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if not words or words[0].upper() != "*.PININFO":
            continue
        for word in words[1:]:
            name, _, code = word.rpartition(":")
            if not name or code.upper() not in DIRECTIONS:
                raise LefError(f"{path}: malformed *.PININFO entry {word!r}")
            if name not in ports:
                raise LefError(f"{path}: *.PININFO names {name}, which is no port")
            directions[name] = DIRECTIONS[code.upper()]
    return directions


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Drawing:
    """The metal, pin shapes and labels of one cell's GDS, flattened."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise LefError(f"no layout {path}")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"{path}: cannot read GDS ({error})") from None
        if abs(self.layout.dbu - tech.DBU) > 1e-12:
            raise LefError(f"{path}: database unit {self.layout.dbu:g} um, expected {tech.DBU:g}")
        tops = [top.name for top in self.layout.top_cells()]
        if tops != [cell]:
            raise LefError(f"{path}: top cells {tops or 'none'}, expected just {cell}")
        self.cell = self.layout.cell(cell)

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return [(text.string, db.Point(text.x, text.y))
                for text in db.Texts(self.cell.begin_shapes_rec(index)).each()]


def boundary(drawing, site_width, site_height):
    """Width and height of the PR boundary, in database units."""
    region = drawing.region(tech.PR_BOUNDARY)
    if region.is_empty():
        raise LefError(f"{drawing.path}: no PR boundary on {tech.PR_BOUNDARY[0]}/{tech.PR_BOUNDARY[1]}")
    if region.count() != 1 or not next(region.each()).is_box():
        raise LefError(f"{drawing.path}: the PR boundary is not one box")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{drawing.path}: the PR boundary starts at {show(box.left)} {show(box.bottom)}, not 0 0")

    site_x, site_y = units(site_width), units(site_height)
    if box.width() % site_x:
        raise LefError(f"{drawing.path}: width {show(box.width())} is not a whole number "
                       f"of {show(site_x)} um sites")
    if box.height() != site_y:
        raise LefError(f"{drawing.path}: height {show(box.height())} is not the site's {show(site_y)} um")
    return box


# ------------------------------------------------------------------------------
# Pins and obstructions
# ------------------------------------------------------------------------------

def pin_shapes(drawing, ports):
    """{net: {metal: Region}} of the labelled pin shapes."""
    found = {}
    for metal, (drawn_spec, pin_spec, text_spec) in tech.METALS.items():
        drawn, pins = drawing.region(drawn_spec), drawing.region(pin_spec)
        owners = {}
        for net, point in drawing.labels(text_spec):
            where = f"{net} on {metal} at {show(point.x)} {show(point.y)}"
            if net not in ports:
                raise LefError(f"{drawing.path}: the label {where} names no port")
            hits = [polygon for polygon in pins.each() if polygon.inside(point)]
            if not hits:
                raise LefError(f"{drawing.path}: the label {where} sits on no pin shape")
            for polygon in hits:
                key = str(polygon)
                if owners.get(key, net) != net:
                    raise LefError(f"{drawing.path}: one {metal} pin shape carries {owners[key]} and {net}")
                owners[key] = net
                found.setdefault(net, {}).setdefault(metal, db.Region()).insert(polygon)

        # An unlabelled pin or one off its metal would give a LEF that lies
        # about the layout, so refuse both here.
        for polygon in pins.each():
            if str(polygon) not in owners:
                box = polygon.bbox()
                raise LefError(f"{drawing.path}: the {metal} pin shape at {show(box.left)} {show(box.bottom)} has no label")
        bare = pins - drawn
        if not bare.is_empty():
            box = bare.bbox()
            raise LefError(f"{drawing.path}: the {metal} pin shape at {show(box.left)} {show(box.bottom)} "
                           f"is not on drawn {metal}")

    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"{drawing.path}: no labelled pin shape for {', '.join(missing)}")
    return found


def check_rails(drawing, shapes, box):
    for net, edge in RAIL_EDGE.items():
        if net not in shapes:
            continue
        y = box.bottom if edge == "bottom" else box.top
        rails = [rail for rail in shapes[net].get("Metal1", db.Region()).each()
                 if rail.is_box() and rail.bbox().left <= box.left and rail.bbox().right >= box.right
                 and rail.bbox().center().y == y]
        if not rails:
            raise LefError(f"{drawing.path}: no Metal1 {net} pin spans the width centred on y = {show(y)}")


def obstructions(drawing, shapes):
    """{metal: Region} of the drawn metal outside every pin."""
    found = {}
    for metal, (drawn_spec, _, _) in tech.METALS.items():
        pins = db.Region()
        for layers in shapes.values():
            pins += layers.get(metal, db.Region())
        rest = (drawing.region(drawn_spec) - pins).merged()
        if not rest.is_empty():
            found[metal] = rest
    return found


# ------------------------------------------------------------------------------
# LEF text
# ------------------------------------------------------------------------------

def units(value):
    return round(value / tech.DBU)


def show(value):
    return f"{value * tech.DBU:.3f}"


def pieces(region):
    """Rectangles and convex polygons covering the region, bottom to top."""
    found = []
    for polygon in region.merged().each():
        found += polygon.decompose_convex(db.Polygon.PO_any)
    return sorted(found, key=lambda piece: (piece.bbox().bottom, piece.bbox().left,
                                            piece.bbox().top, piece.bbox().right))


def geometry(layers, indent):
    lines = []
    for metal in tech.METALS:
        if metal not in layers:
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        for piece in pieces(layers[metal]):
            if piece.is_box():
                box = piece.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}  RECT {' '.join(show(value) for value in corners)} ;")
            else:
                points = " ".join(f"{show(point.x)} {show(point.y)}" for point in piece.each_point_hull())
                lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def header(source):
    return [f"# Written by splitdelay.lef from {source}; do not edit",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            ""]


def document(source, *blocks):
    lines = header(source)
    for block in blocks:
        lines += [*block, ""]
    return "\n".join(lines + ["END LIBRARY"]) + "\n"


def site_block(template):
    name = template["site_name"]
    return [
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template['site_width']:.3f} BY {template['height']:.3f} ;",
        f"END {name}",
    ]


def site_text(template, source):
    return document(source, site_block(template))


def library_text(template, source, blocks):
    """The site, then every cell's MACRO in name order."""
    return document(source, site_block(template), *(blocks[cell] for cell in sorted(blocks)))


def macro_text(cell, gds, spice, template):
    return document(gds, macro_block(cell, gds, spice, template))


def macro_block(cell, gds, spice, template):
    drawing = Drawing(gds, cell)
    box = boundary(drawing, template["site_width"], template["height"])
    ports = subckt_ports(spice, cell)
    directions = pin_directions(spice, ports)
    shapes = pin_shapes(drawing, ports)
    check_rails(drawing, shapes, box)

    lines = [
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {show(box.width())} BY {show(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template['site_name']} ;",
    ]

    for port in ports:
        lines.append(f"  PIN {port}")
        if port in directions:
            lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", *geometry(shapes[port], "      "), "    END", f"  END {port}"]

    blocked = obstructions(drawing, shapes)
    if blocked:
        lines += ["  OBS", *geometry(blocked, "    "), "  END"]

    return lines + [f"END {cell}"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(cell, gds_dir, netlist_dir, out_dir, template):
    gds = Path(gds_dir) / f"{cell}.gds"
    spice = Path(netlist_dir) / f"{cell}.spice"
    target = Path(out_dir) / f"{cell}.lef"

    # Drop the old abstract first, so that a failed run leaves none to be used.
    target.unlink(missing_ok=True)
    block = macro_block(cell, gds, spice, template)
    target.write_text(document(gds, block))
    return target, block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m splitdelay.lef",
                                     description="Write LEF abstracts of the row cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL", default=list(CELLS))
    parser.add_argument("--spec", default=spec_module.DEFAULT_PATH)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)

    try:
        template = spec_module.load(args.spec).template
    except spec_module.SpecError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    site = out / f"{template['site_name']}.lef"
    site.write_text(site_text(template, args.spec))
    print(site)

    library = out / f"{LIBRARY}.lef"
    library.unlink(missing_ok=True)

    # Write every cell that can be written before reporting the failures.
    blocks = {}
    failed = 0
    for cell in args.cells:
        try:
            target, blocks[cell] = write(cell, args.gds, args.netlists, out, template)
            print(target)
        except LefError as error:
            print(f"lef: {cell}: {error}", file=sys.stderr)
            failed += 1

    # A library missing a cell would hide it from the flow, so write none then.
    if failed:
        print(f"lef: {library} not written, as {failed} of the cells failed", file=sys.stderr)
        return 1
    library.write_text(library_text(template, f"{args.spec} and {args.gds}", blocks))
    print(library)
    return 0


if __name__ == "__main__":
    sys.exit(main())
