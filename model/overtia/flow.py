import re
from dataclasses import dataclass

from .errors import MeasurementError

LANES = 16
SECTIONS = ("libraries", "clocks", "checks", "parasitics", "slack", "derate")
EARLY_SECTIONS = ("libraries", "clocks", "checks")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CHECK_WARNING = re.compile(r"^Warning: There (?:are|is) (\d+) (.+?)\.$")
INFINITE_NS = 1e6

# the kit's process letters in its Liberty file names, and the cell groups that every corner loads
CORNER_PROCESS = {"slow": "SS", "fast": "FF"}
LIBRARY_GROUPS = ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")
LIBRARY_FILE = re.compile(r"asap7sc7p5t_([A-Z]+)_([A-Z]+)_([A-Z]+)_nldm_\d+\.lib(?:\.gz)?")


class ConstraintError(MeasurementError):
    """A clock, port delay or corner library is not the architecture's, or a register or endpoint is untimed."""


def architecture_clocks(lanes=LANES):
    """Name, source pin and period in ns of every clock of the group logic."""
    clocks = {"clk_word": ("clk_i", 1.0), "clk_2g": ("clk_2g_i", 0.5)}
    for lane in range(lanes):
        clocks[f"rx_word_clk_{lane}"] = (f"rx_word_clk_i[{lane}]", 1.0)
    return clocks


@dataclass
class CornerTiming:
    setup_ns: float
    hold_ns: float
    late_derate: float
    early_derate: float

    @property
    def derate_pct(self):
        # the arrivals are printed to 1e-6 ps, so even a 10 ps span gives the ratio to better than 0.0001%
        return round(100 * min(self.late_derate - 1, 1 - self.early_derate), 2)


def split_sections(text, wanted=SECTIONS):
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        begin = re.fullmatch(r"begin (\w+)", line.strip())
        end = re.fullmatch(r"end (\w+)", line.strip())
        if begin:
            if current is not None:
                raise MeasurementError(f"line {number}: section {begin.group(1)} opens inside {current}")
            current = begin.group(1)
            if current in sections:
                raise MeasurementError(f"line {number}: section {current} appears twice")
            sections[current] = []
        elif end:
            if end.group(1) != current:
                raise MeasurementError(f"line {number}: 'end {end.group(1)}' closes {current or 'no section'}")
            current = None
        elif current is not None:
            sections[current].append(line)
    if current is not None:
        raise MeasurementError(f"section {current} is never closed")
    missing = [name for name in wanted if name not in sections]
    if missing:
        raise MeasurementError(f"report has no section {', '.join(missing)}")
    return sections


def _number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise MeasurementError(f"{where}: {text!r} is not a number")
    return float(text)


def read_libraries(lines):
    files = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[0] != "library":
            raise MeasurementError(f"libraries: unparsed line {line!r}")
        if fields[1] in files:
            raise MeasurementError(f"libraries: {fields[1]} is loaded twice")
        files[fields[1]] = fields[2]
    return files


def check_libraries(files, corner):
    """Each cell group of the kit loaded once, from the Liberty of the corner's own process."""
    if corner not in CORNER_PROCESS:
        raise MeasurementError(f"libraries: no corner {corner!r}")
    process = CORNER_PROCESS[corner]
    problems = []
    groups = []
    for name, path in files.items():
        match = LIBRARY_FILE.fullmatch(path.rsplit("/", 1)[-1])
        if match is None:
            problems.append(f"{name} is read from {path}, which is no Liberty file of the kit")
            continue
        groups.append(match.group(1))
        if match.group(3) != process:
            problems.append(f"{name} is the {match.group(3)} library, not {process}")
    for group in LIBRARY_GROUPS:
        if groups.count(group) != 1:
            problems.append(f"{groups.count(group)} libraries of the {group} cells, not 1")
    if problems:
        raise ConstraintError(f"libraries of the {corner} corner: " + "; ".join(problems))


def read_clocks(lines):
    clocks = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 4 or fields[0] != "clock":
            raise MeasurementError(f"clocks: unparsed line {line!r}")
        name, period, sources = fields[1], _number(fields[2], f"clock {fields[1]}"), fields[3].split(",")
        if name in clocks:
            raise MeasurementError(f"clocks: {name} is defined twice")
        clocks[name] = (sources, period)
    return clocks


def check_clocks(clocks, expected=None):
    """Every clock of the architecture by name, source pin and period, and no other."""
    expected = architecture_clocks() if expected is None else expected
    problems = []
    for name, (source, period) in expected.items():
        if name not in clocks:
            problems.append(f"{name} on {source} is missing")
            continue
        sources, found = clocks[name]
        if sources != [source]:
            problems.append(f"{name} is on {','.join(sources)}, not {source}")
        if abs(found - period) > 1e-6 * period:
            problems.append(f"{name} has a period of {found} ns, not {period}")
    for name in clocks:
        if name not in expected:
            problems.append(f"{name} is not a clock of the architecture")
    if problems:
        raise ConstraintError("clocks: " + "; ".join(problems))


def read_checks(lines):
    """Counts of the timer's setup warnings (unclocked pins, unconstrained endpoints, loops and the like)."""
    counts = {}
    for line in lines:
        if not line.strip() or line.startswith(" "):
            continue
        match = CHECK_WARNING.match(line.strip())
        if match is None:
            raise MeasurementError(f"checks: unparsed line {line!r}")
        counts[match.group(2)] = int(match.group(1))
    return counts


def check_constrained(counts):
    found = {what: count for what, count in counts.items() if count}
    if found:
        raise ConstraintError("checks: " + "; ".join(f"{count} {what}" for what, count in found.items()))


def read_parasitics(lines):
    """Every driver has parasitics but the dangling outputs, which have none to read."""
    counts = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("unannotated", "partially_unannotated", "dangling"):
            if fields[0] in counts:
                raise MeasurementError(f"parasitics: {fields[0]} given twice")
            if not fields[1].isdigit():
                raise MeasurementError(f"parasitics: {fields[1]!r} is no count")
            counts[fields[0]] = int(fields[1])
        else:
            raise MeasurementError(f"parasitics: unparsed line {line!r}")
    for name in ("unannotated", "partially_unannotated", "dangling"):
        if name not in counts:
            raise MeasurementError(f"parasitics: no {name} line")
    if counts["partially_unannotated"]:
        raise MeasurementError(f"parasitics: {counts['partially_unannotated']} drivers reach some loads without "
                               "parasitics")
    if counts["unannotated"] != counts["dangling"]:
        raise MeasurementError(f"parasitics: {counts['unannotated']} drivers without parasitics against "
                               f"{counts['dangling']} dangling outputs")


def read_slack(lines):
    worst = {}
    paths = {"setup": [], "hold": []}
    for line in lines:
        fields = line.split()
        if len(fields) == 5 and fields[0] == "path" and fields[1] in paths:
            paths[fields[1]].append(_number(fields[2], f"{fields[1]} path to {fields[4]}"))
        elif len(fields) == 3 and fields[0] == "worst" and fields[1] in paths:
            if fields[1] in worst:
                raise MeasurementError(f"slack: worst {fields[1]} given twice")
            worst[fields[1]] = _number(fields[2], f"worst {fields[1]}")
        else:
            raise MeasurementError(f"slack: unparsed line {line!r}")
    slack = {}
    for check, values in paths.items():
        if not values:
            raise MeasurementError(f"slack: no {check} path")
        if check not in worst:
            raise MeasurementError(f"slack: no worst {check} line")
        least = min(values)
        if abs(least) >= INFINITE_NS:
            raise MeasurementError(f"slack: {check} slack {least} ns is no constrained path")
        if abs(worst[check] - least) > 1e-3:
            raise MeasurementError(f"slack: worst {check} {worst[check]} ns disagrees with its paths' {least} ns")
        slack[check] = least
    return slack


def read_derate(lines):
    ratios = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "error":
            raise MeasurementError(f"derate: {line.strip()}")
        if len(fields) == 4 and fields[0] in ("late", "early"):
            derated = _number(fields[1], f"{fields[0]} derated delay")
            plain = _number(fields[2], f"{fields[0]} delay")
            if plain <= 0:
                raise MeasurementError(f"derate: {fields[0]} path has a delay of {plain}")
            ratios[fields[0]] = derated / plain
        else:
            raise MeasurementError(f"derate: unparsed line {line!r}")
    for side in ("late", "early"):
        if side not in ratios:
            raise MeasurementError(f"derate: no {side} line")
    return ratios


def check_report(sections, corner, expected):
    check_libraries(read_libraries(sections["libraries"]), corner)
    check_clocks(read_clocks(sections["clocks"]), expected)
    check_constrained(read_checks(sections["checks"]))


def read_early(text, corner, expected=None):
    """The library, clock and constraint checks of a report on the synthesised netlist at one corner."""
    check_report(split_sections(text, EARLY_SECTIONS), corner, expected)


def read_corner(text, corner, expected=None):
    """Worst setup and hold slack and the derate applied, from a report of the routed design at one corner."""
    sections = split_sections(text)
    check_report(sections, corner, expected)
    read_parasitics(sections["parasitics"])
    slack = read_slack(sections["slack"])
    ratios = read_derate(sections["derate"])
    return CornerTiming(slack["setup"], slack["hold"], ratios["late"], ratios["early"])


def read_route_violations(text):
    """Violations listed in a detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise MeasurementError(f"route report: unparsed line {line!r}")
    return count


def read_router_log(text):
    """The violation count that the detailed router gave after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise MeasurementError("route log: no violation count")
    return int(counts[-1])


def read_instances(text):
    """Instances of a design database, and how many of them are fill cells."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("instances", "fill"):
            if fields[0] in counts:
                raise MeasurementError(f"instance count: {fields[0]} given twice")
            if not fields[1].isdigit():
                raise MeasurementError(f"instance count: {fields[1]!r} is no count")
            counts[fields[0]] = int(fields[1])
    for name in ("instances", "fill"):
        if name not in counts:
            raise MeasurementError(f"instance count: no {name} line")
    if counts["fill"] > counts["instances"]:
        raise MeasurementError(f"instance count: {counts['fill']} fill cells of {counts['instances']} instances")
    return counts["instances"], counts["fill"]


FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "route_violations", "derate_pct")


def figures(slow, fast, violations):
    return {
        "setup_slack_slow_ns": slow.setup_ns,
        "hold_slack_slow_ns": slow.hold_ns,
        "setup_slack_fast_ns": fast.setup_ns,
        "hold_slack_fast_ns": fast.hold_ns,
        "route_violations": violations,
        "derate_pct": min(slow.derate_pct, fast.derate_pct),
    }
