import math
import subprocess

import pytest

from libsentry import ROOT, mutex
from libsentry.characterize import spice
from libsentry.characterize.model import Corner
from libsentry.characterize.spice import CharError
from libsentry.mutex import FIT, LINEAR, REQUEST, Race
from libsentry.transient import EDGE, Wave, from_corner

TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2
CASES = ROOT / "tests" / "cases" / "mutex"


@pytest.fixture(scope="module")
def extracted():
    path = ROOT / "build" / "extracted" / f"{mutex.CELL}.spice"
    if not path.exists():
        subprocess.run(["signoff", "extract", "signoff/libsentry.toml", mutex.CELL], cwd=ROOT, check=True,
                       capture_output=True)
    return path


# made-up sweeps: the delay is flat at large offsets and grows as -tau ln(offset) below 1 ps
def made_up(tau, offsets=mutex.OFFSETS, floor=120.0, knee=1e-12):
    return [(offset, floor + tau * math.log(knee / min(offset, knee)) + (5.0 if offset > knee else 0.0))
            for offset in offsets]


@pytest.mark.parametrize("tau", [43.0, 79.5])
def test_fit_finds_the_slope_in_both_orders(tau):
    points = made_up(tau)
    assert mutex.fit(points) == pytest.approx(tau, rel=1e-9)
    assert mutex.fit(points[::-1]) == pytest.approx(tau, rel=1e-9)


def test_fit_leaves_out_points_beyond_the_window():
    points = made_up(43.0) + [(1e-19, 5000.0), (1e-20, 100.0)]
    assert mutex.fit(points) == pytest.approx(43.0, rel=1e-9)


@pytest.mark.parametrize("stray, fails", [(1.05 * LINEAR, True), (0.9 * LINEAR, False)])
def test_point_off_the_line_just_either_side_of_the_bound(stray, fails):
    # a point that strays by s moves the fitted line towards it, so the middle point of nine is
    # pushed by s / (1 - 1/9) to leave a residual of s
    tau = 43.0
    points = made_up(tau)
    inside = sorted(offset for offset, _ in points if FIT[0] <= offset <= FIT[1])
    middle = inside[len(inside) // 2]
    push = stray * tau / (1 - 1 / len(inside))
    points = [(offset, delay + (push if offset == middle else 0.0)) for offset, delay in points]
    if fails:
        with pytest.raises(CharError, match="does not grow logarithmically"):
            mutex.fit(points)
    else:
        assert mutex.fit(points) == pytest.approx(tau, rel=0.05)


def test_fit_needs_five_points():
    inside = [point for point in made_up(43.0) if FIT[0] <= point[0] <= FIT[1]]
    assert mutex.fit(inside[:5]) == pytest.approx(43.0)
    with pytest.raises(CharError, match="at least 5"):
        mutex.fit(inside[:4])


def test_delay_that_shrinks_with_the_skew_fails():
    points = [(offset, 500.0 - delay) for offset, delay in made_up(43.0)]
    with pytest.raises(CharError, match="does not grow"):
        mutex.fit(points)


def test_missing_delay_in_the_window_fails():
    points = [(offset, None if offset == 1e-15 else delay) for offset, delay in made_up(43.0)]
    with pytest.raises(CharError, match="no delay"):
        mutex.fit(points)


# figures
def race(skew=1e-15, winner=1, delay=500.0, glitch=8.0, both=False):
    return Race(skew, winner, delay, glitch, both, True, 600.0)


@pytest.mark.parametrize("first, second", [(43.0, 47.0), (47.0, 43.0)])
def test_greater_tau_and_grant_of_the_two_orders(first, second):
    found = {1: made_up(first), 2: made_up(second)}
    values = mutex.figures(found, [race()], 0.0)
    assert values["mutex_tau_ps"] == pytest.approx(47.0)
    assert values["mutex_tau_r1_ps"] == pytest.approx(first)
    assert values["mutex_tau_r2_ps"] == pytest.approx(second)
    found[1][0], found[2][0] = (1e-11, 121.0), (1e-11, 135.0)
    for order in (found, {2: found[2], 1: found[1]}):
        assert mutex.figures(order, [race()], 0.0)["mutex_grant_ps"] == 135.0


def test_glitch_and_both_over_every_run():
    runs = [race(glitch=8.0), race(glitch=140.0, both=True), race(glitch=12.0), race(both=True)]
    found = {1: made_up(43.0), 2: made_up(43.0)}
    for order in (runs, runs[::-1]):
        values = mutex.figures(found, order, 0.0)
        assert values["mutex_grant_glitch_mv"] == 140.0
        assert values["mutex_both_granted"] == 2


def test_sweep_without_an_order_fails():
    with pytest.raises(CharError, match="lacks an order"):
        mutex.figures({1: made_up(43.0), 2: []}, [race()], 0.0)
    with pytest.raises(CharError, match="no run"):
        mutex.figures({1: made_up(43.0), 2: made_up(43.0)}, [], 0.0)


# one run judged from waveforms
NS = 1e-9


def wave(g1, g2, n1=None, n2=None):
    stop = REQUEST + 4 * NS
    flat = [(0.0, 0.6), (stop, 0.6)]
    columns = {"g1": g1, "g2": g2, "n1": n1 or flat, "n2": n2 or flat}
    time = sorted({moment for points in columns.values() for moment, _ in points})
    vectors = {}
    for name, points in columns.items():
        given = Wave([moment for moment, _ in points], {"x": [value for _, value in points]})
        vectors[name] = [given.at("x", moment) for moment in time]
    return Wave(time, vectors)


STOP = REQUEST + 4 * NS
LOW = [(0.0, 0.0), (STOP, 0.0)]


def rising(at, top=VDD):
    return [(0.0, 0.0), (at - 0.05 * NS, 0.0), (at + 0.05 * NS, top), (STOP, top)]


def test_delay_runs_from_the_later_request():
    skew = 20e-12
    found = mutex.judge(wave(rising(1.5 * NS), LOW), skew, VDD)
    assert found.winner == 1
    assert found.delay_ps == pytest.approx(1e12 * (1.5 * NS - REQUEST - skew - EDGE / 2))
    found = mutex.judge(wave(LOW, rising(1.5 * NS)), -skew, VDD)
    assert found.winner == 2
    assert found.delay_ps == pytest.approx(1e12 * (1.5 * NS - REQUEST - skew - EDGE / 2))


def test_earlier_grant_wins_in_either_place():
    assert mutex.judge(wave(rising(1.6 * NS), rising(1.4 * NS)), 0.0, VDD).winner == 2
    assert mutex.judge(wave(rising(1.4 * NS), rising(1.6 * NS)), 0.0, VDD).winner == 1


@pytest.mark.parametrize("level, both", [(0.601, True), (0.599, False)])
def test_both_granted_just_either_side_of_half(level, both):
    bump = [(0.0, 0.0), (1.7 * NS, 0.0), (1.8 * NS, level), (1.9 * NS, 0.0), (STOP, 0.0)]
    found = mutex.judge(wave(rising(1.5 * NS), bump), 0.0, VDD)
    assert found.both is both
    assert found.glitch_mv == pytest.approx(1000 * level)


def test_glitch_is_taken_above_the_level_before_the_requests():
    bump = [(0.0, 0.02), (1.7 * NS, 0.02), (1.8 * NS, 0.09), (1.9 * NS, 0.02), (STOP, 0.02)]
    found = mutex.judge(wave(bump, rising(1.5 * NS)), 0.0, VDD)
    assert found.winner == 2
    assert found.glitch_mv == pytest.approx(70.0)


def test_no_grant_leaves_no_delay():
    found = mutex.judge(wave(LOW, LOW), 0.0, VDD)
    assert found.winner is None and found.delay_ps is None and found.settled is False


def test_first_rise_ignores_a_fall():
    points = [(0.0, 1.2), (1.0, 0.0), (2.0, 1.2)]
    assert mutex.first_rise(points, 0.6) == pytest.approx(1.5)
    assert mutex.first_rise(points[:2], 0.6) is None


def test_an_attosecond_survives_the_deck():
    starts = [float(mutex.ramp(time, VDD).split()[2]) for time in mutex.request_times(1e-18)]
    assert starts[1] - starts[0] == pytest.approx(1e-18, rel=1e-3)
    assert starts[0] == REQUEST


# searches with made-up runs
def test_sweep_fails_when_the_later_request_wins(monkeypatch):
    monkeypatch.setattr(mutex, "race", lambda setup, skew: race(skew, winner=2 if skew > 0 else 1))
    with pytest.raises(CharError, match="R1 ahead .* G2 rose first"):
        mutex.sweep(None, 0.0, [])


def test_balance_needs_the_earlier_request_to_win_at_the_bracket(monkeypatch):
    monkeypatch.setattr(mutex, "race", lambda setup, skew: race(skew, winner=1))
    with pytest.raises(CharError, match="balance point is not between them"):
        mutex.balance(None, [])


@pytest.mark.parametrize("centre", [3e-17, -2.2e-16])
def test_balance_finds_a_made_up_centre(monkeypatch, centre):
    monkeypatch.setattr(mutex, "race", lambda setup, skew: race(skew, winner=1 if skew > centre else 2))
    runs = []
    assert mutex.balance(None, runs) == pytest.approx(centre, abs=mutex.RESOLUTION)
    assert len(runs) == 2 + math.ceil(math.log2(2 * mutex.BRACKET / mutex.RESOLUTION))


# runs on netlists
def test_filter_removed_glitches_the_losing_grant(tmp_path):
    setup = from_corner(TT, CASES / "no_filter.spice", tmp_path)
    runs = []
    mutex.sweep(setup, 0.0, runs, offsets=(1e-13, 1e-15))
    worst = max(result.glitch_mv for result in runs)
    assert worst > 100 or any(result.both for result in runs)


def test_netlist_without_the_labels_fails(tmp_path):
    setup = from_corner(TT, CASES / "labels_renamed.spice", tmp_path)
    with pytest.raises(CharError, match="no net n1, n2"):
        mutex.measure(setup)


def test_garbled_netlist_fails(tmp_path):
    setup = from_corner(TT, CASES / "garbled.spice", tmp_path)
    with pytest.raises(CharError):
        mutex.race(setup, 1e-12)


def test_netlist_of_another_cell_fails(tmp_path):
    setup = from_corner(TT, ROOT / "cells" / "sentry_celem2_1" / "sentry_celem2_1.spice", tmp_path)
    with pytest.raises(CharError, match="no .subckt sentry_mutex_1"):
        mutex.measure(setup)


# tau against the exponent of the linearised pair at its metastable point
def metastable_point(setup):
    """N1 = N2 = V with both requests high: the level at which the forcing sources carry no current."""
    folder = spice.prepare(setup.folder)
    deck = (f"* {mutex.CELL} forced to its metastable point\n" + setup.header + mutex.instance(setup.netlist)
            + f"vvdd vdd 0 {VDD}\nvvss vss 0 0\nvr1 r1 0 {VDD}\nvr2 r2 0 {VDD}\ncg1 g1 0 1f\ncg2 g2 0 1f\n"
            + "vm m 0 0.6\nvn1 xdut.n1 m 0\nvn2 xdut.n2 m 0\n"
            + ".control\ndc vm 0.2 1.0 0.0005\nlet total = i(vn1) + i(vn2)\n"
            + "meas dc level when total=0\necho point $&level\nquit\n.endc\n.end\n")
    output, _ = spice.run(deck, folder, "metastable")
    return spice.parse_points(output, "point", 1, 1)[0][0]


def linear_tau(setup, level, frequency=1e8):
    """Differential admittance Y11 - Y12 of the pair at the metastable point; tau = C / -G."""
    folder = spice.prepare(setup.folder)
    deck = (f"* {mutex.CELL} differential admittance\n" + setup.header + mutex.instance(setup.netlist)
            + f"vvdd vdd 0 {VDD}\nvvss vss 0 0\nvr1 r1 0 {VDD}\nvr2 r2 0 {VDD}\ncg1 g1 0 1f\ncg2 g2 0 1f\n"
            + f"vm m 0 {level:.9g}\nvn1 xdut.n1 m dc 0 ac 0.5\nvn2 xdut.n2 m dc 0 ac 0.5 180\n"
            + f".control\nac lin 1 {frequency:g} {frequency:g}\n"
            + "let re1 = real(i(vn1))\nlet im1 = imag(i(vn1))\nlet re2 = real(i(vn2))\nlet im2 = imag(i(vn2))\n"
            + "echo parts $&re1 $&im1 $&re2 $&im2\nquit\n.endc\n.end\n")
    output, _ = spice.run(deck, folder, "admittance")
    (re_1, im_1, re_2, im_2), = spice.parse_points(output, "parts", 4, 1)
    # the source current flows into the pair at its negative terminal, and the two sides take half a volt each
    admittance = (-complex(re_1, im_1) + complex(re_2, im_2)) / 2 / 0.5
    conductance, capacitance = admittance.real, admittance.imag / (2 * math.pi * frequency)
    assert conductance < 0, "the pair shows no negative differential conductance at its metastable point"
    return -capacitance / conductance * 1e12, capacitance, conductance


def test_tau_against_the_linearised_pair(extracted, tmp_path, monkeypatch):
    setup = from_corner(TT, extracted, tmp_path)
    level = metastable_point(setup)
    expected, capacitance, conductance = linear_tau(setup, level)

    # the extracted layout balances some femtoseconds off zero, so the sweep is centred on the
    # bench's own balance point, found to a tenth of the smallest offset
    monkeypatch.setattr(mutex, "RESOLUTION", 1e-16)
    runs = []
    centre = mutex.balance(setup, runs)
    window = (1e-15, 1e-13)
    found = mutex.sweep(setup, centre, runs, offsets=tuple(10 ** (-13 - k / 2) for k in range(5)))
    taus = [mutex.fit(points, window) for points in found.values()]
    for tau in taus:
        assert tau == pytest.approx(expected, rel=0.2)
    nearest = min(runs, key=lambda result: abs(result.skew - centre))
    assert nearest.metastable_mv == pytest.approx(1000 * level, abs=30)
    assert 0.3 < level < 0.9
    assert 1e-15 < capacitance < 1e-13


# the Verilog model on the edges that the logic check leaves out
MODEL_BENCH = """`timescale 1ns/1ps
module bench;
  reg r1 = 0, r2 = 0;
  wire g1, g2;
  sentry_mutex_1 dut (.G1(g1), .G2(g2), .R1(r1), .R2(r2));
  always @(g1 or g2)
    if (g1 === 1'b1 && g2 === 1'b1)
      $display("both");
  initial begin
    #1 r1 = 1; r2 = 1;
    #1 $display("together %b%b", g1, g2);
    r1 = 0;
    #1 $display("after R1 %b%b", g1, g2);
    r1 = 1; r2 = 0;
    #1 $display("swapped %b%b", g1, g2);
    $finish(0);
  end
endmodule
"""


def test_model_grants_r1_when_both_rise_and_never_both(tmp_path):
    (tmp_path / "bench.v").write_text(MODEL_BENCH)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(tmp_path / "bench.v"),
                    str(ROOT / "cells" / mutex.CELL / f"{mutex.CELL}.v")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    assert output.splitlines() == ["together 10", "after R1 01", "swapped 10"]
