import importlib.util
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import yaml

from libsentry import ROOT, qa
from libsentry.layout import Cell
from libsentry.views import lef

HERE = Path(__file__).resolve().parent
TEMPLATE = ROOT / "template" / "sg13g2_sentry.yaml"
DBU = 0.001
GRID = 0.005

CASE_KEYS = {"about", "base", "expect", "edits", "lef", "gds", "template"}
LEF_SOURCES = ("base", "edited", "none", "missing")
GDS_MODES = ("written", "missing", "truncated", "empty")
SIDES = ("left", "bottom", "right", "top")

# keys that each edit needs besides its selection
OPERATIONS = {
    "move": {"by"},
    "edge": {"side", "to"},
    "delete": set(),
    "add": set(),
    "rename": {"to"},
}


class CaseError(ValueError):
    pass


# base cells

def library_cell(name):
    folder = ROOT / "cells" / name
    spec = importlib.util.spec_from_file_location(name, folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build(), lef.read_verilog(folder / f"{name}.v", name)


def double_cell():
    cell = Cell("case_double_1", sites=6, height="double")
    # the pin is exactly one Via1 landing, 0.21 by 0.29
    cell.pin("A", 0.855, 1.535, 1.065, 1.825, at=(0.96, 1.68))
    return cell, {"A": "INPUT"}


BASES = {
    "sentry_celem2_1": lambda: library_cell("sentry_celem2_1"),
    "sentry_schmitt_1": lambda: library_cell("sentry_schmitt_1"),
    "case_double_1": double_cell,
}


# case files

@dataclass
class Case:
    path: str
    about: str
    base: str
    expect: str
    edits: list
    lef: dict
    gds: str
    template: dict | None

    @property
    def name(self):
        stem = self.path.removesuffix(".yaml").lower()
        return "case_" + re.sub(r"[^a-z0-9]+", "_", stem).strip("_")

    @property
    def alone(self):
        # a case that is meant to stop the deck, or brings its own inputs, gets a run of its own
        return (self.expect == "error" or self.gds != "written" or self.template is not None
                or self.lef.get("from", "base") in ("none", "missing"))


def case_files():
    return sorted(HERE.glob("TPL.*/*.yaml"))


def load_case(path):
    path = Path(path)
    where = path.relative_to(HERE).as_posix()
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise CaseError(f"{where}: not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise CaseError(f"{where}: holds no mapping")
    unknown = set(data) - CASE_KEYS
    if unknown:
        raise CaseError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("about", "base", "expect"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise CaseError(f"{where}: {key} is missing")
    if data["base"] not in BASES:
        raise CaseError(f"{where}: base {data['base']} is none of {', '.join(BASES)}")

    folder = path.parent.name
    allowed = ("clean", "error") if folder == "TPL.input" else ("clean", folder)
    if folder != "TPL.input" and folder not in qa.RULES:
        raise CaseError(f"{where}: folder {folder} names no rule")
    if data["expect"] not in allowed:
        raise CaseError(f"{where}: expect {data['expect']} does not belong in {folder}")

    edits = data.get("edits") or []
    if not isinstance(edits, list):
        raise CaseError(f"{where}: edits is not a list")
    for number, edit in enumerate(edits, 1):
        if not (isinstance(edit, dict) and len(edit) == 1 and next(iter(edit)) in OPERATIONS
                and isinstance(next(iter(edit.values())), dict)):
            raise CaseError(f"{where}: edit {number} is not one of {', '.join(OPERATIONS)} with its keys")

    lef_spec = data.get("lef") or {}
    if not isinstance(lef_spec, dict) or set(lef_spec) - {"from", "replace", "directions"}:
        raise CaseError(f"{where}: lef takes only from, replace and directions")
    if lef_spec.get("from", "base") not in LEF_SOURCES:
        raise CaseError(f"{where}: lef from is none of {', '.join(LEF_SOURCES)}")
    if "directions" in lef_spec and lef_spec.get("from") != "edited":
        raise CaseError(f"{where}: lef directions apply only to a LEF written from the edited GDS")
    for pair in lef_spec.get("replace", []):
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(s, str) for s in pair) and pair[0]):
            raise CaseError(f"{where}: a lef replacement is not a pair of strings")

    gds = data.get("gds", "written")
    if gds not in GDS_MODES:
        raise CaseError(f"{where}: gds is none of {', '.join(GDS_MODES)}")
    template = data.get("template")
    if template is not None and (not isinstance(template, dict) or set(template) - {"delete", "set"}):
        raise CaseError(f"{where}: template takes only delete and set")

    return Case(where, data["about"].strip(), data["base"], data["expect"], edits, lef_spec, gds, template)


# edits on the layout

def _dbu(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise CaseError(f"{what} {value!r} is not a number")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise CaseError(f"{what} {value} is off the {GRID} um grid")
    return round(value / DBU)


def _pair(value, what):
    if not (isinstance(value, list) and len(value) == 2):
        raise CaseError(f"{what} is not an x, y pair")
    return _dbu(value[0], what), _dbu(value[1], what)


def _box(value, what):
    if not (isinstance(value, list) and len(value) == 4):
        raise CaseError(f"{what} is not a left, bottom, right, top box")
    left, bottom, right, top = (_dbu(v, what) for v in value)
    if right <= left or top <= bottom:
        raise CaseError(f"{what} {value} is empty")
    return db.Box(left, bottom, right, top)


def _layers(cell, spec):
    if isinstance(spec, str):
        names = [spec]
    elif isinstance(spec, list) and len(spec) == 2 and all(isinstance(v, int) for v in spec):
        # a layer and datatype pair reaches layers that the template does not name
        return [cell.layout.layer(*spec)]
    elif isinstance(spec, list) and spec and all(isinstance(v, str) for v in spec):
        names = spec
    else:
        raise CaseError(f"layer {spec!r} is not a name, a list of names or a layer and datatype pair")
    indexes = []
    for name in names:
        try:
            indexes.append(cell.layer(name))
        except KeyError:
            raise CaseError(f"the template names no layer {name}") from None
    return indexes


def _check_keys(spec, required, optional):
    missing = required - set(spec)
    if missing:
        raise CaseError(f"needs {', '.join(sorted(missing))}")
    unknown = set(spec) - required - optional
    if unknown:
        raise CaseError(f"does not take {', '.join(sorted(unknown))}")


def _select(cell, spec, required):
    if "text" in spec:
        _check_keys(spec, {"text"} | required, {"at", "layer"})
        point = _pair(spec["at"], "at") if "at" in spec else None
        found = []
        for index in _layers(cell, spec.get("layer", "Metal1.text")):
            shapes = cell.top.shapes(index)
            for shape in shapes.each():
                if not shape.is_text() or shape.text_string != spec["text"]:
                    continue
                where = shape.text.trans.disp
                if point is None or (where.x, where.y) == point:
                    found.append((shapes, shape))
        if not found:
            raise CaseError(f"selects no text {spec['text']}")
        return found

    if ("at" in spec) == ("inside" in spec):
        raise CaseError("selects shapes by exactly one of at and inside")
    _check_keys(spec, {"layer"} | required, {"at", "inside"})
    if "at" in spec:
        point = db.Point(*_pair(spec["at"], "at"))
        chosen = lambda box: box.contains(point)
    else:
        area = _box(spec["inside"], "inside")
        chosen = lambda box: box.inside(area)
    found = []
    for index in _layers(cell, spec["layer"]):
        shapes = cell.top.shapes(index)
        found += [(shapes, shape) for shape in shapes.each() if not shape.is_text() and chosen(shape.bbox())]
    if not found:
        raise CaseError(f"selects no shape on {spec['layer']}")
    return found


def apply(cell, edit):
    (operation, spec), = edit.items()
    required = OPERATIONS[operation]

    if operation == "add":
        if "text" in spec:
            _check_keys(spec, {"text", "at"}, {"layer"})
            x, y = _pair(spec["at"], "at")
            text = db.Text(spec["text"], db.Trans(x, y))
            text.size = round(0.2 / DBU)
            for index in _layers(cell, spec.get("layer", "Metal1.text")):
                cell.top.shapes(index).insert(text)
        else:
            _check_keys(spec, {"layer", "box"}, set())
            box = _box(spec["box"], "box")
            for index in _layers(cell, spec["layer"]):
                cell.top.shapes(index).insert(box)
        return

    if operation == "rename" and "text" not in spec:
        raise CaseError("rename takes a text")
    if operation == "edge" and "text" in spec:
        raise CaseError("edge takes shapes, not a text")
    targets = _select(cell, spec, required)

    if operation == "move":
        dx, dy = _pair(spec["by"], "by")
        for _, shape in targets:
            shape.transform(db.Trans(dx, dy))
    elif operation == "edge":
        if spec["side"] not in SIDES:
            raise CaseError(f"side {spec['side']} is none of {', '.join(SIDES)}")
        to = _dbu(spec["to"], "to")
        for _, shape in targets:
            if not shape.is_box():
                raise CaseError("edge moves an edge of a box only")
            box = shape.box
            setattr(box, spec["side"], to)
            if box.right <= box.left or box.top <= box.bottom:
                raise CaseError(f"edge {spec['side']} to {spec['to']} leaves an empty box")
            shape.box = box
    elif operation == "delete":
        for shapes, shape in targets:
            shapes.erase(shape)
    elif operation == "rename":
        for _, shape in targets:
            shape.text_string = spec["to"]


# LEF and template text

def _replace(text, pairs):
    for old, _ in pairs:
        if old not in text:
            raise CaseError(f"lef replacement finds no {old!r}")
    # all pairs at once, so that two pairs can swap strings
    table = dict(pairs)
    pattern = "|".join(re.escape(old) for old in sorted(table, key=len, reverse=True))
    return re.sub(pattern, lambda match: table[match.group(0)], text) if table else text


MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\n", re.S | re.M)


def _template(spec, out):
    data = yaml.safe_load(TEMPLATE.read_text())

    def parent(key):
        node = data
        *path, last = key.split(".")
        for part in path:
            if not isinstance(node, dict) or part not in node:
                raise CaseError(f"template has no key {key}")
            node = node[part]
        if not isinstance(node, dict):
            raise CaseError(f"template has no key {key}")
        return node, last

    for key in spec.get("delete", []):
        node, last = parent(key)
        if last not in node:
            raise CaseError(f"template has no key {key}")
        del node[last]
    for key, value in (spec.get("set") or {}).items():
        node, last = parent(key)
        node[last] = value
    out.write_text(yaml.safe_dump(data, sort_keys=False))
    return out


# building a case

@dataclass
class Built:
    case: Case
    gds: Path
    lef: Path
    template: Path


def build(case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, directions = BASES[case.base]()
    base = cell.top.name
    text = lef.macro(cell.write(folder / "base.gds"), base, None, directions)

    for number, edit in enumerate(case.edits, 1):
        try:
            apply(cell, edit)
        except CaseError as error:
            raise CaseError(f"edit {number} ({next(iter(edit))}): {error}") from None

    source = case.lef.get("from", "base")
    if source == "edited":
        directions = dict(directions, **case.lef.get("directions", {}))
        text = lef.macro(cell.write(folder / "edited.gds"), base, None, directions)
    elif source == "none":
        text = MACRO.sub("", text)
    text = _replace(text, case.lef.get("replace", []))
    text = re.sub(rf"^(\s*(?:MACRO|FOREIGN|END)) {re.escape(base)}\b", rf"\1 {case.name}", text, flags=re.M)
    cell.top.name = case.name

    gds = folder / f"{case.name}.gds"
    if case.gds == "written":
        cell.write(gds)
    elif case.gds == "truncated":
        data = cell.write(gds).read_bytes()
        gds.write_bytes(data[: len(data) // 2])
    elif case.gds == "empty":
        empty = db.Layout()
        empty.dbu = DBU
        empty.write(str(gds))

    out = folder / f"{case.name}.lef"
    if source != "missing":
        out.write_text(text)

    template = TEMPLATE
    if case.template is not None:
        template = _template(case.template, folder / "template.yaml")
    return Built(case, gds, out, template)


def merge(built, folder):
    """One GDS and one LEF holding the cells of many cases."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    macros = []
    for item in built:
        if layout.has_cell(item.case.name):
            raise CaseError(f"{item.case.path}: another case already makes cell {item.case.name}")
        layout.read(str(item.gds))
        found = [match.group(0) for match in MACRO.finditer(item.lef.read_text())]
        if [MACRO.match(block).group(1) for block in found] != [item.case.name]:
            raise CaseError(f"{item.case.path}: the LEF does not hold exactly MACRO {item.case.name}")
        macros += found
    gds = folder / "cases.gds"
    layout.write(str(gds))
    out = folder / "cases.lef"
    out.write_text('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' + "\n".join(macros)
                   + "\nEND LIBRARY\n")
    return gds, out
