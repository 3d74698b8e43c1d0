# Hold-state rule

The hold-state rule is not built yet. It stands in signoff/pending as brief:deck:sentry_holdstate, and this page states what it must do when it is written.

The rule reads the netlist that `signoff extract` writes, through a reader delegate that turns the sg13_lv_nmos and sg13_lv_pmos calls into MOS4 devices. A circuit with no MOS device is an error. From the channel graph it finds the state nodes, whose only drivers are series stacks that can all be off at once, and the keepers, feedback inverters that take a node or its inverse as input and drive it back.

The cell is then evaluated at switch level over every input vector in every reachable hold state. A state node without a keeper that floats in a fault-free hold state is reported as HOLD.float.

For HOLD.upset every storage node is upset in turn, one at a time. Storage nodes include the nodes held by feedback, such as the nodes of each input latch of sentry_hlrlatch_1, and not only the nodes that series stacks leave undriven. After each upset the cell is allowed to settle, and every node that then floats and has no keeper is reported as HOLD.upset. Upsetting only the state nodes is not enough. In sentry_hlrlatch_1 without its C-element keeper, a flipped C-element output is driven back by the two latches, while a strike on one latch leaves the C-element inputs unequal and its output floating until the next clock. That copy is a rule case that must give HOLD.upset.

| rule | reported when |
|---|---|
| HOLD.float | a state node without keeper floats in a fault-free hold state |
| HOLD.upset | a node without keeper floats after a single upset of any storage node and the settling that follows |
