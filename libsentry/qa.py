import os
import subprocess
from pathlib import Path

import klayout.rdb as rdb

from libsentry import ROOT

DECK = ROOT / "decks" / "sentry_template.lydrc"
TEMPLATE = ROOT / "template" / "sg13g2_sentry.yaml"

RULES = [
    "TPL.height",
    "TPL.width",
    "TPL.site",
    "TPL.boundary",
    "TPL.rail",
    "TPL.double_rails",
    "TPL.nwell",
    "TPL.psd",
    "TPL.tap",
    "TPL.pin_on_track",
    "TPL.pin_reach",
    "TPL.label",
]

# the deck reads a few cells in well under a second; the time-out guards a hung run
DECK_TIMEOUT = 600


class QaError(RuntimeError):
    pass


def read_report(path, cells):
    """Findings of one report database, keyed by (cell, rule)."""
    path = Path(path)
    if not path.is_file():
        raise QaError(f"the deck wrote no report {path}")
    database = rdb.ReportDatabase()
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise QaError(f"report {path} does not parse: {error}") from None

    categories = {category.rdb_id(): category.name() for category in database.each_category()}
    missing = [rule for rule in RULES if rule not in categories.values()]
    if missing:
        raise QaError(f"report {path} lacks the categories {', '.join(missing)}")
    unknown = sorted(set(categories.values()) - set(RULES))
    if unknown:
        raise QaError(f"report {path} holds unknown categories {', '.join(unknown)}")

    names = {cell.rdb_id(): cell.name() for cell in database.each_cell()}
    findings = {}
    for item in database.each_item():
        cell = names.get(item.cell_id())
        if cells is not None and cell not in cells:
            raise QaError(f"report {path} has a finding on {cell}, which was not checked")
        texts = [value.string() for value in item.each_value() if value.is_string()]
        findings.setdefault((cell, categories[item.category_id()]), []).append("; ".join(texts))
    return findings


def run_deck(gds, lef, cells, workdir, template=TEMPLATE):
    """Run the template deck once, in its own folder, on the named cells."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "report.lyrdb"
    if report.exists():
        report.unlink()
    command = ["klayout", "-b", "-r", str(DECK),
               "-rd", f"gds={Path(gds).resolve()}", "-rd", f"lef={Path(lef).resolve()}",
               "-rd", f"template={Path(template).resolve()}", "-rd", f"report={report.resolve()}"]
    if cells:
        command += ["-rd", "cells=" + ",".join(cells)]
    environment = dict(os.environ, HOME=str(workdir.resolve()))
    try:
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=DECK_TIMEOUT,
                              env=environment)
    except FileNotFoundError:
        raise QaError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise QaError(f"the deck did not finish within {DECK_TIMEOUT} s") from None
    (workdir / "deck.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        message = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        raise QaError(message)
    return read_report(report, set(cells) if cells else None)
