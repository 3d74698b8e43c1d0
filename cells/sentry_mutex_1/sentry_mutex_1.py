import sys

from libsentry.layout import CONTACT, METAL1_MIN, Cell
from libsentry.layout.latch import landing, pad

NAND_N = 0.70
NAND_P = 0.94
FILTER_N = 0.40
FILTER_P = 0.60
GRANT_N = 0.74
GRANT_P = 1.12

# the rows leave a band of 0.92 between them, the least that stacks the two crossing pads
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 2.12
LEFT = 0.13

# the gap between the strips is 0.03 above the Activ space, so that each crossing contact keeps
# 0.18 of Metal1 from the other output's strap
BREAK = 0.24

# the pmos rows end at 3.06 so that a poly bar above them clears the R1 and R2 endcaps
# by 0.18 and the n-tap by 0.08
BAR = (3.42, 3.55)

# N2 reaches its own strap on a poly line under the N1 strap, N1 on one above it under the N2 strap
LOW_Y = 1.42
HIGH_Y = 1.90
PIN_Y = 1.68
PIN_WIDTH = 0.21
ENDCAP = 0.05

# the input pads hang off their gates towards the filter gates, 0.18 from them, under pins on Metal2 tracks 2 and 7
R1_PAD = 0.97
R2_PAD = 3.35

# grant stage right of the latch, with the columns F1, B1, G2, G1, B2 and F2; its gates keep 0.30
# from the tap implants
STAGE_LEFT = 4.40
STAGE_N_BOTTOM = 0.50
STAGE_P_TOP = 3.30

# F1 reaches its inverter on a poly line under the B1 strap, from a pad 0.18 clear of the N1 gate
F1_PAD = (4.21, 1.68)
B1_PAD_Y = 1.76

# each grant reaches the other grant's NOR gate on a poly line under the other grant's strap; the
# two lines lie 0.48 apart so that their pads keep the poly spacing
GRANT_BAR_Y = 1.25
G1_CROSS = (0.155, 1.95)
G2_CROSS = (-0.155, 1.47)

# B2 runs round the F2 landing, from its nmos contact to its gate and on to its pmos contact
B2_LOW = 1.59
B2_HIGH = 2.32
B2_PAD_Y = 1.64
F2_LANDING = (7.75, 1.955)

# F2 crosses the latch on Metal2 above the pin vias of Metal1 track 4
F2_RUN_Y = 2.235


def line(cell, left, right, y, height=METAL1_MIN):
    return cell.metal1(left, y - height / 2, right, y + height / 2)


def latch(cell):
    """Cross-coupled NAND gates with the metastability filter; returns the filter outputs F1 and F2."""
    half = METAL1_MIN / 2

    # left rows: F2, filter, N1 or VSS, R1, stack node or VDD, N2, N1
    # right rows: N2, N1, stack node or VDD, R2, VSS or N2, filter, F1
    filter_n, filter_p = (0.13, FILTER_N), (0.13, FILTER_P)
    left_n = cell.row("n", LEFT, NMOS_BOTTOM, NAND_N, ["c", filter_n, "c", 0.13, ("s", 0.38), 0.13, "c"])
    right_start = round(LEFT + 1.91 + BREAK, 6)
    right_n = cell.row("n", right_start, NMOS_BOTTOM, NAND_N, ["c", 0.13, ("s", 0.38), 0.13, "c", filter_n, "c"])

    # the link under each pmos row joins the two contacts of its NAND output, so the supply
    # contact between them keeps to the upper part of the row
    link = (PMOS_BOTTOM + 0.02, PMOS_BOTTOM + 0.02 + METAL1_MIN)
    supply = (link[1] + 0.18 + ENDCAP, None)
    left_p = cell.row("p", LEFT, PMOS_BOTTOM, NAND_P, ["c", filter_p, "c", 0.13, "c", 0.13, "c"],
                      [None, None, supply, None])
    right_p = cell.row("p", right_start, PMOS_BOTTOM, NAND_P, ["c", 0.13, "c", 0.13, "c", filter_p, "c"],
                       [None, supply, None, None])

    # gates; the filter and cross-coupled columns rise to the bars above the pmos rows
    f2_gate, r1_gate, n2_gate = zip(left_n.gates, left_p.gates)
    n1_gate, r2_gate, f1_gate = zip(right_n.gates, right_p.gates)
    for column in (f2_gate, n2_gate, n1_gate, f1_gate):
        cell.gate(column, top=BAR[1])
    for column in (r1_gate, r2_gate):
        cell.gate(column)
    cell.rect("GatPoly", f2_gate[0].left, BAR[0], n2_gate[0].right, BAR[1])
    cell.rect("GatPoly", n1_gate[0].left, BAR[0], f1_gate[0].right, BAR[1])

    f2_x, vss_left, n1_x = left_n.contacts
    n2_x, vss_right, f1_x = right_n.contacts
    _, n1_far, vdd_left, _ = left_p.contacts
    _, vdd_right, n2_far, _ = right_p.contacts
    p_top_metal = left_p.reach[0][1] + ENDCAP

    # supplies
    for x, reach in ((vss_left, left_n.reach[1]), (vss_right, right_n.reach[1])):
        cell.strap(x, 0, reach[1] + ENDCAP)
    for x, reach in ((vdd_left, left_p.reach[2]), (vdd_right, right_p.reach[1])):
        cell.strap(x, reach[0] - ENDCAP, cell.height)

    # NAND outputs: a strap through the band and a link under the pmos row to the far contact
    for x, far in ((n1_x, n1_far), (n2_x, n2_far)):
        cell.strap(x, left_n.reach[0][0] - ENDCAP, p_top_metal)
        cell.strap(far, link[0], p_top_metal)
        cell.metal1(min(x, far) - half, link[0], max(x, far) + half, link[1])

    # crossings: N2 runs from its inner gate under the N1 strap, N1 from its inner gate under the N2 strap
    cross_n2 = round(n2_x - 0.15, 6)
    cross_n1 = round(n1_x + 0.15, 6)
    cell.rect("GatPoly", n2_gate[0].left, LOW_Y - 0.065, cross_n2, LOW_Y + 0.065)
    cell.rect("GatPoly", cross_n1, HIGH_Y - 0.065, n1_gate[0].right, HIGH_Y + 0.065)
    cell.poly_contact(cross_n2, LOW_Y)
    cell.poly_contact(cross_n1, HIGH_Y)
    line(cell, cross_n2 - CONTACT / 2 - ENDCAP, n2_x, LOW_Y)
    cell.metal1(n1_x, HIGH_Y - half, cross_n1 + CONTACT / 2 + ENDCAP, link[1])
    cell.label("N1", n1_x, PIN_Y)
    cell.label("N2", n2_x, PIN_Y)

    # filter outputs
    for x in (f2_x, f1_x):
        cell.strap(x, left_n.reach[0][0] - ENDCAP, p_top_metal)

    # requests
    for name, pad_x, column in (("R1", R1_PAD, 2), ("R2", R2_PAD, 7)):
        cell.poly_contact(pad_x, PIN_Y)
        x = cell.column(column)
        cell.pin(name, x - PIN_WIDTH / 2, 1.46, x + PIN_WIDTH / 2, 1.90, at=(x, PIN_Y))
    return f1_x, f2_x


def grant_stage(cell, f1_x, f2_x):
    """Inverters of F1 and F2 and the NOR gates that interlock the grants."""
    half = METAL1_MIN / 2

    # nmos: B1, F1, VSS, B1, G1, G2, VSS, G1, G2, B2, VSS, F2, B2; the pmos row breaks over the middle VSS
    nmos = cell.row("n", STAGE_LEFT, STAGE_N_BOTTOM, GRANT_N,
                    ["c", 0.13, "c", 0.13, "c", 0.13, ("c", 0.255, 0.255), 0.13, "c", 0.13, "c", 0.13, "c"],
                    [None, None, None, (None, GRANT_BAR_Y - 0.08 - 0.18 - ENDCAP), None, None, None])
    p_bottom = round(STAGE_P_TOP - GRANT_P, 6)
    left_p = cell.row("p", STAGE_LEFT, p_bottom, GRANT_P, ["c", 0.13, "c", 0.13, ("s", 0.38), 0.13, "c"])
    right_p = cell.row("p", round(nmos.gates[3].left - 0.34, 6), p_bottom, GRANT_P,
                       ["c", 0.13, ("s", 0.38), 0.13, "c", 0.13, "c"],
                       [None, (B2_HIGH + half + 0.18 + ENDCAP, None), None])
    for column in zip(nmos.gates, left_p.gates + right_p.gates):
        cell.gate(column)
    f1_gate, b1_gate, g2_gate, g1_gate, b2_gate, f2_gate = (device.centre for device in nmos.gates)

    b1_x, vss_left, g1_n, vss_middle, g2_n, vss_right, b2_x = nmos.contacts
    _, vdd_left, g1_p = left_p.contacts
    g2_p, vdd_right, _ = right_p.contacts
    n_low = nmos.reach[0][0] - ENDCAP
    p_high = left_p.reach[0][1] + ENDCAP

    # supplies
    for index in (1, 3, 5):
        cell.strap(nmos.contacts[index], 0, nmos.reach[index][1] + ENDCAP)
    for row in (left_p, right_p):
        cell.strap(row.contacts[1], row.reach[1][0] - ENDCAP, cell.height)

    # B1: a strap over the band and a pad on its NOR gate
    cell.strap(b1_x, n_low, p_high)
    pad(cell, b1_gate, B1_PAD_Y)
    line(cell, b1_x - half, b1_gate + half, B1_PAD_Y)

    # F1 from the filter's contact, on poly under the B1 strap
    x, y = F1_PAD
    pad(cell, x, y)
    cell.metal1(f1_x - half, y - 0.13, x + half, y + 0.13)
    cell.rect("GatPoly", x, y - 0.065, f1_gate, y + 0.065)

    # grants: nmos contact, bar over the nmos gate, strap up to the pmos contact
    for n_x, p_x in ((g1_n, g1_p), (g2_n, g2_p)):
        cell.strap(n_x, n_low, GRANT_BAR_Y)
        line(cell, min(n_x, p_x) - half, max(n_x, p_x) + half, GRANT_BAR_Y)
        cell.strap(p_x, GRANT_BAR_Y, p_high)

    # interlock: G1 to the gate of the G2 NOR, G2 to the gate of the G1 NOR, each on poly under the other strap
    for p_x, (offset, y), gate in ((g1_p, G1_CROSS, g1_gate), (g2_p, G2_CROSS, g2_gate)):
        x = round(p_x + offset, 6)
        pad(cell, x, y)
        cell.metal1(min(x, p_x) - half, y - 0.13, max(x, p_x) + half, y + 0.13)
        cell.rect("GatPoly", min(x, gate), y - 0.065, max(x, gate), y + 0.065)

    # pins on Metal2 tracks 12 and 14
    g1_column, g2_column = cell.column(12), cell.column(14)
    cell.pin("G1", g1_column - 0.185, PIN_Y - PIN_WIDTH / 2, g1_p + half, PIN_Y + PIN_WIDTH / 2, at=(g1_column, PIN_Y))
    cell.pin("G2", g2_p - half, PIN_Y - PIN_WIDTH / 2, g2_column + 0.185, PIN_Y + PIN_WIDTH / 2, at=(g2_column, PIN_Y))

    # B2 round the F2 landing, with its pad shifted away from the F2 gate
    b2_pad = round(b2_gate + 0.065 - 0.15, 6)
    cell.strap(b2_x, n_low, B2_LOW + half)
    cell.strap(b2_x, B2_HIGH - half, p_high)
    line(cell, b2_pad - half, b2_x + half, B2_LOW)
    line(cell, b2_pad - half, b2_x + half, B2_HIGH)
    cell.strap(b2_pad, B2_PAD_Y - 0.13, B2_HIGH)
    cell.poly_contact(b2_pad, B2_PAD_Y)

    # F2 from the far filter contact: Metal2 over the latch, down onto a pad joined to its gate
    x, y = F2_LANDING
    cell.poly_contact(x, y)
    cell.rect("GatPoly", x, y - 0.15, f2_gate, y + 0.15)
    cell.metal1(x - 0.215, y - 0.105, x + 0.215, y + 0.105)
    cell.via1(x, y)
    cell.via1(f2_x, F2_RUN_Y)
    cell.metal1(f2_x - 0.105, F2_RUN_Y - 0.145, f2_x + 0.105, F2_RUN_Y + 0.145)
    cell.metal2(f2_x - 0.145, F2_RUN_Y - 0.10, x + 0.10, F2_RUN_Y + 0.10)
    cell.metal2(x - 0.10, y - 0.145, x + 0.10, F2_RUN_Y + 0.10)


def build():
    cell = Cell("sentry_mutex_1", sites=18)
    f1_x, f2_x = latch(cell)
    grant_stage(cell, f1_x, f2_x)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
