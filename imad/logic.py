import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

GATES = {
    "and": lambda values: all(values),
    "nand": lambda values: not all(values),
    "or": lambda values: any(values),
    "nor": lambda values: not any(values),
    "xor": lambda values: sum(values) % 2 == 1,
    "xnor": lambda values: sum(values) % 2 == 0,
    "buf": lambda values: values[0],
    "not": lambda values: not values[0],
}
OPERATORS = {"and": "&", "or": "|", "xor": "^"}
CONSTANTS = {"0": False, "1": True, "1'b0": False, "1'b1": True}

# flip-flop UDP of the kit and the ports read from it
FLOP = "ihp_dff_r"
FLOP_PORTS = ("q", "clk", "d", "r")


class LogicError(Exception):
    pass


@dataclass
class Function:
    cell: str
    inputs: list
    outputs: list
    expressions: dict  # output: Liberty function
    gates: list = field(repr=False, default_factory=list)
    primitives: dict = field(repr=False, default_factory=dict)
    conditions: dict = field(default_factory=dict)  # (pin, output): side states of the Verilog's conditional paths

    def evaluate(self, state):
        nets = {name: bool(value) for name, value in state.items()}
        for kind, output, inputs in self.gates:
            values = [nets[name] for name in inputs]
            if kind in GATES:
                nets[output] = GATES[kind](values)
            else:
                nets[output] = self.primitives[kind](values)
        return {name: int(nets[name]) for name in self.outputs}


@dataclass
class Sequential:
    cell: str
    inputs: list
    outputs: list
    state: tuple  # stored and inverted state, as in the Liberty ff group
    clocked_on: str
    next_state: str
    clear: str
    functions: dict  # output: Liberty function of the state
    gates: list = field(repr=False, default_factory=list)
    primitives: dict = field(repr=False, default_factory=dict)
    clear_net: str = field(repr=False, default="")

    @property
    def expressions(self):
        return self.functions

    def _nets(self, levels):
        nets = {**CONSTANTS, **{name: bool(value) for name, value in levels.items()}}
        for kind, output, inputs in self.gates:
            values = [nets[name] for name in inputs]
            nets[output] = GATES[kind](values) if kind in GATES else self.primitives[kind](values)
        return nets

    def evaluate(self, levels):
        """Output levels for the input levels and the stored state (self.state[0])."""
        nets = self._nets(levels)
        return {name: int(nets[name]) for name in self.outputs}

    def cleared(self, levels):
        return self._nets(levels)[self.clear_net]


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str  # positive_unate or negative_unate
    when: str  # Liberty condition, empty for an unconditional arc
    states: tuple  # legal side states, each a tuple of (pin, level) pairs

    @property
    def name(self):
        label = f"{self.pin}->{self.output}"
        return f"{label}[{self.when}]" if self.when else label

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def _module_text(text, cell):
    match = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\((.*?)\);(.*?)^\s*endmodule", text, re.M | re.S)
    if not match:
        raise LogicError(f"the Verilog view has no module {cell}")
    return match.group(2)


def _udp_tables(text):
    primitives = {}
    for match in re.finditer(r"primitive\s+(\w+)\s*\((.*?)\);(.*?)endprimitive", text, re.S):
        name, body = match.group(1), match.group(3)
        if re.search(r"\breg\b", body):
            continue
        rows = []
        table = re.search(r"table(.*?)endtable", body, re.S)
        for line in table.group(1).splitlines():
            line = line.split("//")[0].strip().rstrip(";")
            if not line:
                continue
            levels, output = line.split(":")
            rows.append((levels.split(), output.strip()))
        primitives[name] = rows
    return primitives


def _udp_function(rows):
    def evaluate(values):
        for levels, output in rows:
            if output not in "01":
                continue
            if all(level == "?" or level == str(int(value)) for level, value in zip(levels, values)):
                return output == "1"
        raise LogicError(f"no UDP row matches inputs {values}")
    return evaluate


def _udp_expression(rows, inputs):
    terms = []
    for levels, output in rows:
        if output != "1" or any(level not in "01?" for level in levels):
            continue
        literals = [name if level == "1" else f"!{name}" for level, name in zip(levels, inputs) if level != "?"]
        terms.append("(" + "&".join(literals) + ")")
    return "(" + "|".join(terms) + ")"


def _conditions(specify, cell):
    """Side states of the conditional paths of a specify block, by (pin, output); ifnone paths are not states."""
    result = {}
    for condition, pin, output in re.findall(r"\bif\s*\((.*?)\)\s*\(\s*(?:posedge|negedge)?\s*(\w+)\s*=>\s*\(\s*(\w+)",
                                             specify, re.S):
        terms = [term.strip().strip("()").strip() for term in condition.split("&&")]
        state = []
        for term in terms:
            match = re.fullmatch(r"(\w+)\s*==\s*1'b([01])", term)
            if not match:
                raise LogicError(f"{cell}: unparsed specify condition {condition.strip()!r}")
            state.append((match.group(1), int(match.group(2))))
        states = result.setdefault((pin, output), [])
        if tuple(sorted(state)) not in states:
            states.append(tuple(sorted(state)))
    return result


def _ports(body):
    inputs, outputs = [], []
    for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
        target = inputs if kind == "input" else outputs
        target.extend(name.strip() for name in names.split(","))
    return inputs, outputs


def _instances(function_part):
    instances = []
    for kind, arguments in re.findall(r"^\s*(\w+)\s*(?:\w+\s*)?\(([^;]*)\)\s*;", function_part, re.M):
        if kind in ("input", "output", "wire", "reg"):
            continue
        instances.append((kind, [name.strip() for name in arguments.split(",")]))
    return instances


def _expression(kind, parts, udps):
    if kind in OPERATORS:
        return "(" + OPERATORS[kind].join(parts) + ")"
    if kind in ("nand", "nor", "xnor"):
        return "!(" + OPERATORS[kind[1:]].join(parts) + ")"
    if kind == "buf":
        return parts[0]
    if kind == "not":
        return f"!{parts[0]}"
    substituted = _udp_expression(udps[kind], [f"@{index}" for index in range(len(parts))])
    for index, part in enumerate(parts):
        substituted = substituted.replace(f"@{index}", part)
    return substituted


def read_function(verilog, udp_verilog, cell):
    """Read a combinational cell's function from the kit's gate-level Verilog."""
    body = _module_text(Path(verilog).read_text(), cell)
    udps = _udp_tables(Path(udp_verilog).read_text()) if udp_verilog else {}
    inputs, outputs = _ports(body)
    function_part, _, specify = body.partition("specify")
    gates = []
    for kind, nets in _instances(function_part):
        if kind not in GATES and kind not in udps:
            raise LogicError(f"{cell}: unsupported primitive {kind} (sequential or unknown)")
        gates.append((kind, nets[0], nets[1:]))
    if not gates:
        raise LogicError(f"{cell}: no gates found in the Verilog view")
    expressions = {name: name for name in inputs}
    for kind, output, arguments in gates:
        expressions[output] = _expression(kind, [expressions[name] for name in arguments], udps)
    primitives = {kind: _udp_function(rows) for kind, rows in udps.items()}
    return Function(cell, inputs, outputs, {name: expressions[name] for name in outputs}, gates, primitives,
                    _conditions(specify, cell))


def _flop_primitive(text):
    """Ports of the flip-flop UDP, once its table shows a rising-edge capture and an active-high clear."""
    match = re.search(rf"primitive\s+{FLOP}\s*\((.*?)\);(.*?)endprimitive", text, re.S)
    if not match:
        raise LogicError(f"the UDP library has no primitive {FLOP}")
    ports = [name.strip() for name in match.group(1).split(",")]
    if ports[0] != "q" or any(name not in ports for name in FLOP_PORTS):
        raise LogicError(f"{FLOP}: ports {ports} are not the expected {', '.join(FLOP_PORTS)}")
    table = re.search(r"table(.*?)endtable", match.group(2), re.S)
    rows = []
    for line in (table.group(1) if table else "").splitlines():
        line = line.split("//")[0].strip().rstrip(";")
        if line:
            fields = [part.split() for part in line.split(":")]
            if len(fields) != 3 or len(fields[0]) != len(ports) - 1:
                raise LogicError(f"{FLOP}: unparsed table row {line!r}")
            rows.append((fields[0], fields[2][0]))
    columns = {name: index - 1 for index, name in enumerate(ports) if index}
    capture = any(levels[columns["clk"]] == "(01)" and levels[columns["d"]] == output for levels, output in rows)
    clear = any(levels[columns["r"]] == "1" and output == "0"
                and all(level == "?" for index, level in enumerate(levels) if index != columns["r"])
                for levels, output in rows)
    if not (capture and clear):
        raise LogicError(f"{FLOP}: the table lacks the rising-edge capture or the active-high clear")
    return ports


def read_sequential(verilog, udp_verilog, cell):
    """Read a flip-flop built on the kit's ihp_dff_r UDP from its gate-level Verilog."""
    body = _module_text(Path(verilog).read_text(), cell)
    udp_text = Path(udp_verilog).read_text()
    ports = _flop_primitive(udp_text)
    udps = _udp_tables(udp_text)
    inputs, outputs = _ports(body)
    instances = _instances(body.partition("specify")[0])

    # the flip-flop
    flops = [nets for kind, nets in instances if kind == FLOP]
    if len(flops) != 1:
        raise LogicError(f"{cell}: {len(flops)} {FLOP} instances in the Verilog view, one expected")
    if len(flops[0]) != len(ports):
        raise LogicError(f"{cell}: the {FLOP} instance has {len(flops[0])} connections, its UDP {len(ports)} ports")
    pins = dict(zip(ports, flops[0]))
    inverted = [nets[0] for kind, nets in instances if kind == "not" and nets[1:] == [pins["q"]]]
    if len(inverted) != 1:
        raise LogicError(f"{cell}: no single inverter of the flip-flop output {pins['q']}")
    state = tuple(net.removeprefix("int_fwire_") for net in (pins["q"], inverted[0]))

    # The kit delays every input net for its timing checks (delayed_CLK), so the prefix is dropped.
    def rename(net):
        if net.removeprefix("delayed_") in inputs:
            return net.removeprefix("delayed_")
        return dict(zip((pins["q"], inverted[0]), state)).get(net, net)

    gates = []
    for kind, nets in instances:
        if kind == FLOP:
            continue
        if kind not in GATES and kind not in udps:
            raise LogicError(f"{cell}: unsupported primitive {kind} beside the flip-flop")
        gates.append((kind, rename(nets[0]), [rename(net) for net in nets[1:]]))
    drivers = {output: (kind, arguments) for kind, output, arguments in gates}

    def resolve(net, seen=()):
        if net in inputs or net in state:
            return net
        if net not in drivers or net in seen:
            raise LogicError(f"{cell}: net {net} is not driven from the inputs or the flip-flop")
        kind, arguments = drivers[net]
        return _expression(kind, [resolve(name, seen + (net,)) for name in arguments], udps)

    clear_net = rename(pins["r"])
    return Sequential(cell, inputs, outputs, state, resolve(rename(pins["clk"])), resolve(rename(pins["d"])),
                      resolve(clear_net), {name: resolve(name) for name in outputs}, gates,
                      {kind: _udp_function(rows) for kind, rows in udps.items()}, clear_net)


def condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state)


def arcs(function):
    """Combinational arcs: one per pin and output, split by `when` where the sense depends on the side state or
    where the Verilog view gives the path a condition for each side state (sg13g2_a21oi_2 B1, whose states
    switch different pMOS into the pull-up path)."""
    result = []
    for output in function.outputs:
        for pin in function.inputs:
            side = [name for name in function.inputs if name != pin]
            by_sense = {}
            for levels in itertools.product((0, 1), repeat=len(side)):
                state = tuple(zip(side, levels))
                low = function.evaluate({**dict(state), pin: 0})[output]
                high = function.evaluate({**dict(state), pin: 1})[output]
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                by_sense.setdefault(sense, []).append(state)
            conditioned = function.conditions.get((pin, output))
            if conditioned:
                legal = {tuple(sorted(state)) for states in by_sense.values() for state in states}
                if set(conditioned) != legal:
                    raise LogicError(f"{function.cell}: the conditions of {pin} to {output} in the Verilog view do "
                                     "not match the side states that sensitise it")
            if len(by_sense) == 1 and not conditioned:
                sense, states = next(iter(by_sense.items()))
                result.append(Arc(pin, output, sense, "", tuple(states)))
            else:
                for sense, states in sorted(by_sense.items()):
                    for state in states:
                        result.append(Arc(pin, output, sense, condition(state), (state,)))
    return result


def states(function):
    """Every input state, for leakage."""
    return [tuple(zip(function.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(function.inputs))]


def sequential_states(sequential):
    """Every legal input and state combination, for leakage; the state is low while clear is asserted."""
    holders = [name for name in sequential.outputs if sequential.functions[name] == sequential.state[0]]
    if not holders:
        raise LogicError(f"{sequential.cell}: no output carries the state {sequential.state[0]}")
    result = []
    for levels in itertools.product((0, 1), repeat=len(sequential.inputs) + 1):
        inputs = dict(zip(sequential.inputs, levels))
        stored = {**inputs, sequential.state[0]: levels[-1]}
        if levels[-1] and sequential.cleared(stored):
            continue
        outputs = sequential.evaluate(stored)
        result.append((condition(list(inputs.items()) + list(outputs.items())), {**inputs, holders[0]: levels[-1]}))
    return result
