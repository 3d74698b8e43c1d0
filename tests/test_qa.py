import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from libsentry import ROOT, qa
from libsentry.__main__ import main

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


def write_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(189, 4)
    for name in names:
        layout.create_cell(name).shapes(boundary).insert(db.Box(0, 0, 480, 3780))
    layout.write(str(path))
    return path


def write_lef(path, names):
    # the pin named like its macro must not end the macro
    macros = "".join(
        f"MACRO {name}\n  SIZE 0.48 BY 3.78 ;\n  PIN {name}\n    PORT\n      LAYER Metal1 ;\n"
        f"        RECT 0.1 1 0.3 2 ;\n    END\n  END {name}\nEND {name}\n\n"
        for name in names)
    path.write_text(HEADER + macros + "END LIBRARY\n")
    return path


def write_rdb(path, categories):
    database = rdb.ReportDatabase("sentry_template")
    for name in categories:
        database.create_category(name)
    database.save(str(path))
    return path


@pytest.fixture
def pair(tmp_path):
    return write_gds(tmp_path / "a.gds", ["cell_a", "cell_b"]), write_lef(tmp_path / "a.lef", ["cell_a", "cell_b"])


def run(tmp_path, gds, lef, *extra):
    return main(["qa", "--gds", str(gds), "--lef", str(lef), "--report", str(tmp_path / "qa"), *extra])


# tables

FINDINGS = {
    ("cell_b", "TPL.tap"): ["no tap contact at (0.24, 3.78)", "no tap contact at (0.72, 3.78)"],
    ("cell_a", "TPL.psd"): ["pSD differs from the template here"],
    ("cell_b", "TPL.psd"): ["pSD differs from the template here"],
}


def test_table_and_counts():
    lines = qa.table(FINDINGS)
    assert lines[0].split() == ["cell", "TPL.psd", "TPL.tap"]
    assert lines[1].split() == ["cell_a", "1", "0"]
    assert lines[2].split() == ["cell_b", "1", "2"]
    assert qa.counts(FINDINGS) == {rule: {"TPL.psd": 2, "TPL.tap": 2}.get(rule, 0) for rule in qa.RULES}
    assert qa.summary(FINDINGS, 3).startswith("3 cells checked, findings: TPL.height 0,")
    assert "TPL.psd 2, TPL.tap 2," in qa.summary(FINDINGS, 3)

    text = qa.text_report(FINDINGS, 3)
    for (cell, rule), messages in FINDINGS.items():
        for message in messages:
            assert f"{cell}  {rule}  {message}" in text
    assert qa.table({}) == []
    assert qa.text_report({}, 1).startswith("no findings\n\n1 cell checked")


def test_chunks_cover_every_cell_once(tmp_path, monkeypatch):
    calls = []

    def deck(gds, lef, cells, workdir, template=qa.TEMPLATE):
        calls.append((Path(workdir).name, list(cells)))
        return {}

    monkeypatch.setattr(qa, "run_deck", deck)
    cells = [f"cell_{index}" for index in range(10)]
    findings, checked = qa.check("x.gds", "x.lef", cells, tmp_path, 4)
    assert (findings, checked) == ({}, 10)
    assert sorted(name for _, part in calls for name in part) == cells
    assert sorted(folder for folder, _ in calls) == ["worker_0", "worker_1", "worker_2", "worker_3"]
    assert qa.chunks(cells[:3], 4) == [["cell_0"], ["cell_1"], ["cell_2"]]


# merging

def test_merge_gds_and_lef(tmp_path):
    gds = [write_gds(tmp_path / "a.gds", ["cell_a"]), write_gds(tmp_path / "b.gds", ["cell_b", "cell_c"])]
    tops, names = qa.merge_gds(gds, tmp_path / "merged.gds")
    assert sorted(tops) == ["cell_a", "cell_b", "cell_c"]
    layout = db.Layout()
    layout.read(str(tmp_path / "merged.gds"))
    assert sorted(cell.name for cell in layout.top_cells()) == ["cell_a", "cell_b", "cell_c"]
    assert layout.cell("cell_b").bbox() == db.Box(0, 0, 480, 3780)

    lef = [write_lef(tmp_path / "a.lef", ["cell_a"]), write_lef(tmp_path / "b.lef", ["cell_b", "cell_c"])]
    assert qa.merge_lef(lef, tmp_path / "merged.lef") == ["cell_a", "cell_b", "cell_c"]
    text = (tmp_path / "merged.lef").read_text()
    assert text.count("VERSION 5.7") == 1
    assert text.count("END LIBRARY") == 1
    assert re.findall(r"^MACRO (\S+)", text, re.M) == ["cell_a", "cell_b", "cell_c"]


def test_duplicated_cell(tmp_path):
    gds = [write_gds(tmp_path / "a.gds", ["cell_a"]), write_gds(tmp_path / "b.gds", ["cell_b", "cell_a"])]
    with pytest.raises(qa.QaError, match="cell_a .*twice"):
        qa.merge_gds(gds, tmp_path / "merged.gds")
    lef = [write_lef(tmp_path / "a.lef", ["cell_a"]), write_lef(tmp_path / "b.lef", ["cell_a"])]
    with pytest.raises(qa.QaError, match="cell_a .*twice"):
        qa.merge_lef(lef, tmp_path / "merged.lef")
    assert main(["qa", "--gds", str(gds[0]), "--gds", str(gds[1]), "--lef", str(lef[0]),
                 "--report", str(tmp_path / "qa")]) == 2


# exit status

def test_unknown_cell(tmp_path, pair, capsys):
    assert run(tmp_path, *pair, "--cell", "cell_a", "--cell", "nocell") == 2
    assert "sentry qa: error: cell nocell" in capsys.readouterr().err


def test_pass(tmp_path, pair, monkeypatch, capsys):
    monkeypatch.setattr(qa, "run_deck", lambda gds, lef, cells, workdir, template=None: {})
    assert run(tmp_path, *pair) == 0
    out = capsys.readouterr().out
    assert "no findings" in out
    assert "2 cells checked" in out
    assert (tmp_path / "qa" / "qa.txt").read_text().startswith("no findings")


def test_findings(tmp_path, pair, monkeypatch, capsys):
    def deck(gds, lef, cells, workdir, template=None):
        return {(cell, "TPL.psd"): ["pSD differs from the template here"] for cell in cells if cell == "cell_b"}

    monkeypatch.setattr(qa, "run_deck", deck)
    assert run(tmp_path, *pair) == 1
    assert "2 cells checked, findings:" in capsys.readouterr().out
    assert "cell_b  TPL.psd  pSD differs" in (tmp_path / "qa" / "qa.txt").read_text()

    markdown = tmp_path / "findings.md"
    assert run(tmp_path, *pair, "--report-only", "--markdown", str(markdown)) == 0
    lines = markdown.read_text().splitlines()
    assert lines[0].startswith("Written by `sentry qa` with the command `")
    assert "--report-only --markdown" in lines[0]
    assert "| TPL.psd | 1 | cell_b |" in lines
    assert "| TPL.tap | 0 |  |" in lines


def test_garbled_report(tmp_path, pair, monkeypatch, capsys):
    def deck(gds, lef, cells, workdir, template=None):
        report = Path(workdir) / "report.lyrdb"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("<report-database><categories><category>")
        return qa.read_report(report, set(cells))

    monkeypatch.setattr(qa, "run_deck", deck)
    assert run(tmp_path, *pair) == 2
    assert "sentry qa: error: worker_" in capsys.readouterr().err


# reports that must not be read as clean

def test_report_lacks_a_rule(tmp_path):
    path = write_rdb(tmp_path / "report.lyrdb", qa.RULES[:-1])
    with pytest.raises(qa.QaError, match=qa.RULES[-1]):
        qa.read_report(path, None)


def test_report_with_unknown_rule(tmp_path):
    path = write_rdb(tmp_path / "report.lyrdb", qa.RULES + ["TPL.other"])
    with pytest.raises(qa.QaError, match="TPL.other"):
        qa.read_report(path, None)


def test_report_of_random_bytes(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(qa.QaError):
        qa.read_report(path, None)


# bad inputs, down to the real deck

def test_garbled_gds(tmp_path, pair):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(3).randbytes(2000))
    assert run(tmp_path, gds, pair[1]) == 2
    with pytest.raises(qa.QaError, match="cannot read GDS"):
        qa.run_deck(gds, pair[1], ["cell_a"], tmp_path / "deck")


def test_lef_without_macro(tmp_path, pair):
    lef = tmp_path / "empty.lef"
    lef.write_text(HEADER + "END LIBRARY\n")
    assert run(tmp_path, pair[0], lef) == 2
    with pytest.raises(qa.QaError, match="no MACRO"):
        qa.run_deck(pair[0], lef, None, tmp_path / "deck")


# the library itself

def library_cells():
    found = re.search(r"^CELLS\s*:=(.*)$", (ROOT / "Makefile").read_text(), re.M)
    return found.group(1).split()


def test_library_is_clean(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    arguments = []
    for cell in library_cells():
        gds, lef = tmp_path / f"{cell}.gds", tmp_path / f"{cell}.lef"
        subprocess.run([sys.executable, f"cells/{cell}/{cell}.py", str(gds)], cwd=ROOT, env=environment, check=True)
        subprocess.run([sys.executable, "-m", "libsentry.views.lef", "--gds", str(gds), "--cell", cell,
                        "--verilog", f"cells/{cell}/{cell}.v", "--out", str(lef)], cwd=ROOT, env=environment, check=True)
        arguments += ["--gds", str(gds), "--lef", str(lef)]

    done = subprocess.run([sys.executable, "-m", "libsentry", "qa", *arguments, "--report", str(tmp_path / "qa")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("no findings\n")
    assert f"{len(library_cells())} cells checked" in done.stdout
