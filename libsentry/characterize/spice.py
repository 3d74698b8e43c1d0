import math
import os
import re
import subprocess
import threading
from pathlib import Path

# kit grid, input slew (ns, 20 to 80 percent) and load (pF)
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# ns; against 0.5 ps it moved the delays of sentry_celem2_1 by at most 0.15 ps
MAX_STEP = 0.005

# a hung ngspice is stopped here; the slowest arc run takes a few seconds
RUN_TIMEOUT = 900


class CharError(RuntimeError):
    pass


def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise CharError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not root.is_dir():
        raise CharError(f"{root} does not exist")
    return root


def prepare(folder):
    """A run folder with the kit's ngspice start-up file, limited to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    return folder


def header(corner, netlist):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}\n"
            f".temp {corner.temp}\n"
            f".param vdd={corner.vdd}\n"
            f".include {Path(netlist).resolve()}\n")


def subckt_ports(netlist, cell):
    """Port names of the cell's .subckt line, in order."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"cannot read netlist {netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]+)$", text, re.M | re.I)
    if not match:
        raise CharError(f"netlist {netlist} has no .subckt {cell}")
    if not re.search(r"^\s*x\S*\s.*sg13_lv_[np]mos", text, re.M | re.I):
        raise CharError(f"netlist {netlist} holds no transistor")
    return match.group(1).split()


def instance(netlist, cell):
    ports = subckt_ports(netlist, cell)
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}\n"


def run(deck, folder, name):
    """Run one ngspice deck in its folder; returns what it printed and its CPU seconds."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder.resolve()))
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None

    # wait4 gives the run's own CPU time; a timer stops a hung run
    timer = threading.Timer(RUN_TIMEOUT, process.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    try:
        check_log(output, path)
        if process.returncode != 0:
            reason = f"stopped after {RUN_TIMEOUT} s" if process.returncode < 0 else f"exit {process.returncode}"
            raise CharError(f"ngspice failed on {path} ({reason}), see {log.name}")
    except CharError as error:
        # keep the failed deck, since the folder's next run overwrites the usual names
        kept = folder / f"{name}.failed.sp"
        path.replace(kept)
        log.replace(folder / f"{name}.failed.log")
        title = deck.splitlines()[0].lstrip("* ")
        raise CharError(f"{title}: {error} (kept as {kept})") from None
    return output, seconds


# lines after which a run is void, though ngspice may still exit with 0
FAILURE = re.compile(r"^\s*(error|fatal)\b|Timestep too small|is not a valid .* line, ignored|no such command|"
                     r"simulation\(s\) aborted|interrupted due to error|Unable to open", re.I)


def check_log(output, path):
    for line in output.splitlines():
        if FAILURE.search(line):
            raise CharError(f"ngspice reported '{line.strip()}' on {path}")


def parse_points(output, tag, fields, count):
    """Lines 'TAG value ...' echoed by a deck; every value must be a finite number."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise CharError(f"line '{line.strip()}' has {len(words) - 1} values, {fields} expected")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CharError(f"line '{line.strip()}' holds a value that is no number "
                            "(a measurement that ngspice did not reach)") from None
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"line '{line.strip()}' holds a value that is not finite")
        rows.append(values)
    if len(rows) != count:
        raise CharError(f"ngspice printed {len(rows)} '{tag}' lines, {count} expected")
    return rows


def ramp(slew):
    """Full-swing time of a straight ramp with the given 20 to 80 percent slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def pwl(events, vdd):
    """Piecewise-linear source from (start time, full-swing time, level) events, starting low or high."""
    level = events[0][2]
    points = [(0.0, level)]
    for start, duration, target in events[1:]:
        points.append((start, level))
        points.append((start + duration, target))
        level = target
    return "pwl(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in points) + ")"

