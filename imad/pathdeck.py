import re

from imad.mapping import PathError

CLOCK, RESET = "clk", "rst_n"
CLOCK_SLEW = 0.0966  # ns at the clock port, in both tools; a value of every written delay index
START_TOLERANCE = 0.05  # share of VDD within which a path net starts at the level its vector gives
STEP = 10e-12  # largest ngspice step of a path run; 2 ps moved an arrival of 669 ps by 0.65 ps
WINDOW = 8e-9  # time after the clock edge by which every path has arrived
DRIVEN = "imad_driven"  # the net of a pin that a stage study drives from a source of its own
PAIRS_PER_LINE = 6  # time and level pairs on each continuation line of a long PWL


def spice_name(net):
    return re.sub(r"[^\w]", "_", net)


def stage_nets(case):
    """The net of each stage's output, the launch register's first: (pin, net, edge) of the odd pins of the
    case. Each stage's input is on the net of the stage before it, and the last net is the capture pin's."""
    outputs = case.pins[1:-1:2]
    for k, (pin, net, _) in enumerate(outputs[1:], 1):
        following = case.pins[2 * k]
        if following[1] != outputs[k - 1][1]:
            raise PathError(f"{case.name}: {following[0]} is not on the net {outputs[k - 1][1]} of "
                            f"{outputs[k - 1][0]}")
    if case.pins[-1][1] != outputs[-1][1]:
        raise PathError(f"{case.name}: {case.pins[-1][0]} is not on the net of {outputs[-1][0]}")
    return outputs


def pwl_lines(pairs):
    """A PWL list of (time, level) pairs as SPICE continuation lines."""
    from imad.spice import number

    text = [f"{number(time)} {number(level)}" for time, level in pairs]
    return ["+ " + " ".join(text[k:k + PAIRS_PER_LINE]) for k in range(0, len(text), PAIRS_PER_LINE)]


def path_deck(conditions, design, case, netlists, simulation, flop_cell, latch_levels, drive=None, waveform=None,
              step=STEP, label=""):
    """One transient of the whole mapped design in the state of the case's vector: the clock rises once, every
    input and the reset hold their levels, and the registers start from .ic levels of their latch nodes. The
    deck measures the crossing of every stage's output net from the clock's threshold.
    A stage study passes `drive` as (instance, pin, input edge, [(time, level), ...]): that pin alone leaves its
    net for one of its own, driven by the PWL, and the crossing of that net is measured too. `waveform` names a
    file that receives every stage net's waveform; that run goes on to the end of its window, because a slow net
    is still short of its upper slew threshold when the capture pin has passed the early stop."""
    from imad.characterise import T0
    from imad.spice import Deck, number, render

    vdd = conditions.vdd
    for edge in ("rise", "fall"):
        if conditions.threshold("input", edge) != conditions.threshold("output", edge):
            raise PathError(f"{conditions.corner}: input and output thresholds differ on {edge}, so a stage "
                            f"net has no single crossing")
    before, after = simulation.levels(case.vector)
    instances = []
    for instance in design.instances:
        ports = netlists[instance.cell][1]
        nets = []
        for port in ports:
            if port in ("VDD", "VSS"):
                nets.append(port)
            elif drive and (instance.name, port) == drive[:2]:
                nets.append(DRIVEN)
            elif port in instance.pins:
                nets.append(spice_name(instance.pins[port]))
            else:
                nets.append(f"nc_{spice_name(instance.name)}_{port}")  # an output the design leaves open
        instances.append({"name": spice_name(instance.name), "nets": nets, "cell": instance.cell})
    if drive and not any(DRIVEN in instance["nets"] for instance in instances):
        raise PathError(f"{case.name}: the design has no pin {drive[0]}/{drive[1]} to drive")
    initial = []
    for flop in design.flops:
        for node, level in latch_levels(0, before[flop.pins["D"]], 1, case.vector[flop.name]):
            initial.append((f"x{spice_name(flop.name)}.{node}".lower(), number(level * vdd)))
    inputs = [(spice_name(net), number(case.vector[net] * vdd)) for net in design.inputs if net not in (CLOCK, RESET)]
    # every other net starts the operating point at its logic level, which spares ngspice its gmin stepping
    driven = set(design.inputs)
    nodeset = [(spice_name(net), number(level * vdd)) for net, level in sorted(before.items())
               if net not in driven and net in simulation.nets]
    ramp = conditions.ramp(CLOCK_SLEW, "rise")
    target = case.pins[-1]
    rising = target[2] == "rise"
    checks = [(f"s{k}", spice_name(net), number((0 if edge == "rise" else 1) * vdd))
              for k, (_, net, edge) in enumerate(case.pins[1:])]
    crossings = [(f"t{k}", spice_name(net), edge, number(conditions.threshold("output", edge)))
                 for k, (_, net, edge) in enumerate(stage_nets(case))]
    source = None
    if drive:
        crossings.append(("driven", DRIVEN, drive[2], number(conditions.threshold("input", drive[2]))))
        source = {"net": DRIVEN, "lines": pwl_lines(drive[3])}
    text = render(
        "path.sp.j2",
        case=case.name, corner=conditions.corner, section=conditions.section, temp=number(conditions.temp),
        vdd=number(vdd), netlists=sorted({str(path) for path, _ in netlists.values()}), clock=CLOCK, reset=RESET,
        clock_pwl=f"0 0 {number(T0)} 0 {number(T0 + ramp)} {number(vdd)}", inputs=inputs, instances=instances,
        initial=initial, nodeset=nodeset, step=number(step), stop=number(T0 + ramp + WINDOW), before=number(T0 / 2),
        target=spice_name(target[1]), edge=target[2], threshold=number(conditions.threshold("input", "rise")),
        output_threshold=number(conditions.threshold("output", target[2])),
        stop_level=number(0.9 * vdd if rising else 0.1 * vdd), stop_sense=">" if rising else "<", checks=checks,
        crossings=crossings, drive=source, waveform=str(waveform) if waveform else "",
        probes=[spice_name(net) for _, net, _ in stage_nets(case)],
    )
    name = f"path_{spice_name(case.name)}{'_' + label if label else ''}"
    return Deck(name, text, [case.name], 1, {"case": case.name, "label": label})


def spice_arrival(record, case, vdd, time_unit):
    """Arrival at the capture pin from the clock's threshold in library time units; every path net must have
    started at the level its vector gives."""
    for k, (pin, _, edge) in enumerate(case.pins[1:]):
        level = record.get(f"s{k}")
        start = 0.0 if edge == "rise" else vdd
        if level is None:
            raise PathError(f"ngspice run of {case.name} has no start level of {pin}")
        if abs(level - start) > START_TOLERANCE * vdd:
            raise PathError(f"ngspice run of {case.name}: {pin} starts at {level:.3f} V, not within "
                            f"{START_TOLERANCE:.0%} of {start:g} V")
    if record.get("arrival") is None:
        raise PathError(f"ngspice run of {case.name} has no arrival")
    return record["arrival"] / time_unit
