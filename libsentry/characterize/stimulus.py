from dataclasses import dataclass

from libsentry.characterize.spice import LOADS, MAX_STEP, SLEW_HIGH, SLEW_LOW, header, instance, pwl, ramp

SIDE_TIME = 0.5     # ns, side inputs settle the stored state here
EDGE_TIME = 2.0     # ns, the measured edge starts here
SIDE_RAMP = 0.02    # ns, full swing of a side input


@dataclass(frozen=True)
class ArcPlan:
    """One measured input edge and the levels that the other inputs hold."""

    related: str
    edge: str                # rise or fall, of the related input
    pin: str
    output_edge: str
    sense: str
    when: str
    start: dict              # input levels at time zero (0 or 1)
    side: dict               # side input levels set at SIDE_TIME, after the start levels

    def events(self, slew):
        """Per input, (start, full-swing time, level) events, the first being the level at zero."""
        result = {}
        for pin, level in self.start.items():
            events = [(0.0, 0.0, level)]
            if pin in self.side and self.side[pin] != level:
                events.append((SIDE_TIME, SIDE_RAMP, self.side[pin]))
            if pin == self.related:
                events.append((EDGE_TIME, ramp(slew), 1 if self.edge == "rise" else 0))
            result[pin] = events
        return result


@dataclass(frozen=True)
class StatePlan:
    """An input vector and, in when, the output levels held with it."""

    when: str
    vector: dict


def combinational_inverter(spec):
    (pin,), (output,) = spec.inputs, spec.outputs
    return [
        ArcPlan(pin, "rise", output, "fall", "negative_unate", "", {pin: 0}, {}),
        ArcPlan(pin, "fall", output, "rise", "negative_unate", "", {pin: 1}, {}),
    ]


def celement(spec):
    """Each input moves last: the other input already holds the new level."""
    output = spec.outputs[0]
    plans = []
    for pin in spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        high = "&".join(others)
        low = "&".join(f"!{other}" for other in others)
        plans.append(ArcPlan(pin, "rise", output, "rise", "positive_unate", high,
                             {name: 0 for name in spec.inputs}, {other: 1 for other in others}))
        plans.append(ArcPlan(pin, "fall", output, "fall", "positive_unate", low,
                             {name: 1 for name in spec.inputs}, {other: 0 for other in others}))
    return plans


def arc_plans(spec):
    if spec.kind == "combinational" and len(spec.inputs) == 1 and spec.function.get(spec.outputs[0]) == "!" + spec.inputs[0]:
        return combinational_inverter(spec)
    if spec.kind == "celement":
        return celement(spec)
    raise ValueError(f"{spec.name}: no arc plan for a {spec.kind} cell of this function")


def state_plans(spec):
    """Every input vector, and for a C-element each stored level that it can hold."""
    if spec.kind == "combinational":
        (pin,), (output,) = spec.inputs, spec.outputs
        return [StatePlan(f"{pin}&!{output}", {pin: 1}), StatePlan(f"!{pin}&{output}", {pin: 0})]
    if spec.kind == "celement":
        output = spec.outputs[0]
        plans = []
        count = len(spec.inputs)
        for code in range(2 ** count):
            vector = {pin: (code >> (count - 1 - k)) & 1 for k, pin in enumerate(spec.inputs)}
            levels = set(vector.values())
            stored = sorted(levels) if len(levels) > 1 else [vector[spec.inputs[0]]]
            for value in stored:
                terms = [pin if vector[pin] else f"!{pin}" for pin in spec.inputs]
                terms.append(output if value else f"!{output}")
                plans.append(StatePlan("&".join(terms), vector))
        return plans
    raise ValueError(f"{spec.name}: no state plan for a {spec.kind} cell")


def _sources(spec, events, vdd):
    return "".join(f"v{pin.lower()} {pin.lower()} 0 {pwl(pin_events, vdd)}\n" for pin, pin_events in events.items())


def _supplies():
    return "vvdd vdd 0 {vdd}\nvvss vss 0 0\n"


def settle(load):
    """Time after the input ramp for the output to finish, generous for the weakest output."""
    return 0.5 + 40.0 * load


def arc_deck(spec, plan, slew, corner, netlist):
    """All seven loads of one input slew, in one ngspice process."""
    vdd = corner.vdd
    events = plan.events(slew)
    edge_end = EDGE_TIME + ramp(slew)
    step = MAX_STEP
    related, output = plan.related.lower(), plan.pin.lower()
    first, second = (SLEW_LOW, SLEW_HIGH) if plan.output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    cross = f"td={EDGE_TIME - 0.001:.6g}n"
    runs = ""
    for load in LOADS:
        stop = edge_end + settle(load)
        runs += (
            f"alterparam cload={load * 1e-12:.6g}\n"
            "reset\n"
            f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n\n"
            f"meas tran delay trig v({related}) val={vdd / 2:.6g} {plan.edge}=1 {cross} "
            f"targ v({output}) val={vdd / 2:.6g} {plan.output_edge}=1 {cross}\n"
            f"meas tran first when v({output})={first * vdd:.6g} {plan.output_edge}=1 {cross}\n"
            f"meas tran second when v({output})={second * vdd:.6g} {plan.output_edge}=1 {cross}\n"
            f"meas tran charge integ i(vvdd) from={EDGE_TIME:.6g}n to={stop:.6g}n\n"
            f"meas tran leak avg i(vvdd) from={stop - 0.2:.6g}n to={stop:.6g}n\n"
            f"meas tran input integ i(v{related}) from={EDGE_TIME:.6g}n to={edge_end + 0.5:.6g}n\n"
            f"echo point {load:.6g} {stop:.6g} $&delay $&first $&second $&charge $&leak $&input\n"
        )
    return (
        f"* {spec.name} {plan.related} {plan.edge} to {plan.pin} {plan.output_edge}, slew {slew} ns\n"
        + header(corner, netlist)
        + ".param cload=1f\n"
        + instance(netlist, spec.name)
        + _supplies()
        + _sources(spec, events, vdd)
        + f"cload {output} 0 {{cload}}\n"
        + ".control\n"
        + runs
        + "quit\n"
        + ".endc\n"
        + ".end\n"
    )


def state_deck(spec, plan, corner, netlist):
    """Operating point of a hold state; nodesets pick the stored level of a bistable cell."""
    vdd = corner.vdd
    wanted = {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in plan.when.split("&")}
    nodeset = [f"v({pin.lower()})={wanted[pin] * vdd:.6g}" for pin in spec.outputs]
    for node, follows in spec.storage.items():
        level = wanted[follows.lstrip("!")]
        level = 1 - level if follows.startswith("!") else level
        nodeset.append(f"v(xdut.{node})={level * vdd:.6g}")
    sources = "".join(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.6g}\n" for pin, level in plan.vector.items())
    levels = "".join(f"let level_{pin.lower()} = v({pin.lower()})\n" for pin in spec.outputs)
    echoed = " ".join(f"$&level_{pin.lower()}" for pin in spec.outputs)
    return (
        f"* {spec.name} leakage with {plan.when}\n"
        + header(corner, netlist)
        + instance(netlist, spec.name)
        + _supplies()
        + sources
        + f".nodeset {' '.join(nodeset)}\n"
        + ".control\n"
        + "op\n"
        + "let leak = i(vvdd)\n"
        + levels
        + f"echo state $&leak {echoed}\n"
        + "quit\n"
        + ".endc\n"
        + ".end\n"
    )
