import re
from dataclasses import dataclass
from pathlib import Path

TOP = "cockcrowref"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict    # names in lower case, values as written
    file: str
    first: int
    last: int

    @property
    def where(self):
        return f"{self.file} line {self.first}"


@dataclass(frozen=True)
class Device:
    path: str       # ngspice's instance path, such as xdut.xcore.xma
    cell: str       # the subcircuit that holds it
    instance: Instance


# LINES AND NUMBERS

def spice_number(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """(first line, last line, text) of each statement, with continuations joined and comments dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"line {number}: a continuation with nothing before it")
            first, _, body = statements[-1]
            statements[-1] = (first, number, f"{body} {line[1:].strip()}")
        else:
            statements.append((number, number, line))
    return statements


# INSTANCES

def parse_instance(text, file, first, last):
    where = f"{file} line {first}"
    positional, params = [], {}
    for word in text.split():
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise ValueError(f"{where}: cannot read {word!r}")
            params[name.lower()] = value
        elif params:
            raise ValueError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise ValueError(f"{where}: an instance needs a name, nodes and a model")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params, file, first, last)


def size(instance, name, default=None):
    """A positive number parameter of an instance, or the default where it has none."""
    text = instance.params.get(name)
    if text is None:
        if default is None:
            raise ValueError(f"{instance.where}: {instance.name} has no {name}")
        return default
    try:
        value = spice_number(text)
    except ValueError:
        raise ValueError(f"{instance.where}: {instance.name} {name}={text} is not a number") from None
    if value <= 0:
        raise ValueError(f"{instance.where}: {instance.name} {name} is not positive")
    return value


# SUBCIRCUITS

def subcircuits(text, file, skip=""):
    """(cell, ports, instances) of each subcircuit in one netlist, in file order. Element lines whose
    first letter is in skip (such as "cr" for an extracted netlist's parasitics) are passed over."""
    found, open_cell = [], None
    for first, last, statement in logical_lines(text):
        where = f"{file} line {first}"
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_cell is not None or len(words) < 2:
                raise ValueError(f"{where}: cannot read {statement!r}")
            if any(cell == words[1] for cell, _, _ in found):
                raise ValueError(f"{where}: {words[1]} is defined twice")
            open_cell = (words[1], [word for word in words[2:] if "=" not in word], [])
            found.append(open_cell)
        elif keyword == ".ends":
            if open_cell is None:
                raise ValueError(f"{where}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != open_cell[0]:
                raise ValueError(f"{where}: .ends {words[1]} closes {open_cell[0]}")
            open_cell = None
        elif keyword[0] in skip.lower() and not keyword.startswith("."):
            if open_cell is None:
                raise ValueError(f"{where}: {words[0]} stands outside a subcircuit")
        elif keyword.startswith("x"):
            if open_cell is None:
                raise ValueError(f"{where}: {words[0]} stands outside a subcircuit")
            open_cell[2].append(parse_instance(statement, file, first, last))
        else:
            raise ValueError(f"{where}: cannot read {statement!r}")
    if open_cell is not None:
        raise ValueError(f"{file}: {open_cell[0]} has no .ends")
    return found


def parse_netlist(text, file):
    """Instances of each subcircuit in one netlist, by cell name."""
    return {cell: instances for cell, _, instances in subcircuits(text, file)}


def parse_ports(text, file):
    """Port names of each subcircuit in one netlist, by cell name."""
    return {cell: ports for cell, ports, _ in subcircuits(text, file)}


def read_cells(folder):
    """Instances of every subcircuit in the netlists of a folder, by cell name."""
    return read_folder(folder, parse_netlist)


def read_ports(folder):
    """Port names of every subcircuit in the netlists of a folder, by cell name."""
    return read_folder(folder, parse_ports)


def read_folder(folder, parse):
    cells = {}
    paths = sorted(Path(folder).glob(f"{TOP}*.spice"))
    if not paths:
        raise ValueError(f"no netlists in {folder}")
    for path in paths:
        for cell, value in parse(path.read_text(), path.name).items():
            if cell in cells:
                raise ValueError(f"{cell} is defined twice")
            cells[cell] = value
    return cells


def read_instance(path, name):
    """One instance of a block's netlist, by its name."""
    path = Path(path)
    for instances in parse_netlist(path.read_text(), path.name).values():
        for instance in instances:
            if instance.name == name:
                return instance
    raise ValueError(f"{path} has no {name}")


# HIERARCHY

def leaves(cells, cell, path, above=()):
    """Every kit device under a cell, as a Device whose path starts at `path`."""
    if cell in above:
        raise ValueError(f"{cell} contains itself")
    for instance in cells[cell]:
        here = f"{path}.{instance.name.lower()}"
        if instance.model in cells:
            yield from leaves(cells, instance.model, here, above + (cell,))
        else:
            yield Device(here, cell, instance)
