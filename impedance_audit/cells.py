"""Cell functions, side states and netlist preparation for standard cells."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import DEFAULT_KIT, KitRecord, kit_record

DEFAULT_RECORD = kit_record(DEFAULT_KIT)

POSITIVE_UNATE = "positive_unate"
NEGATIVE_UNATE = "negative_unate"
NON_UNATE = "non_unate"

COMBINATIONAL = "combinational"
THREE_STATE_ENABLE = "three_state_enable"
THREE_STATE_DISABLE = "three_state_disable"
TIMING_TYPES = (COMBINATIONAL, THREE_STATE_ENABLE, THREE_STATE_DISABLE)



class FunctionError(ValueError):
    """A Liberty function string cannot be parsed or evaluated."""


class NetlistError(RuntimeError):
    """A cell netlist is missing or does not hold what the tool needs."""


@dataclass(frozen=True)
class Expression:
    """Node of a Boolean expression: a constant, a variable or an operator."""

    operator: str
    operands: tuple["Expression", ...] = ()
    name: str = ""

    def evaluate(self, assignment: dict[str, int]) -> int:
        """Return the level, 0 or 1, under an assignment of every variable."""
        match self.operator:
            case "constant":
                return int(self.name)
            case "variable":
                if self.name not in assignment:
                    raise FunctionError(f"no level given for {self.name}")
                level = assignment[self.name]
                if level not in (0, 1):
                    raise FunctionError(f"level of {self.name} is {level!r}, not 0 or 1")
                return int(level)
            case "not":
                return 1 - self.operands[0].evaluate(assignment)

        # Evaluate every operand first, so that a missing level always raises.
        levels = [operand.evaluate(assignment) for operand in self.operands]
        match self.operator:
            case "and":
                return int(all(levels))
            case "or":
                return int(any(levels))
            case "xor":
                return sum(levels) % 2
        raise FunctionError(f"unknown operator {self.operator!r}")

    def variables(self) -> frozenset[str]:
        if self.operator == "variable":
            return frozenset((self.name,))
        return frozenset().union(*(operand.variables() for operand in self.operands))


# Match function tokens
TOKEN = re.compile(
    r"(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)"
    r"|(?P<number>[0-9][A-Za-z0-9_]*)"
    r"|(?P<operator>[!'*&+|^()])"
    r"|(?P<blank>\s+)"
)


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    position: int


class _FunctionParser:
    """Recursive descent over Liberty precedence: negation, XOR, AND, OR."""

    def __init__(self, text: str):
        self.text = text

        # Strip blanks and quotes
        self.start, self.end = 0, len(text)
        while self.start < self.end and text[self.start].isspace():
            self.start += 1
        while self.end > self.start and text[self.end - 1].isspace():
            self.end -= 1
        if self.end - self.start >= 2 and text[self.start] == '"' and text[self.end - 1] == '"':
            self.start, self.end = self.start + 1, self.end - 1

        self.tokens = self._tokenize()
        self.index = 0

    def fail(self, position: int, reason: str) -> FunctionError:
        return FunctionError(f"function {self.text!r}, position {position}: {reason}")

    def _tokenize(self) -> list[_Token]:
        tokens = []
        position = self.start
        while position < self.end:
            match = TOKEN.match(self.text, position, self.end)
            if match is None:
                raise self.fail(position, f"unexpected character {self.text[position]!r}")
            kind = match.lastgroup
            if kind == "number" and match.group() not in ("0", "1"):
                raise self.fail(position, f"constant {match.group()!r} is neither 0 nor 1")
            if kind != "blank":
                tokens.append(_Token(kind, match.group(), position))
            position = match.end()
        return tokens

    def peek(self) -> _Token | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, *texts: str) -> _Token | None:
        token = self.peek()
        if token is not None and token.kind == "operator" and token.text in texts:
            self.index += 1
            return token
        return None

    def parse(self) -> Expression:
        if not self.tokens:
            raise self.fail(self.end, "empty function")
        expression = self.parse_or()
        token = self.peek()
        if token is not None:
            raise self.fail(token.position, f"unexpected {token.text!r}; parentheses do not balance")
        return expression

    def parse_or(self) -> Expression:
        operands = [self.parse_and()]
        while self.take("+", "|"):
            operands.append(self.parse_and())
        return operands[0] if len(operands) == 1 else Expression("or", tuple(operands))

    def parse_and(self) -> Expression:
        operands = [self.parse_xor()]

        # Treat juxtaposition as AND
        while self.take("*", "&") or self.starts_factor():
            operands.append(self.parse_xor())
        return operands[0] if len(operands) == 1 else Expression("and", tuple(operands))

    def parse_xor(self) -> Expression:
        operands = [self.parse_negation()]
        while self.take("^"):
            operands.append(self.parse_negation())
        return operands[0] if len(operands) == 1 else Expression("xor", tuple(operands))

    def parse_negation(self) -> Expression:
        if self.take("!"):
            return Expression("not", (self.parse_negation(),))
        expression = self.parse_primary()
        while self.take("'"):
            expression = Expression("not", (expression,))
        return expression

    def starts_factor(self) -> bool:
        token = self.peek()
        if token is None:
            return False
        return token.kind in ("name", "number") or token.text in ("!", "(")

    def parse_primary(self) -> Expression:
        token = self.peek()
        if token is None:
            raise self.fail(self.end, "expected a name, a constant, '!' or '(' at the end")
        if token.kind == "name":
            self.index += 1
            return Expression("variable", name=token.text)
        if token.kind == "number":
            self.index += 1
            return Expression("constant", name=token.text)
        if self.take("("):
            expression = self.parse_or()
            if not self.take(")"):
                closing = self.peek()
                position = self.end if closing is None else closing.position
                raise self.fail(position, f"no ')' for the '(' at position {token.position}")
            return expression
        raise self.fail(token.position, f"expected a name, a constant, '!' or '(', found {token.text!r}")


def parse_function(text: str) -> Expression:
    """Parse a Liberty function or three_state string."""
    if not isinstance(text, str):
        raise FunctionError(f"function must be text, not {type(text).__name__}")
    return _FunctionParser(text).parse()


def _expression(value: "str | Expression") -> Expression:
    return value if isinstance(value, Expression) else parse_function(value)


@dataclass(frozen=True)
class SideState:
    """Levels of the other inputs under which the output follows one pin."""

    related_pin: str
    output_pin: str
    levels: tuple[tuple[str, int], ...]
    sense: str
    timing_type: str


@dataclass(frozen=True)
class ArcGroup:
    """Side states of one related pin, output pin and timing type."""

    related_pin: str
    output_pin: str
    timing_type: str
    states: tuple[SideState, ...]

    def __post_init__(self):
        if not self.states:
            raise ValueError(f"arc group {self.related_pin} -> {self.output_pin} has no side states")

    @property
    def sense(self) -> str:
        senses = {state.sense for state in self.states}
        return senses.pop() if len(senses) == 1 else NON_UNATE


def side_states(function: "str | Expression", inputs: list[str], output_pin: str,
                three_state: "str | Expression | None" = None) -> list[SideState]:
    """Find every side state by the Boolean difference of the function."""
    logic = _expression(function)
    disable = None if three_state is None else _expression(three_state)
    inputs = list(inputs)

    # Check pins against the inputs
    if not inputs:
        raise FunctionError(f"output {output_pin} has no input pins")
    if len(set(inputs)) != len(inputs):
        raise FunctionError(f"input pins repeat: {', '.join(inputs)}")
    if output_pin in inputs:
        raise FunctionError(f"output {output_pin} is also listed as an input")
    used = logic.variables() | (disable.variables() if disable else frozenset())
    unknown = sorted(used - set(inputs))
    if unknown:
        raise FunctionError(f"output {output_pin} uses pins that are not inputs: {', '.join(unknown)}")

    def enabled(assignment: dict[str, int]) -> bool:
        return disable is None or disable.evaluate(assignment) == 0

    # Enumerate other-input assignments
    states = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for others_levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, others_levels))
            low, high = {**side, pin: 0}, {**side, pin: 1}
            levels = tuple(sorted(side.items()))

            # Keep enabled combinational states
            if enabled(low) and enabled(high):
                if logic.evaluate(high) != logic.evaluate(low):
                    sense = POSITIVE_UNATE if logic.evaluate(high) else NEGATIVE_UNATE
                    states.append(SideState(pin, output_pin, levels, sense, COMBINATIONAL))

            # Add enable and disable states, each sensed by the edge that causes it
            elif enabled(low) != enabled(high):
                enabling = POSITIVE_UNATE if enabled(high) else NEGATIVE_UNATE
                disabling = NEGATIVE_UNATE if enabled(high) else POSITIVE_UNATE
                states.append(SideState(pin, output_pin, levels, enabling, THREE_STATE_ENABLE))
                states.append(SideState(pin, output_pin, levels, disabling, THREE_STATE_DISABLE))

    # Sort by pin, levels, type
    states.sort(key=lambda state: (inputs.index(state.related_pin), state.levels,
                                   TIMING_TYPES.index(state.timing_type)))
    return states


def group_arcs(states: list[SideState]) -> list[ArcGroup]:
    """Group side states into arcs in order of first appearance."""
    groups: dict[tuple[str, str, str], list[SideState]] = {}
    for state in states:
        key = (state.related_pin, state.output_pin, state.timing_type)
        groups.setdefault(key, []).append(state)
    return [ArcGroup(related_pin, output_pin, timing_type, tuple(members))
            for (related_pin, output_pin, timing_type), members in groups.items()]


def _statements(text: str, source: str) -> list[str]:
    """Join continuation lines so each statement sits on one line."""
    statements: list[str] = []
    continued_index = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if continued_index is None:
                raise NetlistError(f"{source}: line {number} continues no statement")
            statements[continued_index] += " " + stripped[1:].strip()
            continue

        # Keep comment lines, but attach continuations past them, as SPICE does.
        statements.append(line.rstrip())
        if not stripped.startswith("*"):
            continued_index = len(statements) - 1
    return statements


def _subckt_block(statements: list[str], cell: str, source: str) -> list[str]:
    """Return the statements from .subckt CELL to its .ends."""
    starts = [number for number, statement in enumerate(statements)
              if statement.split()[0].lower() == ".subckt"
              and len(statement.split()) > 1 and statement.split()[1].lower() == cell.lower()]
    if not starts:
        raise NetlistError(f"{source}: no .subckt {cell}")
    if len(starts) > 1:
        raise NetlistError(f"{source}: .subckt {cell} is defined {len(starts)} times")

    # Stop at .ends; a .subckt before it means this block never closes.
    for number in range(starts[0] + 1, len(statements)):
        keyword = statements[number].split()[0].lower()
        if keyword == ".ends":
            return statements[starts[0]:number + 1]
        if keyword == ".subckt":
            break
    raise NetlistError(f"{source}: .subckt {cell} has no .ends")


def prepare_netlist(kit_spice: Path, cell: str, folder: Path) -> Path:
    """Copy one cell's subcircuit from the kit SPICE into folder/CELL.sp."""
    kit_spice = Path(kit_spice)
    try:
        text = kit_spice.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read netlist file {kit_spice}: {error.strerror}") from error
    block = _subckt_block(_statements(text, str(kit_spice)), cell, str(kit_spice))

    # Write header and statements
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.sp"
    target.write_text("\n".join([f"* {cell} from {kit_spice}", *block]) + "\n")
    return target


def subckt_ports(netlist_text: str, cell: str) -> list[str]:
    """Return the ports of .subckt CELL in order."""
    header = _subckt_block(_statements(netlist_text, "netlist text"), cell, "netlist text")[0]
    ports = []
    for token in header.split()[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    return ports


@dataclass(frozen=True)
class Transistor:
    """One MOS device of a subcircuit: its statement and its four terminals."""

    statement: str
    drain: str
    gate: str
    source: str
    bulk: str


def _transistors(block: list[str], cell: str, watched: str, record: KitRecord) -> list[Transistor]:
    """Read the MOS devices of a subckt block; refuse an unknown instance on the watched net."""
    devices = []
    for statement in block[1:-1]:
        tokens = statement.split()
        if tokens[0].startswith("*"):
            continue
        positional = list(itertools.takewhile(lambda token: "=" not in token, tokens[1:]))
        letter = tokens[0][0].upper()
        if letter == "M" and len(positional) >= 5:
            devices.append(Transistor(statement, *positional[:4]))
        elif letter == "X" and len(positional) == 5 and record.transistor_pattern.fullmatch(positional[-1]):
            devices.append(Transistor(statement, *positional[:4]))
        elif letter in "MX" and watched in positional:
            # Refuse an unknown instance on the output, because its gates cannot be traced.
            raise NetlistError(f"{cell}: {tokens[0]} on output {watched} is not a known transistor")
    return devices


def output_stage_input(netlist_text: str, cell: str, output_pin: str,
                       input_pins: list[str], record: KitRecord = DEFAULT_RECORD) -> str | None:
    """Find the internal net that drives the gates of the output stage."""
    block = _subckt_block(_statements(netlist_text, "netlist text"), cell, "netlist text")
    ports = subckt_ports(netlist_text, cell)

    # Check pins against the ports
    missing = [pin for pin in [output_pin, *input_pins] if pin not in ports]
    if missing:
        raise NetlistError(f"{cell}: pins {', '.join(missing)} are not ports of the subckt")

    # Collect output-stage gates
    gates = {device.gate for device in _transistors(block, cell, output_pin, record)
             if output_pin in (device.drain, device.source)}

    # Classify the gate nets
    if not gates:
        raise NetlistError(f"{cell}: no transistor has {output_pin} as drain or source")
    if gates <= set(input_pins):
        return None
    if len(gates) == 1 and next(iter(gates)) not in ports:
        return next(iter(gates))
    raise NetlistError(f"{cell}: output {output_pin} is driven by gates on {', '.join(sorted(gates))};"
                       " no single output-stage input")


@dataclass(frozen=True)
class OutputStage:
    """Devices on a source-drain path from the output to a rail, as a subckt of their own."""

    cell: str
    subckt: str
    output: str
    node: str
    held: tuple[str, ...]
    ports: tuple[str, ...]
    text: str


def output_stage(netlist_text: str, cell: str, output_pin: str, node: str,
                 record: KitRecord = DEFAULT_RECORD) -> OutputStage:
    """Cut the output stage driven by node out of a cell: every device on a channel path from the output to a rail."""
    block = _subckt_block(_statements(netlist_text, "netlist text"), cell, "netlist text")
    ports = subckt_ports(netlist_text, cell)
    rails = record.rails
    bulks = tuple(port for port, _ in record.supplies if port not in rails)
    missing = [name for name in (output_pin, *rails, *bulks) if name not in ports]
    if missing:
        raise NetlistError(f"{cell}: {', '.join(missing)} are not ports of the subckt")
    devices = _transistors(block, cell, output_pin, record)

    # Follow channels from the output until every branch ends on a rail
    reached = {output_pin}
    kept: list[Transistor] = []
    frontier = [output_pin]
    while frontier:
        net = frontier.pop(0)
        for device in devices:
            if device in kept or net not in (device.drain, device.source):
                continue
            kept.append(device)
            other = device.source if device.drain == net else device.drain
            if other not in rails and other not in reached:
                if other in ports:
                    raise NetlistError(f"{cell}: the channel path from {output_pin} reaches port {other}")
                reached.add(other)
                frontier.append(other)

    # Check the stage: both rails reached, bulks on supply ports, the node among the gates
    if not kept:
        raise NetlistError(f"{cell}: no transistor has {output_pin} as drain or source")
    ends = {terminal for device in kept for terminal in (device.drain, device.source)} & set(rails)
    if ends != set(rails):
        raise NetlistError(f"{cell}: the output stage of {output_pin} reaches only {', '.join(sorted(ends))}")
    for device in kept:
        if device.bulk not in (*rails, *bulks):
            raise NetlistError(f"{cell}: bulk {device.bulk} of the output stage is not a supply port")
    gates = [device.gate for device in kept]
    if node not in gates:
        raise NetlistError(f"{cell}: {node} drives no gate of the output stage of {output_pin}")

    # Write the stage with the output, the node, the held gates, the rails and the bulks as ports
    held = tuple(dict.fromkeys(gate for gate in gates if gate != node and gate not in rails))
    stage_ports = (output_pin, node, *held, *rails, *bulks)
    subckt = f"{cell}_stage"
    order = [statement for statement in block if any(statement == device.statement for device in kept)]
    text = "\n".join([f"* Output stage of {cell} driven by {node}: the devices on a channel path from "
                      f"{output_pin} to a rail", f".subckt {subckt} {' '.join(stage_ports)}", *order,
                      ".ends"]) + "\n"
    return OutputStage(cell, subckt, output_pin, node, held, stage_ports, text)


# Cap the side pins of a cover search
MAX_COVER_PINS = 6


@dataclass(frozen=True)
class Arc:
    """One timing arc as Liberty writes it: a related pin, a sense and an optional when."""

    related_pin: str
    output_pin: str
    timing_type: str
    sense: str
    when: str | None
    sdf_cond: str | None
    states: tuple[SideState, ...]


def when_states(when: str, group: ArcGroup, inputs: list[str]) -> tuple[SideState, ...]:
    """Return the side states of a group for which a when condition holds."""
    condition = parse_function(when)
    names = condition.variables()
    arc = f"{group.related_pin} -> {group.output_pin}"

    # Check the named pins
    unknown = sorted(names - set(inputs))
    if unknown:
        raise FunctionError(f"when {when!r} of {arc} names pins that are not inputs: {', '.join(unknown)}")
    if group.related_pin in names:
        raise FunctionError(f"when {when!r} of {arc} names the related pin {group.related_pin}")

    # Keep states where the when holds
    states = tuple(state for state in group.states if condition.evaluate(dict(state.levels)))
    if not states:
        pins = ", ".join(sorted(names)) or "no pins"
        raise FunctionError(f"when {when!r} on {pins} allows no side state of {arc}")
    return states


def condition_rows(when: str | None, inputs: list[str]) -> tuple[int, ...] | None:
    """The truth table of a when condition over every input, so that equal conditions match however written."""
    if when is None:
        return None
    condition = parse_function(when)
    unknown = sorted(condition.variables() - set(inputs))
    if unknown:
        raise FunctionError(f"when {when!r} names pins that are not inputs: {', '.join(unknown)}")
    rows = []
    for number in range(2 ** len(inputs)):
        levels = {pin: (number >> place) & 1 for place, pin in enumerate(inputs)}
        rows.append(condition.evaluate(levels))
    return tuple(rows)


def arcs_of(group: ArcGroup, inputs: list[str]) -> list[Arc]:
    """Split an arc group into Liberty arcs, adding when arcs where the sense depends on side pins."""
    inputs = list(inputs)
    side_pins = _side_pins(group, inputs)

    # Order states by levels
    states = tuple(sorted(group.states, key=lambda state: tuple(sorted(state.levels))))
    ordered = ArcGroup(group.related_pin, group.output_pin, group.timing_type, states)
    arcs = [Arc(group.related_pin, group.output_pin, group.timing_type, ordered.sense, None, None, states)]
    if ordered.sense != NON_UNATE:
        return arcs

    # Refuse wide covers, because the exact cover search grows exponentially with the pin count.
    if len(side_pins) > MAX_COVER_PINS:
        raise FunctionError(f"arc {group.related_pin} -> {group.output_pin} has {len(side_pins)} side pins;"
                            f" a when cover takes at most {MAX_COVER_PINS}")

    # Cover each sense
    for sense in (POSITIVE_UNATE, NEGATIVE_UNATE):
        on_set = {tuple(dict(state.levels)[pin] for pin in side_pins)
                  for state in states if state.sense == sense}
        for cube in _minimal_cover(on_set):
            literals = [(pin, level) for pin, level in zip(side_pins, cube) if level is not None]
            when = _when_text(literals)
            arcs.append(Arc(group.related_pin, group.output_pin, group.timing_type, sense, when,
                            _sdf_cond_text(literals), when_states(when, ordered, inputs)))
    return arcs


def _side_pins(group: ArcGroup, inputs: list[str]) -> list[str]:
    """Check a group against the cell inputs and return its side pins in input order."""
    arc = f"{group.related_pin} -> {group.output_pin}"
    if len(set(inputs)) != len(inputs):
        raise FunctionError(f"input pins repeat: {', '.join(inputs)}")
    if group.related_pin not in inputs:
        raise FunctionError(f"related pin {group.related_pin} of {arc} is not an input")
    side_pins = [pin for pin in inputs if pin != group.related_pin]

    # Check every state
    seen = {}
    for state in group.states:
        key = (state.related_pin, state.output_pin, state.timing_type)
        if key != (group.related_pin, group.output_pin, group.timing_type):
            raise FunctionError(f"state of {state.related_pin} -> {state.output_pin} {state.timing_type}"
                                f" sits in group {arc} {group.timing_type}")
        if state.sense not in (POSITIVE_UNATE, NEGATIVE_UNATE):
            raise FunctionError(f"state of {arc} has sense {state.sense!r}, not positive or negative unate")
        names = [name for name, _ in state.levels]
        if sorted(names) != sorted(side_pins):
            raise FunctionError(f"state of {arc} gives levels of {', '.join(names) or 'no pins'},"
                                f" not of {', '.join(side_pins) or 'no pins'}")
        bad = [name for name, level in state.levels if level not in (0, 1)]
        if bad:
            raise FunctionError(f"state of {arc} gives {', '.join(bad)} a level other than 0 or 1")

        # Refuse repeated assignments
        assignment = tuple(sorted(state.levels))
        if assignment in seen:
            raise FunctionError(f"state of {arc} at {_sdf_cond_text(assignment)} is given twice")
        seen[assignment] = state
    return side_pins


def _cube_key(cube: tuple) -> tuple[int, ...]:
    """Rank a cube pin by pin in input order, a free pin after 0 and 1."""
    return tuple(2 if level is None else level for level in cube)


def _covers(cube: tuple, minterm: tuple[int, ...]) -> bool:
    return all(level is None or level == value for level, value in zip(cube, minterm))


def _prime_implicants(on_set: set[tuple[int, ...]]) -> list[tuple]:
    """Merge cubes that differ in one fixed pin until none merge (Quine-McCluskey)."""
    primes = set()
    current = set(on_set)
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=_cube_key), 2):
            differing = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differing) == 1 and None not in (first[differing[0]], second[differing[0]]):
                index = differing[0]
                merged.add(first[:index] + (None,) + first[index + 1:])
                used.update((first, second))
        primes |= current - used
        current = merged
    return sorted(primes, key=_cube_key)


def _cover_rank(cubes: list[tuple]) -> tuple:
    """Rank a cover by cube count, literal count, then cubes in input order."""
    literals = sum(level is not None for cube in cubes for level in cube)
    return (len(cubes), literals, tuple(sorted(_cube_key(cube) for cube in cubes)))


def _minimal_cover(on_set: set[tuple[int, ...]]) -> list[tuple]:
    """Cover the ON-set with the fewest prime implicants, essential primes first."""
    primes = _prime_implicants(on_set)
    covering = {minterm: [prime for prime in primes if _covers(prime, minterm)] for minterm in on_set}

    # Take essential primes
    essential = {options[0] for options in covering.values() if len(options) == 1}
    left = {minterm for minterm in on_set if not any(_covers(prime, minterm) for prime in essential)}

    # Search the rest, branching on the minterm with the fewest primes
    best: list[tuple] | None = None

    def search(picked: list[tuple], uncovered: set[tuple[int, ...]]) -> None:
        nonlocal best
        if not uncovered:
            if best is None or _cover_rank(picked) < _cover_rank(best):
                best = list(picked)
            return
        if best is not None and len(picked) >= len(best):
            return
        minterm = min(uncovered, key=lambda point: (len(covering[point]), point))
        for prime in covering[minterm]:
            search(picked + [prime], {point for point in uncovered if not _covers(prime, point)})

    search([], left)
    return sorted(essential | set(best), key=_cube_key)


def _when_text(literals: list[tuple[str, int]]) -> str:
    terms = [pin if level else f"!{pin}" for pin, level in literals]
    return terms[0] if len(terms) == 1 else "(" + " * ".join(terms) + ")"


def _sdf_cond_text(literals) -> str:
    return "(" + " && ".join(f"{pin} == 1'b{level}" for pin, level in literals) + ")"


# Match the polarity in a transistor model name
POLARITY = re.compile(r"(n|p)(?:mos|fet)", re.IGNORECASE)

# Level of a net that no conducting channel ties to a rail
FLOATING = -1


def net_levels(netlist_text: str, cell: str, levels: dict[str, int],
               record: KitRecord = DEFAULT_RECORD) -> dict[str, int]:
    """Settle the internal nets of a static CMOS cell at given input levels, switch by switch.

    A net that no conducting channel ties to a rail floats and is left out of the result.
    """
    block = _subckt_block(_statements(netlist_text, "netlist text"), cell, "netlist text")
    ports = subckt_ports(netlist_text, cell)
    devices = _transistors(block, cell, "", record)
    rails = record.rails
    missing = [pin for pin in levels if pin not in ports]
    if missing:
        raise NetlistError(f"{cell}: levels given for {', '.join(missing)}, which are not ports")
    known = {**levels, rails[0]: 1, rails[1]: 0}

    def polarity(device: Transistor) -> str:
        positional = list(itertools.takewhile(lambda token: "=" not in token, device.statement.split()[1:]))
        model = positional[4]
        match = POLARITY.search(model)
        if match is None:
            raise NetlistError(f"{cell}: cannot tell the polarity of {device.statement.split()[0]}")
        return match.group(1).lower()

    # Follow conducting channels from a net; it settles where it reaches exactly one rail
    def settle(net: str) -> int | None:
        reached, frontier, seen = set(), [net], {net}
        while frontier:
            current = frontier.pop()
            for device in devices:
                if current not in (device.drain, device.source):
                    continue
                gate = known.get(device.gate)
                if gate is None:
                    return None
                if gate != (1 if polarity(device) == "n" else 0):
                    continue
                other = device.source if device.drain == current else device.drain
                if other in rails:
                    reached.add(known[other])
                elif other not in seen:
                    seen.add(other)
                    frontier.append(other)
        if len(reached) > 1:
            raise NetlistError(f"{cell}: net {net} reaches both rails at "
                               f"{' '.join(f'{pin}={level}' for pin, level in levels.items())}")
        return reached.pop() if reached else FLOATING

    # Repeat until no internal net settles further; a net that reaches no rail floats
    internal = sorted({terminal for device in devices for terminal in (device.drain, device.source, device.gate)}
                      - set(ports) - set(rails))
    progress = True
    while progress:
        progress = False
        for net in internal:
            if net not in known:
                level = settle(net)
                if level is not None:
                    known[net] = level
                    progress = True
    unsettled = [net for net in internal if net not in known]
    if unsettled:
        raise NetlistError(f"{cell}: nets {', '.join(unsettled)} do not settle; the cell is not static CMOS")
    return {net: known[net] for net in internal if known[net] != FLOATING}
