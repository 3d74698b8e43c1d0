import sys

from libsentry.layout import Cell

SMALL_N = 0.42
SMALL_P = 0.64
STACK_N = 0.52
STACK_P = 0.78
DRIVE_N = 0.74
DRIVE_P = 1.12

# lower half
NMOS_BOTTOM = 0.48
PMOS_TOP = 3.30
LEVEL_A = 1.22
LEVEL_C = 1.90
LEVEL_D = 2.24
CLK_BRIDGE = (0.97, 1.10)
CLKB_BRIDGE = (2.46, 2.59)
CLKB_FEED = (1.07, 1.20)
CLKB_JOG = (1.55, 1.68)
CLK_PAD = 2.01
QI_LEVEL = 1.44
QB_LEVEL = 1.96
D_X = 3.84

# upper half, mirrored about the VDD rail
PMOS_TOP_UP = 5.04
NMOS_BOTTOM_UP = 6.50
P1 = 5.26
P2 = 5.60
P3 = 5.94
P4 = 6.28
STN = 7.04
STP = 4.30


def build():
    cell = Cell("sentry_pdfsr_1", sites=18, height="double")

    def pad(x, y, upright=False):
        cell.poly_contact(x, y)
        if upright:
            return cell.metal1(x - 0.08, y - 0.13, x + 0.08, y + 0.13)
        return cell.metal1(x - 0.13, y - 0.08, x + 0.13, y + 0.08)

    def landing(x, y, low=0.145, high=0.145):
        cell.via1(x, y)
        cell.metal1(x - 0.105, y - low, x + 0.105, y + high)

    def metal2(x, low, high):
        cell.metal2(x - 0.10, low - 0.145, x + 0.10, high + 0.145)

    def middle(row, index):
        return sum(row.reach[index]) / 2

    def drain(row, index, width=0.16):
        x = row.contacts[index]
        low, high = row.reach[index]
        return cell.metal1(x - width / 2, low - 0.05, x + width / 2, high + 0.05)

    def poly(device, low, high):
        cell.rect("GatPoly", device.left, low, device.right, high)

    # the C-elements sit in the upper half as CE3, CE1, CE2, each on its own diffusion
    # about 0.6 um from the next, and spread no further because the Metal2 of N1, N2,
    # N4 and QI must line up with the transmission gates and the clock-gated inverter
    # below while the Schmitt inverter fills the right end

    # lower rows, left to right
    out_n = cell.row("n", 0.33, NMOS_BOTTOM, DRIVE_N, ["c", 0.13, "c", (0.13, SMALL_N), "c"])
    out_p = cell.row("p", 0.33, PMOS_TOP - DRIVE_P, DRIVE_P, ["c", 0.13, "c", (0.13, SMALL_P), "c"])
    out_last, out_first = zip(out_n.gates, out_p.gates)
    q_x, out_vss, qb_x = out_n.contacts

    # the N1 region is widened by 0.03 toward TG1 so that its poly clears the wider
    # diffusion of the clock-gated inverter
    tg_parts = ["c", 0.13, "c", 0.13, "c", 0.13, ("c", 0.03, 0)]
    tg_n = cell.row("n", D_X - 1.17, NMOS_BOTTOM, SMALL_N, tg_parts)
    tg_p = cell.row("p", D_X - 1.17, PMOS_TOP - SMALL_P, SMALL_P, tg_parts)
    qi_x, n2_x, d_x, n1_x = tg_n.contacts
    tg3_n, tg2_n, tg1_n = tg_n.gates
    tg3_p, tg2_p, tg1_p = tg_p.gates

    cg_parts = ["c", 0.13, ("s", 0.50), 0.13, "c"]
    cg_n = cell.row("n", n1_x - 0.15, NMOS_BOTTOM, STACK_N, cg_parts, spans=[(None, 0.83), None])
    cg_p = cell.row("p", n1_x - 0.15, PMOS_TOP - STACK_P, STACK_P, cg_parts, spans=[(2.73, None), None])
    cg_data, cg_clock = zip(cg_n.gates, cg_p.gates)
    cg_vss = cg_n.contacts[1]

    buffer_parts = ["c", 0.13, ("c", 0, 0.10), 0.13, "c"]
    buf_n = cell.row("n", cg_vss + 0.36, NMOS_BOTTOM, SMALL_N, buffer_parts)
    buf_p = cell.row("p", cg_vss + 0.36, PMOS_TOP - SMALL_P, SMALL_P, buffer_parts)
    to_clk, to_clkb = zip(buf_n.gates, buf_p.gates)
    clk_x, buf_vss, clkb_x = buf_n.contacts

    for pair in (out_last, out_first, cg_data, to_clk, to_clkb):
        cell.gate(pair)

    # lower supplies
    for n_row, p_row in ((out_n, out_p), (cg_n, cg_p), (buf_n, buf_p)):
        x = n_row.contacts[1]
        cell.strap(x, 0, n_row.reach[1][1] + 0.05)
        cell.strap(x, p_row.reach[1][0] - 0.05, 3.78)

    # output inverters
    cell.pin("Q", q_x - 0.105, out_n.reach[0][0] - 0.05, q_x + 0.105, out_p.reach[0][1] + 0.05,
             at=(q_x, cell.track(4)))
    drain(out_n, 2)
    drain(out_p, 2)
    cell.strap(qb_x, out_n.reach[2][1], out_p.reach[2][0])
    qb_pad = out_last[0].centre + 0.135
    pad(qb_pad, QB_LEVEL, upright=True)
    cell.metal1(qb_pad - 0.08, QB_LEVEL - 0.08, qb_x, QB_LEVEL + 0.08)

    # QI reaches the first output gate on poly under the QB strap
    qi_pad = qb_x + 0.37
    cell.rect("GatPoly", out_first[0].left, QI_LEVEL - 0.07, qi_pad, QI_LEVEL + 0.06)
    pad(qi_pad, QI_LEVEL, upright=True)
    cell.strap(qi_x, tg_n.reach[0][0] - 0.05, tg_p.reach[0][1] + 0.05)
    cell.metal1(qi_pad - 0.08, QI_LEVEL - 0.08, qi_x + 0.08, QI_LEVEL + 0.08)
    cell.label("QI", qi_x, cell.track(4))

    # transmission gates
    cell.pin("D", d_x - 0.105, tg_n.reach[2][0] - 0.05, d_x + 0.105, tg_p.reach[2][1] + 0.05,
             at=(d_x, cell.track(4)))
    for x, index in ((n1_x, 3), (n2_x, 1)):
        landing(x, middle(tg_n, index), 0.23, 0.21)
        cell.metal1(x - 0.105, tg_p.reach[index][0] - 0.05, x + 0.105, tg_p.reach[index][1] + 0.05)
        cell.via1(x, middle(tg_p, index))
    cell.label("N1", n1_x, middle(tg_n, 3))
    cell.label("N2", n2_x, middle(tg_n, 1))

    # the D pin cuts the band, so TG1 and TG2 share their gates on poly under it
    # (CLK beside the NMOS row, CLKB beside the PMOS row)
    cell.rect("GatPoly", tg2_n.left, CLK_BRIDGE[0], tg1_n.right, CLK_BRIDGE[1])
    cell.rect("GatPoly", tg2_p.left, CLKB_BRIDGE[0], tg1_p.right, CLKB_BRIDGE[1])
    poly(tg1_n, tg1_n.bottom - 0.18, LEVEL_A)
    poly(tg1_p, LEVEL_C, tg1_p.top + 0.18)
    tg1_pad = d_x + 0.37
    pad(tg1_pad, LEVEL_A, upright=True)
    pad(tg1_pad, LEVEL_C, upright=True)

    # TG3 has the opposite polarity, so CLK reaches it from TG2 on metal and CLKB on
    # a poly jog under that metal
    poly(tg2_n, tg2_n.bottom - 0.18, LEVEL_A)
    poly(tg2_p, CLKB_JOG[0], tg2_p.top + 0.18)
    tg2_pad = d_x - 0.37
    pad(tg2_pad, LEVEL_A, upright=True)
    cell.rect("GatPoly", tg3_n.left, CLKB_JOG[0], tg2_p.right, CLKB_JOG[1])
    poly(tg3_n, tg3_n.bottom - 0.18, CLKB_JOG[1])
    poly(tg3_p, CLK_PAD, tg3_p.top + 0.18)
    tg3_pad = d_x - 0.665
    pad(tg3_pad, CLK_PAD, upright=True)
    cell.metal1(tg3_pad - 0.08, LEVEL_A - 0.08, tg2_pad + 0.08, LEVEL_A + 0.13)
    cell.metal1(tg3_pad - 0.08, LEVEL_A - 0.08, tg3_pad + 0.08, CLK_PAD + 0.13)

    # clock-gated inverter, with CLKB on poly from the buffer and CLK beside the VSS column
    cg_pad = n1_x + 0.38
    pad(cg_pad, LEVEL_D)
    cgc = cg_clock[0]
    poly(cgc, cgc.bottom - 0.18, LEVEL_C)
    pad(cgc.centre, LEVEL_C)
    clk_pad = cgc.centre + 0.48
    poly(cgc, 2.32, cg_clock[1].top + 0.18)
    cell.rect("GatPoly", cgc.left, 2.32, clk_pad, 2.45)
    pad(clk_pad, LEVEL_D)
    cell.rect("GatPoly", cgc.left, CLKB_FEED[0], to_clk[0].right, CLKB_FEED[1])

    # clock buffer
    cell.strap(clk_x, buf_n.reach[0][0] - 0.05, buf_p.reach[0][1] + 0.05)
    cell.strap(clkb_x, buf_n.reach[2][0] - 0.05, buf_p.reach[2][1] + 0.05)
    cell.label("CLK", clk_x, cell.track(4))
    cell.label("CLKB", clkb_x, cell.track(4))
    cell.metal1(tg1_pad - 0.08, LEVEL_A - 0.08, clk_x, LEVEL_A + 0.08)
    cell.metal1(clk_pad - 0.13, LEVEL_D - 0.08, clk_x, LEVEL_D + 0.08)
    cell.metal1(tg1_pad - 0.08, LEVEL_C - 0.08, cgc.centre + 0.13, LEVEL_C + 0.08)
    clkb_pad = to_clk[0].centre + 0.135
    pad(clkb_pad, LEVEL_C)
    cell.metal1(clkb_pad - 0.13, LEVEL_C - 0.08, clkb_x, LEVEL_C + 0.08)
    gate_x = cell.column(14)
    cell.poly_contact(gate_x, cell.track(3))
    cell.pin("GATE", gate_x - 0.105, 1.10, gate_x + 0.105, 1.64, at=(gate_x, cell.track(3)))

    # N4 lands over the stack node of the clock-gated inverter
    n4_x = cell.column(10)
    cell.metal1(cg_pad - 0.13, LEVEL_D - 0.08, n4_x + 0.105, LEVEL_D + 0.08)
    cell.metal1(n4_x - 0.105, LEVEL_D - 0.08, n4_x + 0.105, 3.05)
    cell.via1(n4_x, 2.905)

    # upper rows, left to right
    ce_parts = ["c", 0.13, ("s", 0.305), 0.13, "c"]
    qi_up = 1.965
    ce3_n = cell.row("n", qi_up - 1.095, NMOS_BOTTOM_UP, STACK_N, ce_parts)
    ce3_p = cell.row("p", qi_up - 1.095, PMOS_TOP_UP - STACK_P, STACK_P, ce_parts)
    ce3_a, ce3_b = zip(ce3_n.gates, ce3_p.gates)

    n3_x = n2_x - 0.475
    ce1_parts = [("c", 0, 0.12), 0.13, ("s", 0.305), 0.13, "c"]
    ce1_n = cell.row("n", n3_x - 0.15, NMOS_BOTTOM_UP, STACK_N, ce1_parts)
    ce1_p = cell.row("p", n3_x - 0.15, PMOS_TOP_UP - STACK_P, STACK_P, ce1_parts)
    ce1_b, ce1_a = zip(ce1_n.gates, ce1_p.gates)

    ce2_parts = [("c", 0, 0.05), 0.13, ("s", 0.35), 0.13, "c"]
    ce2_n = cell.row("n", n4_x - 0.15, NMOS_BOTTOM_UP, STACK_N, ce2_parts, spans=[None, (None, 6.85)])
    ce2_p = cell.row("p", n4_x - 0.15, PMOS_TOP_UP - STACK_P, STACK_P, ce2_parts, spans=[None, (4.47, None)])
    ce2_b, ce2_a = zip(ce2_n.gates, ce2_p.gates)
    shared_vss = ce2_n.contacts[1]

    # the Schmitt inverter shares its VSS column with CE2, and its N3b contacts stop
    # short of the inner-node lines beside the rails
    st_parts = [("c", 0, 0.03), 0.13, "c", 0.13, "c"]
    st_n = cell.row("n", shared_vss - 0.15, NMOS_BOTTOM_UP, SMALL_N, st_parts, spans=[None, None, (None, 6.73)])
    st_p = cell.row("p", shared_vss - 0.15, PMOS_TOP_UP - SMALL_P, SMALL_P, st_parts,
                    spans=[None, None, (4.61, None)])
    st_outer, st_inner = zip(st_n.gates, st_p.gates)
    inner_x, n3b_x = st_n.contacts[1:]
    fb_n = cell.row("n", n3b_x + 0.36, NMOS_BOTTOM_UP, SMALL_N, ["c", 0.13, "c"])
    fb_p = cell.row("p", n3b_x + 0.36, PMOS_TOP_UP - SMALL_P, SMALL_P, ["c", 0.13, ("c", 0.34, 0)])
    feedback = (fb_n.gates[0], fb_p.gates[0])
    inner_fb_x, vdd_fb_x = fb_n.contacts
    vss_fb_x = fb_p.contacts[1]

    for pair in (ce3_a, ce3_b, ce1_b, ce1_a, ce2_b, ce2_a, st_outer, st_inner, feedback):
        cell.gate(pair)

    # upper supplies
    for n_row, p_row, index in ((ce3_n, ce3_p, 0), (ce1_n, ce1_p, 1), (ce2_n, ce2_p, 1)):
        x = n_row.contacts[index]
        cell.strap(x, n_row.reach[index][0] - 0.05, cell.height)
        cell.strap(x, 3.78, p_row.reach[index][1] + 0.05)
    cell.strap(vdd_fb_x, 3.78, fb_n.reach[1][1] + 0.05)
    cell.strap(vss_fb_x, fb_p.reach[1][0] - 0.05, cell.height)

    # Schmitt inner nodes
    cell.strap(inner_x, st_n.reach[1][0] - 0.05, STN + 0.08)
    cell.strap(inner_fb_x, fb_n.reach[0][0] - 0.05, STN + 0.08)
    cell.metal1(inner_x - 0.08, STN - 0.08, inner_fb_x + 0.08, STN + 0.08)
    cell.strap(inner_x, STP - 0.08, st_p.reach[1][1] + 0.05)
    cell.strap(inner_fb_x, STP - 0.08, fb_p.reach[0][1] + 0.05)
    cell.metal1(inner_x - 0.08, STP - 0.08, inner_fb_x + 0.08, STP + 0.08)

    # N3b
    cell.strap(n3b_x, st_p.reach[2][0] - 0.05, st_n.reach[2][1] + 0.05)
    cell.label("N3b", n3b_x, P3)
    ce2_b_pad = ce2_b[0].centre + 0.085
    pad(ce2_b_pad, P4)
    feedback_pad = feedback[0].centre - 0.135
    pad(feedback_pad, P4)
    cell.metal1(ce2_b_pad - 0.13, P4 - 0.08, feedback_pad + 0.13, P4 + 0.08)

    # N3, drains joined on Metal2
    n_contact = middle(ce1_n, 0)
    p_contact = middle(ce1_p, 0)
    landing(n3_x, p_contact)
    cell.metal1(n3_x - 0.105, ce1_p.reach[0][0] - 0.05, n3_x + 0.105, P3 + 0.08)
    landing(n3_x, n_contact, 0.21, 0.22)
    metal2(n3_x, p_contact, n_contact)
    cell.label("N3", n3_x, P3)
    cell.rect("GatPoly", st_outer[0].left, P3 - 0.15, st_inner[0].right, P3 + 0.15)
    pad(inner_x, P3)
    ce3_a_pad = ce3_a[0].centre - 0.085
    pad(ce3_a_pad, P3)
    cell.metal1(ce3_a_pad - 0.13, P3 - 0.08, inner_x + 0.13, P3 + 0.08)

    # N4, drains joined on the Metal2 that takes it down
    landing(n4_x, p_contact)
    cell.metal1(n4_x - 0.105, ce2_p.reach[0][0] - 0.05, n4_x + 0.105, ce2_p.reach[0][1] + 0.05)
    cell.via1(n4_x, n_contact)
    cell.metal1(n4_x - 0.105, n_contact - 0.145, n4_x + 0.105, n_contact + 0.145)
    cell.strap(n4_x, P4 - 0.08, n_contact - 0.145)
    metal2(n4_x, 2.905, n_contact)
    cell.label("N4", n4_x, P4)
    ce3_b_pad = ce3_b[0].centre + 0.085
    pad(ce3_b_pad, P4)
    cell.metal1(ce3_b_pad - 0.13, P4 - 0.08, n4_x, P4 + 0.08)

    # QI, drains joined on the Metal2 that takes it down
    landing(qi_up, p_contact)
    cell.metal1(qi_up - 0.105, ce3_p.reach[1][0] - 0.05, qi_up + 0.105, ce3_p.reach[1][1] + 0.05)
    landing(qi_up, n_contact, 0.21, 0.22)
    landing(qi_up, QI_LEVEL)
    metal2(qi_up, QI_LEVEL, n_contact)

    # N1 and N2 land on the CE1 PMOS row, between its contacts
    n1_pad = ce1_a[0].centre + 0.085
    pad(n1_pad, P1)
    cell.via1(n1_x, p_contact)
    cell.metal1(n1_x - 0.105, p_contact - 0.145, n1_x + 0.105, P1 + 0.08)
    cell.metal1(n1_pad - 0.13, P1 - 0.08, n1_x + 0.105, P1 + 0.08)
    metal2(n1_x, middle(tg_n, 3), p_contact)
    cell.poly_contact(ce1_b[0].centre, P1)
    cell.via1(n2_x, p_contact)
    cell.metal1(ce1_b[0].centre - 0.08, p_contact - 0.145, n2_x + 0.105, P2 + 0.08)
    ce2_a_pad = ce2_a[0].centre
    pad(ce2_a_pad, P2)
    cell.metal1(ce1_b[0].centre - 0.08, P2 - 0.08, ce2_a_pad + 0.13, P2 + 0.08)
    metal2(n2_x, middle(tg_n, 1), p_contact)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
