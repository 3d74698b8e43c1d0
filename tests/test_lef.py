import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from libsentry import ROOT, template
from libsentry.views import lef

TEMPLATE = template.default()
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}
CELL = "sentry_probe"

PROBE_LEF = """\
# written by libsentry.views.lef from sentry_probe.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sentry_probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sentry_probe 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.5 0.62 1.85 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 0.6 1.74 3.1 ;
      LAYER Via1 ;
        RECT 1.525 2.8 1.715 2.99 ;
      LAYER Metal2 ;
        RECT 1.52 2.75 1.72 3.04 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.3 2.2 0.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.6 1.06 3.1 ;
      RECT 0.8 2.84 1.3 3.1 ;
    LAYER Metal2 ;
      RECT 0.86 1.4 1.06 2.4 ;
  END
END sentry_probe

END LIBRARY
"""


def nm(value):
    return round(value * 1000)


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*TEMPLATE.layer(layer)))
        shapes.insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEMPLATE.layer(layer))).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def probe(path, height=3.78, vss=(-0.22, 0.22), boundary=True, a_pin=True, boxes=(), labels=()):
    sketch = Sketch()
    width = 1.92
    if boundary:
        sketch.box("prBoundary", 0, 0, width, height)

    # rails with a supply stub
    for layer in ("Metal1", "Metal1.pin"):
        sketch.box(layer, 0, vss[0], width, vss[1])
        sketch.box(layer, 0, height - 0.22, width, height + 0.22)
    sketch.box("Metal1", 0.3, 2.2, 0.56, height - 0.22)
    sketch.label("Metal1.text", "VSS", 0.96, 0)
    sketch.label("Metal1.text", "VDD", 0.96, height)

    # input A
    sketch.box("Metal1", 0.3, 1.5, 0.62, 1.85)
    if a_pin:
        sketch.box("Metal1.pin", 0.3, 1.5, 0.62, 1.85)
    sketch.label("Metal1.text", "A", 0.46, 1.675)

    # output Y, up to Metal2 through Via1
    sketch.box("Metal1", 1.5, 0.6, 1.74, 3.1)
    sketch.box("Metal1.pin", 1.5, 1.5, 1.74, 2.0)
    sketch.label("Metal1.text", "Y", 1.62, 1.75)
    sketch.box("Via1", 1.525, 2.8, 1.715, 2.99)
    sketch.box("Metal2", 1.52, 2.75, 1.72, 3.04)

    # storage node X, with Metal2 above it and no via
    sketch.box("Metal1", 0.8, 0.6, 1.06, 3.1)
    sketch.box("Metal1", 0.8, 2.84, 1.3, 3.1)
    sketch.label("Metal1.text", "X", 0.93, 1.8)
    sketch.box("Metal2", 0.86, 1.4, 1.06, 2.4)

    for layer, *edges in boxes:
        sketch.box(layer, *edges)
    for layer, text, x, y in labels:
        sketch.label(layer, text, x, y)
    return sketch.write(path)


def parse_macro(text, name):
    block = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.S | re.M)
    assert block, f"no MACRO {name}"
    found = {"pins": {}, "obs": None}
    target = layer = None
    for line in block.group(1).splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            found["size"] = (words[1], words[3])
        elif words[0] == "SITE":
            found["site"] = words[1]
        elif words[0] == "PIN":
            target = found["pins"][words[1]] = {"rects": set()}
        elif words[0] == "OBS":
            target = found["obs"] = {"rects": set()}
        elif words[0] in ("DIRECTION", "USE"):
            target[words[0]] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            target["rects"].add((layer, *(nm(float(v)) for v in words[1:5])))
    return found


def test_probe_cell(tmp_path):
    gds = probe(tmp_path / f"{CELL}.gds")
    out = lef.write_lef(gds, CELL, TEMPLATE, DIRECTIONS, tmp_path / "lef" / f"{CELL}.lef")
    text = out.read_text()
    assert text == PROBE_LEF

    macro = parse_macro(text, CELL)
    assert macro["size"] == ("1.92", "3.78")
    assert macro["site"] == TEMPLATE.get("sites.single.name")
    assert set(macro["pins"]) == {"A", "Y", "VDD", "VSS"}
    assert macro["pins"]["A"]["DIRECTION"] == "INPUT"
    assert macro["pins"]["Y"]["DIRECTION"] == "OUTPUT"
    assert ("Metal2", 1520, 2750, 1720, 3040) in macro["pins"]["Y"]["rects"]
    assert ("Metal1", 800, 600, 1060, 3100) in macro["obs"]["rects"]
    assert not re.search(r"\bX\b", text.replace("SYMMETRY X Y", ""))

    # same input, same bytes
    again = lef.write_lef(gds, CELL, TEMPLATE, DIRECTIONS, tmp_path / "again.lef")
    assert again.read_bytes() == out.read_bytes()


def test_double_height(tmp_path):
    sketch = Sketch()
    sketch.box("prBoundary", 0, 0, 0.96, 7.56)
    for y, net in ((0, "VSS"), (3.78, "VDD"), (7.56, "VSS")):
        for layer in ("Metal1", "Metal1.pin"):
            sketch.box(layer, 0, y - 0.22, 0.96, y + 0.22)
        sketch.label("Metal1.text", net, 0.48, y)
    for name, bottom in (("A", 1.5), ("Y", 5.3)):
        for layer in ("Metal1", "Metal1.pin"):
            sketch.box(layer, 0.2, bottom, 0.45, bottom + 0.5)
        sketch.label("Metal1.text", name, 0.325, bottom + 0.25)
    text = lef.macro(sketch.write(tmp_path / f"{CELL}.gds"), CELL, TEMPLATE, DIRECTIONS)

    macro = parse_macro(text, CELL)
    assert macro["size"] == ("0.96", "7.56")
    assert macro["site"] == TEMPLATE.get("sites.double.name")
    assert macro["pins"]["VSS"]["rects"] == {("Metal1", 0, -220, 960, 220), ("Metal1", 0, 7340, 960, 7780)}
    assert re.search(r"PIN VSS\n(.*?)END VSS", text, re.S).group(1).count("PORT") == 2


def test_um_format():
    assert [lef._um(v, 0.001) for v in (480, 3780, 0, 1005, -220, 4000)] == \
        ["0.48", "3.78", "0", "1.005", "-0.22", "4"]


@pytest.mark.parametrize("changes, message", [
    ({"vss": (-0.22, 0.215)}, r"VSS rail at y = 0: Metal1 does not cover"),
    ({"vss": (-0.22, 0.225)}, r"VSS rail at y = 0: Metal1 at x = 0 spans"),
    ({"height": 3.775}, r"3\.775 high"),
    ({"boundary": False}, r"no prBoundary"),
    ({"a_pin": False}, r"port A: label A .* lies on no Metal1.pin shape"),
    ({"labels": [("Metal1.text", "Y", 1.62, 1.6)]}, r"port Y is labelled twice"),
    ({"labels": [("Metal1.text", "Z", 1.3, 1.0)]}, r"label Z .* lies on no Metal1 shape"),
    ({"boxes": [("Metal1.pin", 0.8, 0.6, 1.06, 1.0)], "labels": [("Metal1.text", "VDD", 0.93, 0.8)]},
     r"label VDD at \(0.93, 0.8\) .* no VDD rail connects to"),
])
def test_bad_cell(tmp_path, changes, message):
    gds = probe(tmp_path / f"{CELL}.gds", **changes)
    out = tmp_path / f"{CELL}.lef"
    out.write_text("stale\n")
    with pytest.raises(lef.LefError, match=message):
        lef.write_lef(gds, CELL, TEMPLATE, DIRECTIONS, out)
    assert not out.exists()


def test_bad_file(tmp_path):
    with pytest.raises(lef.LefError, match=r"cannot read GDS .*no such file"):
        lef.macro(tmp_path / "absent.gds", CELL, TEMPLATE, DIRECTIONS)

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(13).randbytes(4096))
    with pytest.raises(lef.LefError, match=r"cannot read GDS"):
        lef.macro(garbled, CELL, TEMPLATE, DIRECTIONS)

    gds = probe(tmp_path / f"{CELL}.gds")
    with pytest.raises(lef.LefError, match=r"has no cell nope"):
        lef.macro(gds, "nope", TEMPLATE, DIRECTIONS)


@pytest.mark.parametrize("ports, message", [
    ("input A, B; output Y;", r"port B of sentry_probe has no labelled pin shape"),
    ("input A;", r"pin Y in the GDS is not a port"),
])
def test_verilog_mismatch(tmp_path, ports, message):
    gds = probe(tmp_path / f"{CELL}.gds")
    names = ", ".join(re.findall(r"\b[A-Z]\b", ports))
    model = tmp_path / f"{CELL}.v"
    model.write_text(f"module {CELL} ({names});\n  {ports}\nendmodule\n")
    with pytest.raises(lef.LefError, match=message):
        lef.macro(gds, CELL, TEMPLATE, lef.read_verilog(model, CELL))


def test_command_line(tmp_path):
    gds = probe(tmp_path / f"{CELL}.gds")
    model = tmp_path / f"{CELL}.v"
    out = tmp_path / "build" / "lef" / f"{CELL}.lef"

    def run():
        command = [sys.executable, "-m", "libsentry.views.lef", "--gds", str(gds), "--cell", CELL,
                   "--verilog", str(model), "--out", str(out)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    model.write_text(f"// probe\nmodule {CELL} (A, Y);\n  output Y;\n  input A;\n  buf (Y, A);\nendmodule\n")
    result = run()
    assert result.returncode == 0, result.stderr
    assert out.read_text() == PROBE_LEF

    model.write_text(f"module {CELL} (Y, A);\n  output Y;\n  input A;\nendmodule\n")
    result = run()
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.index("PIN Y") < text.index("PIN A") < text.index("PIN VDD") < text.index("PIN VSS")

    model.write_text(f"module {CELL} (Y, A, B);\n  output Y;\n  input A, B;\nendmodule\n")
    result = run()
    assert result.returncode != 0
    assert "port B of sentry_probe has no labelled pin shape" in result.stderr
    assert not out.exists()


def test_kit_inv_1(tmp_path):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    name = "sg13g2_inv_1"

    source = db.Layout()
    source.read(str(kit / "gds" / "sg13g2_stdcell.gds"))
    copy = db.Layout()
    copy.dbu = source.dbu
    copy.create_cell(name).copy_tree(source.cell(name))
    copy.write(str(tmp_path / f"{name}.gds"))

    directions = lef.read_verilog(kit / "verilog" / "sg13g2_stdcell.v", name)
    assert directions == {"Y": "OUTPUT", "A": "INPUT"}
    ours = parse_macro(lef.macro(tmp_path / f"{name}.gds", name, TEMPLATE, directions), name)
    theirs = parse_macro((kit / "lef" / "sg13g2_stdcell.lef").read_text(), name)

    assert ours["size"] == theirs["size"]
    assert ours["site"] == theirs["site"]
    assert set(ours["pins"]) == set(theirs["pins"]) == {"A", "Y", "VDD", "VSS"}
    for pin in ("A", "Y", "VDD", "VSS"):
        assert ours["pins"][pin] == theirs["pins"][pin], pin
    assert ours["obs"] is None and theirs["obs"] is None
