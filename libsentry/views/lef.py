import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from libsentry import template as templates

METALS = ("Metal1", "Metal2")
LAYERS = ("Metal1", "Via1", "Metal2")
POWER = {"VDD": "POWER", "VSS": "GROUND"}
SIGNAL_DIRECTIONS = ("INPUT", "OUTPUT")


class LefError(ValueError):
    pass


class VerilogError(LefError):
    pass


def _um(value, dbu):
    nm = round(value * dbu * 1000)
    sign = "-" if nm < 0 else ""
    whole, fraction = divmod(abs(nm), 1000)
    if fraction:
        return f"{sign}{whole}.{fraction:03d}".rstrip("0")
    return f"{sign}{whole}" if whole else "0"


def _dbu(value, dbu):
    return round(value / dbu)


# verilog model

def _strip_comments(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)


def _declared_names(body, where):
    words = [w for w in re.split(r"[\s,]+", body.strip()) if w]
    if any("[" in w for w in words):
        raise VerilogError(f"{where}: bus ports are not supported")
    names = [w for w in words if w not in ("wire", "reg", "logic", "signed")]
    for name in names:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
            raise VerilogError(f"{where}: cannot parse port name {name!r}")
    if not names:
        raise VerilogError(f"{where}: declaration names no port")
    return names


def read_verilog(path, cell):
    path = Path(path)
    try:
        text = _strip_comments(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"cannot read Verilog model {path}: {error}") from None

    match = re.search(rf"\bmodule\s+{re.escape(cell)}\s*(\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise VerilogError(f"{path}: no module {cell}")
    header, body = match.group(2) or "", match.group(3)

    directions = {}
    order = []
    current = None
    for item in (part.strip() for part in header.split(",") if part.strip()):
        words = item.split(None, 1)
        if words[0] in ("input", "output", "inout"):
            if len(words) == 1:
                raise VerilogError(f"{path}: module {cell} header: cannot parse {item!r}")
            current = words[0].upper()
            item = words[1]
        for name in _declared_names(item, f"{path}: module {cell} header"):
            order.append(name)
            if current:
                directions[name] = current

    for statement in body.split(";"):
        words = statement.split(None, 1)
        if not words or words[0] not in ("input", "output", "inout"):
            continue
        if len(words) == 1:
            raise VerilogError(f"{path}: module {cell}: cannot parse {statement.strip()!r}")
        for name in _declared_names(words[1], f"{path}: module {cell}"):
            if name in directions:
                raise VerilogError(f"{path}: module {cell}: port {name} is declared twice")
            directions[name] = words[0].upper()

    for name in order:
        if name not in directions:
            raise VerilogError(f"{path}: module {cell}: port {name} has no direction")
    for name in directions:
        if name not in order:
            raise VerilogError(f"{path}: module {cell}: {name} is declared but not in the port list")
    return {name: directions[name] for name in order}


# geometry

# A polygon is written as its maximal rectangles, which may overlap. A slab decomposition
# would cut a supply stub at the rail edge, while the kit writes rail and full stub.
def _cover(polygon):
    if polygon.is_box():
        return [polygon.bbox()]
    if not polygon.is_rectilinear():
        raise LefError(f"polygon {polygon} is not Manhattan")

    slabs = [piece.bbox() for piece in polygon.decompose_trapezoids()]
    xs = sorted({x for box in slabs for x in (box.left, box.right)})
    ys = sorted({y for box in slabs for y in (box.bottom, box.top)})
    column = {x: i for i, x in enumerate(xs)}
    row = {y: j for j, y in enumerate(ys)}
    filled = [[False] * (len(ys) - 1) for _ in range(len(xs) - 1)]
    for box in slabs:
        for i in range(column[box.left], column[box.right]):
            for j in range(row[box.bottom], row[box.top]):
                filled[i][j] = True

    columns = len(filled)
    candidates = []
    for first in range(columns):
        common = list(filled[first])
        for last in range(first, columns):
            if last > first:
                common = [a and b for a, b in zip(common, filled[last])]
            if not any(common):
                break
            j = 0
            while j < len(common):
                if not common[j]:
                    j += 1
                    continue
                bottom = j
                while j < len(common) and common[j]:
                    j += 1
                rows = range(bottom, j)
                grows_left = first > 0 and all(filled[first - 1][k] for k in rows)
                grows_right = last + 1 < columns and all(filled[last + 1][k] for k in rows)
                if not (grows_left or grows_right):
                    candidates.append((first, bottom, last + 1, j))

    # drop the smallest rectangles first while the rest still cover them
    count = [[0] * (len(ys) - 1) for _ in range(columns)]
    for left, bottom, right, top in candidates:
        for i in range(left, right):
            for j in range(bottom, top):
                count[i][j] += 1

    def size(candidate):
        left, bottom, right, top = candidate
        box = (xs[left], ys[bottom], xs[right], ys[top])
        return ((box[2] - box[0]) * (box[3] - box[1]), box)

    kept = []
    for left, bottom, right, top in sorted(candidates, key=size):
        cells = [(i, j) for i in range(left, right) for j in range(bottom, top)]
        if all(count[i][j] > 1 for i, j in cells):
            for i, j in cells:
                count[i][j] -= 1
        else:
            kept.append(db.Box(xs[left], ys[bottom], xs[right], ys[top]))
    return kept


def _rectangles(polygons):
    boxes = [box for polygon in polygons for box in _cover(polygon)]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    # labels of subcells are not ports, so only the top cell is read
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            found.append((text.string, db.Point(0, 0) + text.trans.disp))
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


class _Nets:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


# macro

def _read_cell(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"cannot read GDS {gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"GDS {gds} has no cell {cell_name}")
    return layout, cell


def _boundary(layout, cell, template):
    layer = template.layer(template.get("boundary.layer"))
    polygons = list(_region(layout, cell, layer).each())
    name = f"{template.get('boundary.layer')} ({layer[0]}/{layer[1]})"
    if not polygons:
        raise LefError(f"cell {cell.name} has no {name} shape")
    if len(polygons) > 1 or not polygons[0].is_box():
        raise LefError(f"cell {cell.name}: {name} must be exactly one rectangle")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell.name}: {name} starts at ({_um(box.left, layout.dbu)}, "
                       f"{_um(box.bottom, layout.dbu)}), it must start at (0, 0)")
    return box.right, box.top


def _check_rails(layout, template, kind, width, metal, pieces, nets, ports):
    dbu = layout.dbu
    layer = template.get("rails.layer")
    if layer not in METALS:
        raise LefError(f"rails on {layer} are not supported")
    half = _dbu(template.get("rails.width") / 2, dbu)
    band = _dbu(template.get("spacing.metal1"), dbu)

    for net in POWER:
        on_rail = set()
        for y_um in template.get(f"rails.{kind}.{net}"):
            y = _dbu(y_um, dbu)
            where = f"{net} rail at y = {_um(y, dbu)}"
            rail = db.Box(0, y - half, width, y + half)
            if not (db.Region(rail) - metal[layer]).is_empty():
                raise LefError(f"{where}: {layer} does not cover {_um(rail.left, dbu)} {_um(rail.bottom, dbu)} "
                               f"{_um(rail.right, dbu)} {_um(rail.top, dbu)} "
                               f"(rails are {template.get('rails.width')} wide over the full cell width)")

            # the rail must end exactly at both cell edges so abutted rails match
            for edge, x in ((0, 0), (width, width - 1)):
                strip = db.Region(db.Box(x, y - half - band, x + 1, y + half + band))
                crossing = list((metal[layer] & strip).merged().each())
                span = [(p.bbox().bottom, p.bbox().top) for p in crossing]
                if span != [(y - half, y + half)]:
                    seen = ", ".join(f"{_um(b, dbu)} to {_um(t, dbu)}" for b, t in span)
                    raise LefError(f"{where}: {layer} at x = {_um(edge, dbu)} spans y = {seen}, "
                                   f"expected {_um(y - half, dbu)} to {_um(y + half, dbu)}")

            node = next(k for k, (name, polygon) in enumerate(pieces)
                        if name == layer and polygon.inside(rail.center()))
            owner = [port for port, roots in ports.items() if nets.find(node) in roots]
            if owner != [net]:
                label = owner[0] if owner else "no port"
                raise LefError(f"{where} is on {label}, expected {net}")
            on_rail.add(nets.find(node))

        for root, where in ports[net].items():
            if root not in on_rail:
                raise LefError(f"{where} is on a shape that no {net} rail connects to")


def macro(gds, cell_name, template, directions):
    if not isinstance(template, templates.Template):
        template = templates.default() if template is None else templates.load(template)
    for name, direction in directions.items():
        if name in POWER:
            if direction.upper() != "INOUT":
                raise LefError(f"port {name} is a supply and must be inout, not {direction}")
        elif direction.upper() not in SIGNAL_DIRECTIONS:
            raise LefError(f"port {name}: direction {direction} is not INPUT or OUTPUT")
    signals = {name: d.upper() for name, d in directions.items() if name not in POWER}
    expected = set(signals) | set(POWER)

    layout, cell = _read_cell(gds, cell_name)
    dbu = layout.dbu
    width, height = _boundary(layout, cell, template)

    # site
    try:
        kind = template.kind_of(round(height * dbu, 6))
    except templates.TemplateError:
        raise LefError(f"cell {cell_name} is {_um(height, dbu)} high, expected "
                       f"{template.height('single')} (single) or {template.height('double')} (double)") from None
    site_width = _dbu(template.get(f"sites.{kind}.width"), dbu)
    if width <= 0 or width % site_width:
        raise LefError(f"cell {cell_name} is {_um(width, dbu)} wide, "
                       f"not a multiple of the site width {template.get(f'sites.{kind}.width')}")

    # connectivity
    metal = {}
    pins = {}
    for name in METALS:
        pins[name] = _region(layout, cell, template.layer(f"{name}.pin"))
        metal[name] = (_region(layout, cell, template.layer(name)) + pins[name]).merged()
    pieces = [(name, polygon) for name in METALS for polygon in metal[name].each()]
    cuts = list(_region(layout, cell, template.layer("Via1")).merged().each())
    nets = _Nets(len(pieces) + len(cuts))
    for index, via in enumerate(cuts, start=len(pieces)):
        cut = db.Region(via)
        for node, (_, polygon) in enumerate(pieces):
            if not (db.Region(polygon) & cut).is_empty():
                nets.join(index, node)
    pieces += [("Via1", via) for via in cuts]

    # port labels
    ports = {}
    for name in METALS:
        pin_polygons = list(pins[name].each())
        for label, point in _texts(layout, cell, template.layer(f"{name}.text")):
            where = f"label {label} at ({_um(point.x, dbu)}, {_um(point.y, dbu)}) on {name}.text"
            if not any(polygon.inside(point) for polygon in pin_polygons):
                if label in expected:
                    raise LefError(f"port {label}: {where} lies on no {name}.pin shape")
                if not any(polygon.inside(point) for polygon in metal[name].each()):
                    raise LefError(f"{where} lies on no {name} shape")
                continue
            node = next(k for k, (layer, polygon) in enumerate(pieces)
                        if layer == name and polygon.inside(point))
            root = nets.find(node)

            # a double-height cell has two VSS rails that join only by abutment
            if label in ports and (label not in POWER or root in ports[label]):
                raise LefError(f"port {label} is labelled twice, {where} is the second label")
            for other, roots in ports.items():
                if other != label and root in roots:
                    raise LefError(f"ports {other} and {label} are on one net")
            ports.setdefault(label, {})[root] = where

    missing = sorted(expected - set(ports))
    if missing:
        raise LefError(f"port {', '.join(missing)} of {cell_name} has no labelled pin shape in the GDS")
    extra = sorted(set(ports) - expected)
    if extra:
        raise LefError(f"pin {', '.join(extra)} in the GDS is not a port of the cell model")

    _check_rails(layout, template, kind, width, metal, pieces, nets, ports)

    # text
    def geometry(nodes, indent):
        lines = []
        for name in LAYERS:
            rects = _rectangles(pieces[k][1] for k in nodes if pieces[k][0] == name)
            if rects:
                lines.append(f"{indent}LAYER {name} ;")
                lines += [f"{indent}  RECT {' '.join(_um(v, dbu) for v in rect)} ;" for rect in rects]
        return lines

    lines = [
        f"# written by libsentry.views.lef from {Path(gds).name}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(width, dbu)} BY {_um(height, dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.get(f'sites.{kind}.name')} ;",
    ]
    used = set()
    # pins in the port order of the model, which is also the schematic's
    for port in list(signals) + list(POWER):
        lines.append(f"  PIN {port}")
        if port in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[port]} ;", "    SHAPE ABUTMENT ;",
                      f'    NETEXPR "{port} {port}!" ;']
        else:
            lines += [f"    DIRECTION {signals[port]} ;", "    USE SIGNAL ;"]
        blocks = []
        for root in ports[port]:
            nodes = [k for k in range(len(pieces)) if nets.find(k) == root]
            used.update(nodes)
            blocks.append(geometry(nodes, "      "))
        for block in sorted(blocks):
            lines += ["    PORT", *block, "    END"]
        lines.append(f"  END {port}")
    obstruction = geometry([k for k in range(len(pieces)) if k not in used], "    ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell, template, directions, out):
    out = Path(out)
    try:
        text = macro(gds, cell, template, directions)
    except Exception:
        # never leave an older LEF behind that a comparison could take as current
        out.unlink(missing_ok=True)
        raise
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m libsentry.views.lef",
                                     description="Write the LEF macro of one cell from its GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--template")
    args = parser.parse_args(argv)

    try:
        template = templates.default() if args.template is None else templates.load(args.template)
        directions = read_verilog(args.verilog, args.cell)
        write_lef(args.gds, args.cell, template, directions, args.out)
    except (LefError, templates.TemplateError) as error:
        Path(args.out).unlink(missing_ok=True)
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
