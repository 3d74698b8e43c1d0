import sys

from libsentry.layout import Cell

PULL_DOWN_N = 0.74
STACK_P = 1.12
KEEPER_L = 0.50
KEEPER_N = 0.15
KEEPER_P = 0.15

NMOS_BOTTOM = 0.59
PMOS_BOTTOM = 2.13
LOWER = 1.55
UPPER = 1.89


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
    supply_left, x_node, supply_right, q_node = nmos.contacts

    # supplies
    for x in (supply_left, supply_right):
        cell.strap(x, 0, nmos.reach[0][1] + 0.05)
        cell.strap(x, pmos.reach[0][0] - 0.05, cell.height)

    # state node
    cell.strap(x_node, nmos.reach[1][0] - 0.05, pmos.reach[1][1] + 0.05)
    cell.label("X", x_node, cell.track(3))

    # inputs
    for name, x in (("A", cell.column(1)), ("B", cell.column(2))):
        cell.poly_contact(x, cell.track(4))
        cell.pin(name, x - 0.105, 1.46, x + 0.105, 1.90, at=(x, cell.track(4)))

    # keeper gate from Q on the lower line, inverter gate from X on the upper line
    keeper_x = keeper[0].centre
    cell.poly_contact(keeper_x, LOWER)
    cell.metal1(keeper_x - 0.13, LOWER - 0.08, q_node + 0.13, LOWER + 0.08)
    # the inverter's pad sits left of its gate to keep the upper line clear of the Q strap
    inverter_x = 2.44
    cell.poly_contact(inverter_x, UPPER)
    cell.metal1(x_node - 0.08, UPPER - 0.08, inverter_x + 0.13, UPPER + 0.08)

    # output
    q_low, q_high = nmos.reach[3][0] - 0.05, pmos.reach[3][1] + 0.05
    cell.pin("Q", q_node - 0.13, q_low, q_node + 0.13, q_high, at=(cell.column(6), cell.track(6)))
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
