import sys

from libsentry.layout import Cell

SERIES_N = 0.42
SERIES_P = 0.64
FEEDBACK_N = 0.42
FEEDBACK_P = 0.64

NMOS_BOTTOM = 0.78
PMOS_BOTTOM = 2.13
NODE_N = 0.52
NODE_P = 3.26


def build():
    cell = Cell("sentry_schmitt_1", sites=7)

    # rows: supply, A, inner node, A, Y | inner node, feedback, far supply
    # the far supply column holds two contacts, VDD for the NMOS feedback device on the
    # left and VSS for the PMOS one on the right, so that their straps pass each other
    parts_n = ["c", 0.13, "c", 0.13, ("c", 0.15, 0)]
    parts_p = ["c", 0.13, "c", 0.13, ("c", 0.15, 0)]
    nmos = cell.row("n", 0.12, NMOS_BOTTOM, SERIES_N, parts_n, spans=[None, None, (0.83, None)])
    pmos = cell.row("p", 0.12, PMOS_BOTTOM, SERIES_P, parts_p, spans=[None, None, (None, 2.95)])
    feedback_left = 1.80
    nmos_fb = cell.row("n", feedback_left, NMOS_BOTTOM, SERIES_N, ["c", (0.13, FEEDBACK_N), ("c", 0, 0.34)])
    pmos_fb = cell.row("p", feedback_left, PMOS_BOTTOM, SERIES_P, ["c", (0.13, FEEDBACK_P), ("c", 0.34, 0)])
    first, second = zip(nmos.gates, pmos.gates)
    feedback = (nmos_fb.gates[0], pmos_fb.gates[0])
    for pair in (first, second, feedback):
        cell.gate(pair)
    vss, node_n_x, y_x = nmos.contacts
    node_fb_x, vdd_fb_x = nmos_fb.contacts
    vss_fb_x = pmos_fb.contacts[1]

    # supplies
    cell.strap(vss, 0, nmos.reach[0][1] + 0.05)
    cell.strap(vss, pmos.reach[0][0] - 0.05, cell.height)
    cell.strap(vdd_fb_x, nmos_fb.reach[1][0] - 0.05, cell.height)
    cell.strap(vss_fb_x, 0, pmos_fb.reach[1][1] + 0.05)

    # inner nodes pass under the output contacts, next to the rails
    for x in (node_n_x, node_fb_x):
        cell.strap(x, NODE_N - 0.08, nmos.reach[1][1] + 0.05)
    cell.metal1(node_n_x - 0.08, NODE_N - 0.08, node_fb_x + 0.08, NODE_N + 0.08)
    for x in (node_n_x, node_fb_x):
        cell.strap(x, pmos.reach[1][0] - 0.05, NODE_P + 0.08)
    cell.metal1(node_n_x - 0.08, NODE_P - 0.08, node_fb_x + 0.08, NODE_P + 0.08)

    # input A on a poly bridge across both gates
    cell.rect("GatPoly", first[0].left, cell.track(4) - 0.15, second[0].right, cell.track(4) + 0.15)
    cell.poly_contact(cell.column(2), cell.track(4))
    cell.pin("A", cell.column(2) - 0.105, 1.46, cell.column(2) + 0.105, 1.90, at=(cell.column(2), cell.track(4)))

    # output Y, which also drives the feedback gates
    y_low, y_high = nmos.reach[2][0] - 0.05, pmos.reach[2][1] + 0.05
    feedback_pad = feedback[0].left - 0.07
    cell.poly_contact(feedback_pad, cell.track(4))
    cell.metal1(y_x, cell.track(4) - 0.08, feedback_pad + 0.13, cell.track(4) + 0.08)
    cell.pin("Y", y_x - 0.13, y_low, y_x + 0.13, y_high, at=(cell.column(3), cell.track(6)))
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
