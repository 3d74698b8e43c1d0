import pytest

from libsentry import ROOT, handover
from libsentry.characterize import spice
from libsentry.characterize.model import Corner
from libsentry.characterize.spice import CharError
from libsentry.handover import EDGE, FIRST, RELEASE, SECOND, STOP, Handover
from libsentry.transient import Wave

TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2
NS = 1e-9
PS = 1e-12
CASES = ROOT / "tests" / "cases" / "mutex"


def kit_gates():
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# made-up runs: the released grant drops to a plateau while the other rises, then falls to ground
def sampled(columns):
    breaks = {moment for points in columns.values() for moment, _ in points}
    time = sorted(breaks | {RELEASE + k * PS for k in range(1000)})
    vectors = {}
    for name, points in columns.items():
        given = Wave([moment for moment, _ in points], {"x": [value for _, value in points]})
        vectors[name] = [given.at("x", moment) for moment in time]
    return Wave(time, vectors)


def made_up(first, level, hold=0.2 * NS, settled=VDD, end=VDD):
    released = [(0.0, 0.0), (FIRST + 0.1 * NS, 0.0), (FIRST + 0.2 * NS, settled), (RELEASE + 0.1 * NS, settled),
                (RELEASE + 0.15 * NS, level), (RELEASE + 0.25 * NS + hold, level), (RELEASE + 0.3 * NS + hold, 0.0),
                (STOP, 0.0)]
    rising = [(0.0, 0.0), (RELEASE + 0.2 * NS, 0.0), (RELEASE + 0.25 * NS, end), (STOP, end)]
    request = [(0.0, 0.0), (FIRST, 0.0), (FIRST + EDGE, VDD), (RELEASE, VDD), (RELEASE + 0.1 * NS, 0.0), (STOP, 0.0)]
    other_request = [(0.0, 0.0), (SECOND, 0.0), (SECOND + EDGE, VDD), (STOP, VDD)]
    second = 3 - first
    return sampled({f"g{first}": released, f"g{second}": rising, f"r{first}": request, f"r{second}": other_request})


@pytest.mark.parametrize("first", [1, 2])
@pytest.mark.parametrize("share, both", [(0.501, True), (0.499, False)])
def test_both_granted_just_either_side_of_half(first, share, both):
    found = handover.judge(made_up(first, share * VDD), first, (65, 1), VDD)
    assert found.both is both
    assert found.peak_v == pytest.approx(share * VDD)
    assert (found.overlap_ps > 0) is both
    assert handover.figures([found], VDD)["mutex_handover_peak_pct"] == pytest.approx(100 * share)


@pytest.mark.parametrize("first", [1, 2])
def test_overlap_and_handover_time(first):
    level = 0.9 * VDD
    found = handover.judge(made_up(first, level), first, (65, 1), VDD)

    # the rising grant passes VDD/2 at 225 ps after the release, the released one 50 ps into its fall
    expected = 250 + 200 + 50 * (level - VDD / 2) / level - 225
    assert found.overlap_ps == pytest.approx(expected, abs=0.5)
    assert found.handover_ps == pytest.approx(225 - 50, abs=0.5)
    assert (found.first, found.falling_ff, found.rising_ff) == (first, 65, 1)


def run(peak=0.3, overlap=0.0, time=150.0):
    return Handover(1, 65, 1, peak, overlap, time, peak > VDD / 2)


def test_worst_of_every_run_in_both_orders():
    runs = [run(peak=0.97, overlap=217.0, time=160.0), run(peak=0.68, overlap=23.0, time=3400.0), run(),
            run(peak=1.1, overlap=5.0)]
    for order in (runs, runs[::-1]):
        values = handover.figures(order, VDD)
        assert values["mutex_handover_both_granted"] == 3
        assert values["mutex_handover_peak_pct"] == pytest.approx(100 * 1.1 / VDD)
        assert values["mutex_handover_overlap_ps"] == 217.0
        assert values["mutex_handover_ps"] == 3400.0
        assert values["mutex_handover_runs"] == 4


def test_no_run_fails():
    with pytest.raises(CharError, match="no run"):
        handover.figures([], VDD)


@pytest.mark.parametrize("first", [1, 2])
def test_grant_not_settled_before_the_release_fails(first):
    with pytest.raises(CharError, match="has not settled"):
        handover.judge(made_up(first, 0.2, settled=0.85 * VDD), first, (300, 1), VDD)


@pytest.mark.parametrize("first", [1, 2])
def test_handover_that_does_not_complete_fails(first):
    with pytest.raises(CharError, match="has not completed"):
        handover.judge(made_up(first, 0.2, end=0.85 * VDD), first, (1, 300), VDD)


# netlists
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read netlist"):
        handover.own_setup(TT, [CASES / "no_interlock.spice", tmp_path / "absent.spice"], tmp_path)


def test_netlist_without_the_gate_fails(tmp_path):
    setup, netlists = handover.own_setup(TT, [CASES / "no_interlock.spice"], tmp_path)
    with pytest.raises(CharError, match="has .subckt sg13g2_nor2b_1"):
        handover.handover(setup, netlists, 1, (1, 1))


def test_garbled_netlist_fails(tmp_path):
    setup, netlists = handover.own_setup(TT, [CASES / "garbled.spice", kit_gates()], tmp_path)
    with pytest.raises(CharError, match="ngspice"):
        handover.handover(setup, netlists, 1, (65, 1))


# one run of the cell without an interlock, judged again by ngspice's own measures in the same deck
MEASURES = f"""let lower = (v(g1) + v(g2) - abs(v(g1) - v(g2))) / 2
meas tran peak max lower from={RELEASE:g} to={STOP:g}
meas tran above when lower={VDD / 2:g} rise=1 from={RELEASE:g}
meas tran below when lower={VDD / 2:g} fall=last
meas tran delay trig v(r1) val={VDD / 2:g} fall=1 targ v(g2) val={VDD / 2:g} rise=1
echo checked $&peak $&above $&below $&delay
"""


@pytest.fixture(scope="module")
def no_interlock(tmp_path_factory):
    folder = tmp_path_factory.mktemp("no_interlock")
    setup, netlists = handover.own_setup(TT, [CASES / "no_interlock.spice", kit_gates()], folder)
    written = handover.deck
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(handover, "deck", lambda *arguments: written(*arguments).replace("quit\n", MEASURES + "quit\n"))
        found = handover.handover(setup, netlists, 1, (65, 1))
    log = (folder / "r1_65f_1f" / "handover.log").read_text()
    (peak, above, below, delay), = spice.parse_points(log, "checked", 4, 1)
    return found, peak, 1e12 * (below - above), 1e12 * delay


def test_cell_without_an_interlock_grants_both(no_interlock):
    found = no_interlock[0]
    assert found.both
    assert found.peak_v > 0.75 * VDD
    assert found.overlap_ps > 100


def test_figures_against_the_measures_of_ngspice(no_interlock):
    found, peak, overlap, delay = no_interlock
    assert found.peak_v == pytest.approx(peak, abs=1e-3)
    assert found.overlap_ps == pytest.approx(overlap, abs=0.5)
    assert found.handover_ps == pytest.approx(delay, abs=0.5)
