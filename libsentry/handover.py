import argparse
import dataclasses
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from libsentry import ROOT
from libsentry.characterize import spice
from libsentry.characterize.spice import CharError
from libsentry.mutex import CELL, first_rise, instance
from libsentry.transient import BAND, Wave, crossings, from_corner, from_signoff, parse_corner, pwl, read_wave

GATE = "sg13g2_nor2b_1"
GATE_PORTS = ("y", "a", "b_n", "vdd", "vss")

# (falling grant, rising grant), fF
LOADS = ((1, 1), (20, 1), (65, 1), (300, 1), (300, 300), (1, 300))

# timeline, s; a grant into 300 fF at ss must reach 0.9 VDD in each gap, or the run is void
EDGE = 60e-12
FIRST = 0.2e-9
SECOND = FIRST + 10e-9
RELEASE = SECOND + 1e-9
STOP = RELEASE + 12e-9
STEP = 2e-12


@dataclass
class Handover:
    first: int              # the request that rises first and is released, 1 or 2
    falling_ff: float       # load on the released grant
    rising_ff: float        # load on the other grant
    peak_v: float           # highest min(G1, G2) from the release to the end
    overlap_ps: float       # time from the release to the end with G1 and G2 both above VDD/2
    handover_ps: float      # released request falling to the other grant rising, both at VDD/2
    both: bool


def holder(netlists, cell):
    """The first netlist that defines the cell; every netlist must be readable."""
    texts = {}
    for netlist in netlists:
        try:
            texts[netlist] = Path(netlist).read_text()
        except OSError as error:
            raise CharError(f"cannot read netlist {netlist}: {error.strerror}") from None
    for netlist, text in texts.items():
        if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            return netlist
    raise CharError(f"no netlist of {', '.join(str(netlist) for netlist in netlists)} has .subckt {cell}")


def gate(netlist, name, nodes):
    """An instance of the NOR gate, with its nodes given by port name."""
    ports = [port.lower() for port in spice.subckt_ports(netlist, GATE)]
    if sorted(ports) != sorted(GATE_PORTS):
        raise CharError(f"{GATE} in {netlist} has ports {' '.join(ports)}, not {' '.join(GATE_PORTS)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {GATE}\n"


def own_setup(corner, netlists, folder):
    """An own run outside signoff, with the mutex's netlist first and the others included after it."""
    netlists = [Path(netlist) for netlist in netlists]
    main = holder(netlists, CELL)
    setup = from_corner(corner, main, folder, cell=CELL)
    others = "".join(f".include {netlist.resolve()}\n" for netlist in netlists if netlist != main)
    return dataclasses.replace(setup, header=setup.header + others), netlists


def label(first, loads):
    return f"R{first} first, {loads[0]:g} fF falling, {loads[1]:g} fF rising"


def deck(setup, netlists, first, loads, data):
    second = 3 - first
    vdd = setup.vdd

    # a claim gate's request is high while its A input is low
    held = pwl([(0, vdd), (FIRST, vdd), (FIRST + EDGE, 0), (RELEASE, 0), (RELEASE + EDGE, vdd), (STOP, vdd)])
    later = pwl([(0, vdd), (SECOND, vdd), (SECOND + EDGE, 0), (STOP, 0)])
    gates = holder(netlists, GATE)
    claims = "".join(gate(gates, f"xclaim{side}", {"y": f"r{side}", "a": f"a{side}", "b_n": "vdd", "vdd": "vdd",
                                                    "vss": "vss"}) for side in (1, 2))
    sinks = "".join(gate(gates, f"xsink{side}", {"y": f"y{side}", "a": "vss", "b_n": f"g{side}", "vdd": "vdd",
                                                  "vss": "vss"}) for side in (1, 2))
    capacitors = {first: loads[0], second: loads[1]}
    return (f"* {CELL} hand-over, {label(first, loads)}, at {setup.name}\n"
            + setup.header
            + instance(holder(netlists, CELL))
            + claims + sinks
            + f"vvdd vdd 0 {vdd:g}\nvvss vss 0 0\n"
            + f"va{first} a{first} 0 {held}\nva{second} a{second} 0 {later}\n"
            + "".join(f"cg{side} g{side} 0 {capacitors[side]:g}f\n" for side in (1, 2))
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            + f"tran {STEP:g} {STOP:g} 0 {STEP:g}\n"
            + f"wrdata {data} v(g1) v(g2) v(r1) v(r2)\n"
            + "quit\n.endc\n.end\n")


def overlap(points, level):
    """Time for which a piecewise-linear waveform lies above level."""
    total = 0.0
    for (time, value), (later, next_value) in zip(points, points[1:]):
        if value > level and next_value > level:
            total += later - time
        elif value > level or next_value > level:
            share = (max(value, next_value) - level) / abs(next_value - value)
            total += share * (later - time)
    return total


def judge(wave, first, loads, vdd):
    """Figures of one hand-over from its waveforms."""
    second = 3 - first
    released, other = f"g{first}", f"g{second}"
    name = label(first, loads)

    for moment, what in ((SECOND, "when the second request rises"), (RELEASE, "at the release")):
        high, low = wave.at(released, moment), wave.at(other, moment)
        if not (high > (1 - BAND) * vdd and low < BAND * vdd):
            raise CharError(f"{name}: G{first} is {high:.3f} V and G{second} {low:.3f} V {what}, "
                            f"so the first grant has not settled")
    if not (wave[released][-1] < BAND * vdd and wave[other][-1] > (1 - BAND) * vdd):
        raise CharError(f"{name}: G{first} is {wave[released][-1]:.3f} V and G{second} {wave[other][-1]:.3f} V "
                        f"at the end, so the hand-over has not completed")

    half = vdd / 2
    falls = crossings(wave.window(f"r{first}", RELEASE), half)
    rise = first_rise(wave.window(other, RELEASE), half)
    if not falls or rise is None:
        raise CharError(f"{name}: R{first} does not fall or G{second} does not rise through VDD/2 after the release")
    lowest = [(time, min(high, low)) for (time, high), (_, low)
              in zip(wave.window("g1", RELEASE), wave.window("g2", RELEASE))]
    peak = max(value for _, value in lowest)
    return Handover(first, loads[0], loads[1], peak, 1e12 * overlap(lowest, half),
                    1e12 * (rise - falls[0]), peak > half)


def handover(setup, netlists, first, loads):
    folder = spice.prepare(setup.folder / f"r{first}_{loads[0]:g}f_{loads[1]:g}f")
    data = folder / "handover.data"
    data.unlink(missing_ok=True)
    spice.run(deck(setup, netlists, first, loads, data.name), folder, "handover")
    vectors = ("v(g1)", "v(g2)", "v(r1)", "v(r2)")
    wave = read_wave(data, vectors, STOP)
    wave = Wave(wave.time, {name: wave[vector] for name, vector in zip(("g1", "g2", "r1", "r2"), vectors)})
    return judge(wave, first, loads, setup.vdd)


def figures(runs, vdd):
    if not runs:
        raise CharError("no run to judge")
    return {
        "mutex_handover_both_granted": sum(run.both for run in runs),
        "mutex_handover_peak_pct": 100 * max(run.peak_v for run in runs) / vdd,
        "mutex_handover_overlap_ps": max(run.overlap_ps for run in runs),
        "mutex_handover_ps": max(run.handover_ps for run in runs),
        "mutex_handover_runs": len(runs),
    }


def table(runs, vdd):
    lines = ["first  falling fF  rising fF  peak mV  peak %  overlap ps  hand-over ps  both"]
    for run in runs:
        lines.append(f"R{run.first:<5} {run.falling_ff:10g} {run.rising_ff:10g}  {1000 * run.peak_v:7.1f}  "
                     f"{100 * run.peak_v / vdd:6.1f}  {run.overlap_ps:10.1f}  {run.handover_ps:12.1f}  "
                     f"{'yes' if run.both else 'no'}")
    return "\n".join(lines) + "\n"


def measure(setup, netlists):
    runs = [handover(setup, netlists, first, loads) for loads in LOADS for first in (1, 2)]
    return figures(runs, setup.vdd), runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m libsentry.handover")
    parser.add_argument("--netlist", type=Path, action="append",
                        help="own run outside signoff; repeatable, for the mutex and for " + GATE)
    parser.add_argument("--corner", default="tt:1.2:25", help="PROCESS:VDD:TEMP of an own run")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "handover")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            corner = parse_corner(arguments.corner)
            setup, netlists = own_setup(corner, arguments.netlist, arguments.workdir / corner.name)
        else:
            setup = from_signoff(cell=CELL)
            netlists = [setup.netlist]
        values, runs = measure(setup, netlists)
    except CharError as error:
        sys.exit(f"mutex_handover: {error}")
    text = table(runs, setup.vdd)
    (setup.folder / "handover.txt").write_text(text)
    print(text, end="")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
