import sys

from libsentry.layout import Cell, celement

PULL_DOWN_N = 0.74
STACK_P = 1.12
KEEPER_L = 0.50
KEEPER_N = 0.15
KEEPER_P = 0.15

NMOS_BOTTOM = 0.59
PMOS_BOTTOM = 2.13


def build():
    cell = Cell("sentry_acelem2_1", sites=7)

    # rows: supply, A, (stack node, B in the pmos row), X, keeper, supply, output inverter, Q
    # B gates only the pull-up, so the nmos row runs on from A to X under B's column
    parts_n = ["c", 0.13, ("c", 0.545, 0), (KEEPER_L, KEEPER_N), "c", 0.13, ("c", 0.085, 0)]
    parts_p = ["c", 0.13, ("s", 0.305), 0.13, ("c", 0.11, 0), (KEEPER_L, KEEPER_P), "c", 0.13, ("c", 0.085, 0)]
    nmos = cell.row("n", 0.12, NMOS_BOTTOM, PULL_DOWN_N, parts_n)
    pmos = cell.row("p", 0.12, PMOS_BOTTOM, STACK_P, parts_p)
    gate_a_n, keeper_n, inverter_n = nmos.gates
    gate_a_p, gate_b_p, keeper_p, inverter_p = pmos.gates
    for pair in ((gate_a_n, gate_a_p), (keeper_n, keeper_p), (inverter_n, inverter_p)):
        cell.gate(pair)
    cell.gate([gate_b_p], bottom=cell.track(4) - 0.15)
    keeper = (keeper_n, keeper_p)

    # the inverter's pad sits left of its gate to keep the upper line clear of the Q strap
    celement.finish(cell, nmos, pmos, keeper, (("A", 1), ("B", 2)), inverter_pad=2.44, output_column=6)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
