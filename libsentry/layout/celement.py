# band lines between the rows, below and above the input pads on track 4
LOWER = 1.55
UPPER = 1.89


def finish(cell, nmos, pmos, keeper, inputs, inverter_pad, output_column):
    """Supplies, state node X, input pins, keeper and inverter gates, and the output pin Q.

    The rows' contacts are, in order, the left supply, X, the right supply and Q; keeper
    is the (nmos, pmos) gate pair of the keeper; inputs pairs each input pin with its
    Metal2 column; inverter_pad is the x of the output inverter's poly pad.
    """
    supply_left, x_node, supply_right, q_node = nmos.contacts

    # supplies
    for x, index in ((supply_left, 0), (supply_right, 2)):
        cell.strap(x, 0, nmos.reach[index][1] + 0.05)
        cell.strap(x, pmos.reach[index][0] - 0.05, cell.height)

    # state node
    cell.strap(x_node, nmos.reach[1][0] - 0.05, pmos.reach[1][1] + 0.05)
    cell.label("X", x_node, cell.track(3))

    # inputs
    for name, column in inputs:
        x = cell.column(column)
        cell.poly_contact(x, cell.track(4))
        cell.pin(name, x - 0.105, 1.46, x + 0.105, 1.90, at=(x, cell.track(4)))

    # keeper gate from Q on the lower line, inverter gate from X on the upper line
    keeper_x = keeper[0].centre
    cell.poly_contact(keeper_x, LOWER)
    cell.metal1(keeper_x - 0.13, LOWER - 0.08, q_node + 0.13, LOWER + 0.08)
    cell.poly_contact(inverter_pad, UPPER)
    cell.metal1(x_node - 0.08, UPPER - 0.08, inverter_pad + 0.13, UPPER + 0.08)

    # output
    q_low, q_high = nmos.reach[3][0] - 0.05, pmos.reach[3][1] + 0.05
    cell.pin("Q", q_node - 0.13, q_low, q_node + 0.13, q_high, at=(cell.column(output_column), cell.track(6)))
