import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import pytest

from libsentry import ROOT, qa

spec = importlib.util.spec_from_file_location("case_edits", ROOT / "tests" / "cases" / "edits.py")
edits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edits)

MISSES = edits.HERE / "misses.txt"
REPORT = ROOT / "build" / "qa" / "cases.txt"


@dataclass
class Result:
    path: str
    expect: str
    found: dict = field(default_factory=dict)
    error: str | None = None
    broken: str | None = None

    @property
    def intended(self):
        if self.broken:
            return False
        if self.expect == "error":
            return self.error is not None
        if self.error is not None:
            return False
        if self.expect == "clean":
            return not self.found
        return self.expect in self.found

    def seen(self):
        if self.broken:
            return f"case not built: {self.broken}"
        if self.error is not None:
            return f"deck error: {self.error}"
        if not self.found:
            return "nothing found"
        return "; ".join(f"{rule}: {' | '.join(messages)}" for rule, messages in sorted(self.found.items()))


def rules_of(findings, name):
    found = {}
    for (cell, rule), messages in findings.items():
        if cell == name:
            found.setdefault(rule, []).extend(messages)
    return found


def run_alone(built, folder, cells):
    try:
        return rules_of(qa.run_deck(built.gds, built.lef, cells, folder, template=built.template),
                        built.case.name), None
    except qa.QaError as error:
        return {}, str(error)


def run_together(built, folder):
    gds, lef = edits.merge(built, folder)
    try:
        return qa.run_deck(gds, lef, [item.case.name for item in built], folder / "run")
    except qa.QaError:
        return None


def known_misses():
    listed = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), 1):
        if not line.strip():
            continue
        path, _, reason = line.strip().partition(" ")
        assert reason.strip(), f"misses.txt line {number} gives no reason"
        assert path not in listed, f"misses.txt lists {path} twice"
        listed[path] = reason.strip()
    return listed


def write_report(results):
    width = max(len(result.path) for result in results)
    lines = []
    for result in results:
        outcome = "intended" if result.intended else "MISS"
        if result.broken:
            seen = "not built"
        elif result.error is not None:
            seen = "error"
        else:
            seen = " ".join(sorted(result.found)) or "clean"
        lines.append(f"{result.path:<{width}}  {result.expect:<17} {outcome:<9} {seen}")
    misses = [result for result in results if not result.intended]
    if misses:
        lines += ["", "misses:"]
        lines += [f"{result.path}: expected {result.expect}, {result.seen()}" for result in misses]
    intended = len(results) - len(misses)
    lines += ["", f"{intended} of {len(results)} cases classified as intended "
                  f"({100.0 * intended / len(results):.1f} %)"]
    text = "\n".join(lines) + "\n"
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print()
    print(text, end="")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    root = tmp_path_factory.mktemp("cases")
    results = {}
    built = []
    for path in edits.case_files():
        where = path.relative_to(edits.HERE).as_posix()
        try:
            case = edits.load_case(path)
        except edits.CaseError as error:
            results[where] = Result(where, "?", broken=str(error))
            continue
        results[where] = Result(where, case.expect)
        try:
            built.append(edits.build(case, root / case.name))
        except Exception as error:
            results[where].broken = f"{type(error).__name__}: {error}"

    # cases that leave the deck running share one GDS and one LEF, the others run alone
    together = [item for item in built if not item.case.alone]
    alone = [item for item in built if item.case.alone]
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as pool:
        batch = pool.submit(run_together, together, root / "together") if together else None
        jobs = {item.case.path: pool.submit(run_alone, item, root / item.case.name / "run",
                                            None if item.case.expect == "error" else [item.case.name])
                for item in alone}
        findings = batch.result() if batch else {}
        if findings is None:
            # a case that stops the deck would hide every other finding, so each case runs alone
            jobs.update({item.case.path: pool.submit(run_alone, item, root / item.case.name / "run",
                                                     [item.case.name])
                         for item in together})
        else:
            for item in together:
                results[item.case.path].found = rules_of(findings, item.case.name)
        for path, job in jobs.items():
            results[path].found, results[path].error = job.result()

    ordered = [results[key] for key in sorted(results)]
    assert ordered, "no case files under tests/cases"
    write_report(ordered)
    return ordered


def test_every_case_builds(results):
    broken = [f"{result.path}: {result.broken}" for result in results if result.broken]
    assert not broken, "\n".join(broken)


def test_every_rule_has_cases(results):
    for rule in qa.RULES:
        expected = [result.expect for result in results if result.path.startswith(rule + "/")]
        assert "clean" in expected, f"{rule} has no case inside its limit"
        assert rule in expected, f"{rule} has no case past its limit"
    inputs = [result.expect for result in results if result.path.startswith("TPL.input/")]
    assert "error" in inputs, "TPL.input has no bad input"


def test_misses_are_known(results):
    listed = known_misses()
    unknown = [f"{result.path}: expected {result.expect}, {result.seen()}"
               for result in results if not result.intended and result.path not in listed]
    assert not unknown, "cases missed that misses.txt does not list:\n" + "\n".join(unknown)


def test_listed_misses_still_miss(results):
    listed = known_misses()
    paths = {result.path for result in results}
    stale = [path for path in listed if path not in paths]
    assert not stale, "misses.txt lists cases that do not exist: " + ", ".join(stale)
    passing = [result.path for result in results if result.path in listed and result.intended]
    assert not passing, "listed misses now pass, take them off misses.txt: " + ", ".join(passing)
