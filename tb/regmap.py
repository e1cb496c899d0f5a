import re
from dataclasses import dataclass
from pathlib import Path

KEYS = ("Addr", "Offset", "Width", "Count", "Min", "Max", "Reset", "Access")
ACCESS = {"AccessRw": "rw", "AccessRo": "ro", "AccessW1": "w1"}
FIELD_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+(\w+?)Addr\s*=")
ASSIGNMENT = re.compile(r"^(\w+)\s*=\s*(\w+)$")


class RegisterMapError(Exception):
    pass


@dataclass(frozen=True)
class Field:
    name: str
    address: int
    offset: int
    width: int
    count: int
    minimum: int
    maximum: int
    reset: int
    access: str

    def addresses(self):
        return [self.address + lane for lane in range(self.count)]

    def mask(self):
        return ((1 << self.width) - 1) << self.offset


def parse_fields(text, source="register package"):
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIELD_LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        body = line.strip()
        if not body.endswith(";"):
            raise RegisterMapError(f"{source}:{number}: field line does not end in a semicolon: {body}")
        parts = [part.strip() for part in body[len("localparam int unsigned"):].rstrip(";").split(",")]
        values = {}
        for part in parts:
            assignment = ASSIGNMENT.match(part)
            if not assignment or not assignment.group(1).startswith(name):
                raise RegisterMapError(f"{source}:{number}: cannot read '{part}' of field {name}")
            values[assignment.group(1)[len(name):]] = assignment.group(2)
        if list(values) != list(KEYS):
            raise RegisterMapError(f"{source}:{number}: field {name} gives {', '.join(values)}, "
                                   f"not {', '.join(KEYS)} in that order")
        try:
            numbers = {key: int(values[key]) for key in KEYS[:-1]}
        except ValueError:
            raise RegisterMapError(f"{source}:{number}: field {name} has a value that is not a number") from None
        if values["Access"] not in ACCESS:
            raise RegisterMapError(f"{source}:{number}: field {name} has unknown access {values['Access']}")
        if name in fields:
            raise RegisterMapError(f"{source}:{number}: field {name} given twice")
        field = Field(name, numbers["Addr"], numbers["Offset"], numbers["Width"], numbers["Count"], numbers["Min"],
                      numbers["Max"], numbers["Reset"], ACCESS[values["Access"]])
        if field.offset + field.width > 32 or field.width < 1 or field.count < 1:
            raise RegisterMapError(f"{source}:{number}: field {name} does not fit a 32-bit register")
        if not field.minimum <= field.reset <= field.maximum or field.maximum >= 1 << field.width:
            raise RegisterMapError(f"{source}:{number}: field {name} has a reset or range outside its width")
        fields[name] = field
    if not fields:
        raise RegisterMapError(f"{source}: no register fields found")
    _check_overlap(fields, source)
    return fields


def _check_overlap(fields, source):
    taken = {}
    for field in fields.values():
        for address in field.addresses():
            used = taken.get(address, 0)
            if used & field.mask():
                raise RegisterMapError(f"{source}: field {field.name} overlaps another at address {address}")
            taken[address] = used | field.mask()


def read_fields(path):
    path = Path(path)
    if not path.is_file():
        raise RegisterMapError(f"register package not found: {path}")
    return parse_fields(path.read_text(), path.name)


CONSTANT_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)\s*;\s*$")


def read_constants(path, prefix):
    """Plain numeric localparams whose names start with prefix, such as the step time-outs."""
    path = Path(path)
    if not path.is_file():
        raise RegisterMapError(f"register package not found: {path}")
    constants = {}
    for line in path.read_text().splitlines():
        match = CONSTANT_LINE.match(line)
        if match and match.group(1).startswith(prefix):
            constants[match.group(1)[len(prefix):]] = int(match.group(2))
    if not constants:
        raise RegisterMapError(f"{path.name}: no constants named {prefix}...")
    return constants


ENUM = re.compile(r"typedef\s+enum\s+logic\s*\[[^\]]*\]\s*\{([^}]*)\}\s*(\w+)\s*;", re.DOTALL)
ENUM_ITEM = re.compile(r"^(\w+)\s*=\s*\d*'[dh]?([0-9a-fA-F]+)$")
SIZED = re.compile(r"^\s*localparam\s+logic\s*\[[^\]]*\]\s*(\w+)\s*=\s*\d+'d(\d+)\s*;\s*$")


def read_enum(path, type_name):
    """Values of a typedef enum in the package, by name."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    for body, name in ENUM.findall(text):
        if name != type_name:
            continue
        values = {}
        for item in (part.strip() for part in body.split(",")):
            match = ENUM_ITEM.match(item)
            if not match:
                raise RegisterMapError(f"{path.name}: cannot read '{item}' of {type_name}")
            base = 16 if "'h" in item else 10
            values[match.group(1)] = int(match.group(2), base)
        return values
    raise RegisterMapError(f"{path.name}: no enum {type_name}")


def read_sized(path, name):
    """A sized localparam such as 5'd16."""
    path = Path(path)
    for line in (path.read_text().splitlines() if path.is_file() else []):
        match = SIZED.match(line)
        if match and match.group(1) == name:
            return int(match.group(2))
    raise RegisterMapError(f"{path.name}: no sized constant {name}")
