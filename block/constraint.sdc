current_design sentry_block

# data register
set clk_period 5.0
create_clock -name gate -period $clk_period [get_ports gate]
set_input_delay [expr {0.2 * $clk_period}] -clock gate [get_ports {d[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock gate [get_ports {q[*]}]

# handshake ports
# req_in, ack_in and reset come from self-timed neighbours that share no clock
# with gate, and each passes a Schmitt inverter first, so they are false paths
# with slow edges. req_out and ack_out go to such neighbours and are false paths
# too, which leaves these five ports without input or output delay on purpose.
set_input_transition 1.0 [get_ports {req_in ack_in reset}]
set_false_path -from [get_ports {req_in ack_in reset}]
set_false_path -to [get_ports {req_out ack_out}]

# handshake loops
# Every stage closes a loop with its neighbours through the acknowledge inverters.
# The loops are self-timed, so they are broken at the acknowledge input of each
# reset gate. OpenSTA's loop search does not see disabled arcs, so check_setup
# still counts the loops and the timer cuts a few arcs of its own as well.
# No clock reaches the FIFO control, so its paths are left untimed, and only the
# slew, capacitance and fanout limits apply to it.
set_disable_timing -from A -to X [get_cells {ack_gate*}]
