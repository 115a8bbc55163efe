"""ngspice deck runner"""

import os
import re
import resource
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)
FATAL = ("timestep too small", "simulation interrupted", "no such vector", "unknown subckt",
         "could not find", "error on line", "fatal", "no such variable", "is not available or has zero length",
         "mismatch of .subckt")


# CPU seconds of the deck runs in this process, by deck name, every run of a name added up
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


def corners():
    """Corners of the project's limits, by name."""
    with open(ROOT / "signoff" / "lane.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_header(name, seed=1):
    """Kit header for a corner of the limits, for runs outside signoff."""
    return header_text(name, corners()[name], seed)


def header_text(name, corner, seed=1):
    """Kit header for a corner given as the limits file writes one."""
    models = os.path.expandvars(MODELS)
    process = corner["process"]
    lines = [f"* {name}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def corner_values(name, environ=None):
    """Supply, temperature and parameters of the corner being run, as one dict.

    Under signoff (SIGNOFF_CORNER set) they come from SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_PROCESS and
    SIGNOFF_<PARAMETER> for every parameter that the limits file's corners carry, and a missing one
    raises. Outside signoff they come from the limits file by corner name. "source" says which.
    """
    environ = os.environ if environ is None else environ
    limits = corners()
    if "SIGNOFF_CORNER" not in environ:
        corner = limits[name]
        values = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]), "process": corner["process"]}
        values.update({key: float(value) for key, value in corner.get("params", {}).items()})
        values["source"] = "the limits file"
        return values

    # read signoff's environment
    if environ["SIGNOFF_CORNER"] != name:
        raise ValueError(f"SIGNOFF_CORNER is {environ['SIGNOFF_CORNER']}, not {name}")
    keys = {"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "process": "SIGNOFF_PROCESS"}
    for corner in limits.values():
        keys.update({key: f"SIGNOFF_{key.upper()}" for key in corner.get("params", {})})
    missing = [variable for variable in keys.values() if variable not in environ]
    if missing:
        raise ValueError(f"signoff runs corner {name} but sets no {', '.join(missing)}")
    values = {}
    for key, variable in keys.items():
        if key == "process":
            values[key] = environ[variable]
            continue
        try:
            values[key] = float(environ[variable])
        except ValueError:
            raise ValueError(f"{variable} is {environ[variable]!r}, not a number") from None
    values["source"] = "signoff's environment"
    return values


def check_header(text, values):
    """Raise unless the kit header loads the corner's process and sets its temperature, vdd and parameters."""
    if "process" in values and f"mos_{values['process']}".lower() not in text.lower():
        raise ValueError(f"the kit header loads no mos_{values['process']} models")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            found["temp"] = words[1]
        elif len(words) >= 2 and words[0].lower() == ".param":
            for assignment in words[1:]:
                key, _, value = assignment.partition("=")
                found[key.lower()] = value
    for key, value in values.items():
        if key in ("process", "source"):
            continue
        if key not in found:
            raise ValueError(f"the kit header sets no {key}")
        try:
            given = float(found[key])
        except ValueError:
            raise ValueError(f"the kit header sets {key} to {found[key]!r}, not a number") from None
        if abs(given - value) > 1e-9 * max(1.0, abs(value)):
            raise ValueError(f"the kit header sets {key} = {given:g}, but the corner has {value:g}")


def all_cells_netlist(path):
    """Every cell of cells/ in one file, for runs outside signoff."""
    text = [f"* cells of {ROOT / 'cells'}\n"]
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        text.append(cell.read_text())
        text.append("\n")
    Path(path).write_text("".join(text))
    return Path(path)


def environment():
    """Header and netlist from signoff, or made here for the typical corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / corner))
    if header and netlist:
        workdir.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            os.environ["SPICE_USERINIT_DIR"] = str(spice_init(workdir.parent / "spiceinit"))
        return Path(header), Path(netlist), corner, workdir
    header, netlist = local_setup(corner, workdir)
    return header, netlist, corner, workdir


def local_setup(corner, workdir):
    """Header, cells and ngspice start-up file for a run outside signoff, written into workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(corner))
    netlist = all_cells_netlist(workdir / "cells.spice")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        os.environ["SPICE_USERINIT_DIR"] = str(spice_init(workdir.parent / "spiceinit"))
    return header, netlist


def spice_init(folder):
    """ngspice start-up file that loads the kit's compact models on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


PROBE = re.compile(r"\b([vV])\((x\w+)\.((?:x\w+\.)+)(\w+)\)")


def subcircuits(netlist_text):
    """Each subcircuit of a netlist: the names of its instances and of its nets."""
    found = {}
    current = None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(fields[1].lower(), (set(), set()))
            current[1].update(field.lower() for field in fields[2:] if "=" not in field)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[0].add(keyword)
            current[1].update(field.lower() for field in fields[1:] if "=" not in field)
    return found


# subcircuits() of each netlist file, by path, modification time and size
_PARSED = {}


def netlist_cells(path):
    """subcircuits() of a netlist file, parsed once while the file stays as it is."""
    path = Path(path)
    status = path.stat()
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in _PARSED:
        _PARSED[key] = subcircuits(path.read_text())
    return _PARSED[key]


def deck_instances(deck_text):
    """The cell of each subcircuit instance at a deck's top level."""
    instances = {}
    for line in deck_text.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 1 and fields[0].lower().startswith("x"):
            instances[fields[0].lower()] = fields[-1].lower()
    return instances


def flat_name(path, instances, cells):
    """A net below a deck's instance as the netlist names it, or None where it holds no such net.

    An extracted netlist is flat, so the schematic's xdut.xmaster.tail is xdut.xmaster_tail where
    the subcircuit of xdut has no instance xmaster and has the net xmaster_tail. A path into a cell
    that keeps its instance, or into a cell that the netlist does not hold, is left as it is.
    """
    top, _, rest = path.lower().partition(".")
    cell = cells.get(instances.get(top, ""))
    inner = rest.split(".")
    if not rest or cell is None or inner[0] in cell[0]:
        return path
    flat = "_".join(inner)
    return f"{top}.{flat}" if flat in cell[1] else None


def flat_probes(deck_text, cells):
    """Deck with probes into an extracted cell renamed as its flat netlist names them (flat_name).

    cells is subcircuits() of the netlist; a probe to a net that the flat cell lacks is left for
    ngspice to refuse.
    """
    instances = deck_instances(deck_text)

    def rename(match):
        prefix, instance, path, net = match.groups()
        path = f"{instance}.{path}{net}"
        flat = flat_name(path, instances, cells)
        if flat is None or flat == path:
            return match.group(0)
        return f"{prefix}({instance}.{flat.partition('.')[2]})"

    return PROBE.sub(rename, deck_text)


def compose(deck_text, header, netlist, extra=""):
    """Deck with the kit header and the cells after its title line, and extra lines last.

    Extra lines go just before .end, because a later .param overrides an earlier one. Probes into
    extracted cells take the flat netlist's names.
    """
    deck_text = flat_probes(deck_text, netlist_cells(netlist))
    title, _, body = deck_text.partition("\n")
    lines = body.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    return f"{title}\n.include {header}\n.include {netlist}\n" + "\n".join(lines) + f"\n{extra}.end\n"


def parse_figures(log, may_fail=()):
    """Figures printed as 'name = number'; a failed measure or error raises."""
    figures = {}
    for line in log.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed and failed.group(1).lower() not in {name.lower() for name in may_fail}:
            raise SimulationError(f"measure {failed.group(1)} failed")
        lowered = line.lower()
        if any(word in lowered for word in FATAL):
            raise SimulationError(line.strip())
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def without_shorted_devices(netlist_text):
    """The netlist without the devices that sit across one net: a MOS with drain, gate, source and bulk
    on one net, or a resistor with both ends on one net (the dummies of a layout).

    They carry no current, so every other node has the same operating point without them.
    """
    kept = []
    for line in netlist_text.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) >= 4 and fields[0][0] in "xX":
            model, nodes = fields[-1], fields[1:-1]
            if model in MOS_MODELS and len(nodes) == 4 and len(set(nodes)) == 1:
                continue
            if model == "rppd" and len(nodes) == 3 and nodes[0] == nodes[1]:
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18, "mil": 25.4e-6}
JUNCTION_SIZES = ("as", "ad", "ps", "pd")
SWAPPED_SIZES = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
# The kit subtracts the gate edge (the finger's width and up to 30 nm) from each perimeter and clips at zero.
PERIMETER_MARGIN = 0.1e-6
# The kit computes every junction size from w and ng when as is at most this.
DEFAULT_AREA = 1e-50


def spice_number(text):
    """A SPICE number with its scale suffix, or None where the text is no number."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def mos_statement(text):
    """Name, drain, gate, source, bulk, model and parameters of a kit MOS line; anything else raises."""
    fields = text.split()
    parameters = {}
    order = []
    head = []
    for field in fields:
        if "=" not in field:
            if parameters:
                raise ValueError(f"a word after the parameters: {text!r}")
            head.append(field)
            continue
        key, _, value = field.partition("=")
        key = key.lower()
        if not key or not value or key in parameters:
            raise ValueError(f"a parameter without a name or value, or given twice: {text!r}")
        parameters[key] = value
        order.append(key)
    if len(head) != 6 or head[0][0] not in "xX" or head[5].lower() not in MOS_MODELS:
        raise ValueError(f"not a kit MOS instance with four nets: {text!r}")
    for key in (*JUNCTION_SIZES, "m", "w", "ng"):
        if key in parameters and spice_number(parameters[key]) is None and not is_expression(parameters[key]):
            raise ValueError(f"{key} is no number: {text!r}")
    return head, parameters, order


def is_expression(text):
    """True for a SPICE parameter expression in braces."""
    return text.startswith("{") and text.endswith("}")


def merged_fingers(netlist_text, cells):
    """The netlist with the parallel identical MOS fingers of the named subcircuits merged into one device each,
    and the MOS count of each of those subcircuits before and after, by name.

    Fingers merge where model, gate, bulk, the unordered drain and source pair and every parameter but the
    junction sizes and m agree. The merged device takes the sum of m and the m-weighted mean of each junction
    size, a finger written with drain and source swapped giving its as to ad and so on.
    """
    # PSP's junction charge and current are linear in areas and perimeters at a given bias, and the kit
    # gives no length-of-diffusion parameters, so the merged device is the same circuit. Only fingers
    # whose perimeters clear the gate edge merge, because the kit clips the perimeter less the width
    # at zero, and a finger with as of zero keeps its orientation, because the kit then computes the
    # sizes itself, unequal between the sides for an even ng.
    cells = {name.lower() for name in cells}
    lines = netlist_text.splitlines()
    statements = []
    index = 0
    while index < len(lines):
        end = index + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        statements.append(lines[index:end])
        index = end

    # group the fingers of each named subcircuit
    current = None
    counts = {}
    groups = {}
    for position, statement in enumerate(statements):
        fields = statement[0].split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            current = fields[1].lower() if fields[1].lower() in cells else None
            if current is not None:
                counts[current] = [0, 0]
            continue
        if keyword == ".ends":
            current = None
            continue
        if current is None or not fields or keyword.startswith(("*", ".")):
            continue
        text = " ".join([statement[0].partition(";")[0]] + [line[1:].partition(";")[0] for line in statement[1:]])
        words = {word.lower() for word in text.split()}
        if not words & set(MOS_MODELS):
            continue
        head, parameters, order = mos_statement(text)
        counts[current][0] += 1

        # keep a device sized by expressions as it is, as in a schematic that a deck's start copies
        if any(is_expression(value) for value in parameters.values()):
            groups[(current, "alone", position)] = [None]
            counts[current][1] += 1
            continue
        drain, gate, source, bulk = (net.lower() for net in head[1:5])
        sizes = {key: spice_number(parameters.get(key, "0")) for key in JUNCTION_SIZES}
        multiplier = spice_number(parameters.get("m", "1"))
        width = spice_number(parameters.get("w", "0.35u"))
        fingers = spice_number(parameters.get("ng", "1"))
        others = tuple(sorted((key, spice_number(value) if spice_number(value) is not None else value.lower())
                              for key, value in parameters.items() if key not in (*JUNCTION_SIZES, "m")))
        clear = min(sizes["ps"], sizes["pd"]) - width >= fingers * PERIMETER_MARGIN
        if sizes["as"] <= DEFAULT_AREA:
            key = (current, "default", head[5].lower(), gate, bulk, drain, source, others)
        elif clear:
            key = (current, "drawn", head[5].lower(), gate, bulk, frozenset((drain, source)), others)
        else:
            key = (current, "alone", position)
        group = groups.setdefault(key, [])
        if not group:
            counts[current][1] += 1
        group.append((position, head, parameters, order, sizes, multiplier, drain))

    # write each group as one device where its first finger stood
    replaced = {}
    dropped = set()
    for group in groups.values():
        if len(group) == 1:
            continue
        position, head, parameters, order, _, _, drain = group[0]
        total = sum(finger[5] for finger in group)
        means = dict.fromkeys(JUNCTION_SIZES, 0.0)
        for _, _, _, _, sizes, multiplier, finger_drain in group:
            swapped = finger_drain != drain
            for size, value in sizes.items():
                means[SWAPPED_SIZES[size] if swapped else size] += multiplier * value / total
        values = dict(parameters)
        values.update({size: f"{value:.12g}" for size, value in means.items()})
        values["m"] = f"{total:.12g}"
        keys = order + [key for key in (*JUNCTION_SIZES, "m") if key not in order]
        replaced[position] = " ".join(head) + " " + " ".join(f"{key}={values[key]}" for key in keys)
        dropped.update(finger[0] for finger in group[1:])

    kept = []
    for position, statement in enumerate(statements):
        if position in dropped:
            continue
        kept.extend([replaced[position]] if position in replaced else statement)
    return "\n".join(kept) + "\n", {cell: tuple(count) for cell, count in counts.items()}


MISMATCH_SECTION = re.compile(r"^\s*\.lib\s+\S+\s+\S+(_mismatch|_mm|_stat)\s*$", re.IGNORECASE | re.MULTILINE)


def draws_mismatch(header_text, environ=None):
    """True where a run draws mismatch: signoff gives it a sample's seed, or its header loads a mismatch section."""
    environ = os.environ if environ is None else environ
    return bool(environ.get("SIGNOFF_SEED")) or bool(MISMATCH_SECTION.search(header_text))


# merged text and MOS counts of each netlist file, by path, modification time, size and header
_MERGED = {}


def drawn_netlist(netlist, header, workdir):
    """The netlist that a deck includes: NETLIST itself, or a copy in workdir with the parallel fingers of
    its drawn cells merged (merged_fingers).

    A run that draws mismatch keeps every finger, because the kit draws each instance's mismatch on its
    own and scales it by the instance's m, so one merged device does not vary as its fingers do.
    """
    netlist = Path(netlist)
    cells = netlist_cells(netlist)
    drawn = drawn_cells(cells, schematic_cells())
    if not drawn:
        return netlist

    # keep every finger under mismatch
    header_text = Path(header).read_text()
    status = netlist.stat()
    key = (str(netlist.resolve()), status.st_mtime_ns, status.st_size, draws_mismatch(header_text))
    if key[-1]:
        if key not in _MERGED:
            print(f"keeping every finger of {', '.join(drawn)}, because the run draws mismatch", flush=True)
            _MERGED[key] = None
        return netlist

    # merge once for each netlist
    if key not in _MERGED:
        text, counts = merged_fingers(netlist.read_text(), drawn)
        print("merged the parallel fingers of the drawn cells: " +
              ", ".join(f"{cell} {before} to {after} devices" for cell, (before, after) in counts.items()),
              flush=True)
        _MERGED[key] = text
    merged = Path(workdir) / "merged_cells.spice"
    merged.write_text(_MERGED[key])
    return merged


# subcircuits() of the cells' schematics
_SCHEMATIC = {}


def schematic_cells():
    """subcircuits() of every cell of cells/, read once."""
    if not _SCHEMATIC:
        _SCHEMATIC.update(subcircuits("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))))
    return _SCHEMATIC


RPPD_SHEET = 260.0      # ohm per square, the kit's typical
RPPD_HEAD = 35e-6       # ohm m at each end


def nominal_resistors(netlist_text):
    """The netlist with each rppd of literal size replaced by an ideal resistor of its typical value.

    A multiplier stays a multiplier, given as a number or a parameter. The lane's operating point can
    fail on rppd resistors that carry no current, and converges with ideal ones; their node voltages
    start the real netlist's operating point.
    """
    size = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")
    multiplier = re.compile(r"\bm=(\{[^}]*\}|[0-9.eE+-]+)")
    kept = []
    for line in netlist_text.splitlines():
        device = line.partition(";")[0]
        fields = device.split()
        if len(fields) >= 5 and fields[0][0] in "xX" and fields[4:5] == ["rppd"]:
            sizes = {key: float(value) * 1e-6 for key, value in size.findall(device)}
            scale = multiplier.search(device)
            unsized = multiplier.sub("", device)
            if set(sizes) == {"w", "l"} and "{" not in unsized:
                ohms = RPPD_SHEET * sizes["l"] / sizes["w"] + 2 * RPPD_HEAD / sizes["w"]
                suffix = f" m={scale.group(1)}" if scale else ""
                kept.append(f"r{fields[0]} {fields[1]} {fields[2]} {ohms:.6g}{suffix}")
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


STEP_TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def step_too_small(log_path):
    """The time at which a run's transient stopped on a time step too small, or None where it did not."""
    found = STEP_TOO_SMALL.search(Path(log_path).read_text())
    return float(found.group(1)) if found else None


TRANSIENT = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.MULTILINE)


def halved_step(deck_text):
    """The deck with the largest step of its one transient halved; a deck without exactly one raises."""
    found = TRANSIENT.findall(deck_text)
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} transients with a largest step, not one")
    largest = spice_number(found[0][1])
    if largest is None or largest <= 0:
        raise ValueError(f"the transient's largest step {found[0][1]!r} is no positive number")
    return TRANSIENT.sub(lambda match: f"{match.group(1)}{largest / 2:.4g}{match.group(3)}", deck_text)


def operating_point_failed(log_path):
    """True when a run's log says that its operating point could not be found."""
    text = Path(log_path).read_text()
    return "operating point could not be simulated" in text or "Transient op failed" in text


def run(deck_text, workdir, name, header, netlist, extra="", may_fail=()):
    """Run one deck in workdir and return its figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(compose(deck_text, header, drawn_netlist(netlist, header, workdir), extra))
    print(f"running {name} in {workdir}", flush=True)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + seconds
    print(f"finished {name} in {time.monotonic() - started:.0f} s, {seconds:.0f} CPU s", flush=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {workdir / name}.log")
    try:
        return parse_figures(log, may_fail)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}, see {workdir / name}.log") from None


# transient operating point after gmin and source stepping: 10 ps steps over 20 ns
OPTRAN = "optran 1 1 1 10p 20n 0"


def operating_point_deck(deck_text, optran=False):
    """The same deck with its control block replaced by an operating point that prints every node.

    With OPTRAN, ngspice's transient operating point, tried after gmin and source stepping, takes
    10 ps steps over 20 ns in place of 100 ns steps over 10 us, which stop on a pad's ESD diode.
    """
    head, found, _ = deck_text.partition("\n.control\n")
    if not found:
        raise ValueError("the deck has no control block")
    return head + "\n.control\n" + (OPTRAN + "\n" if optran else "") + "save all\nop\nprint all\n.endc\n.end\n"


def fixed_nodes(deck_text):
    """Nets that a voltage source holds against ground, which KLU takes no nodeset on."""
    fixed = set()
    for line in deck_text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower().startswith("v"):
            plus, minus = fields[1].lower(), fields[2].lower()
            if minus == "0":
                fixed.add(plus)
            elif plus == "0":
                fixed.add(minus)
    return fixed


def nodeset_lines(voltages, fixed, per_line=8):
    """.nodeset lines for every node voltage of an operating point but the FIXED nets."""
    entries = [f"v({name})={value:.7g}" for name, value in sorted(voltages.items())
               if name.lower() not in fixed and "#" not in name]
    if not entries:
        raise ValueError("the operating point gave no node voltage")
    return [".nodeset " + " ".join(entries[i:i + per_line]) for i in range(0, len(entries), per_line)]


def with_nodeset(deck_text, lines):
    """The deck with LINES just before its control block."""
    head, found, tail = deck_text.partition("\n.control\n")
    if not found:
        raise ValueError("the deck has no control block")
    return head + "\n" + "\n".join(lines) + "\n.control\n" + tail


def converged(deck_text, workdir, name, header, netlist, extra="", may_fail=()):
    """Figures of a run, or None where its operating point was not found; any other failure raises."""
    try:
        return run(deck_text, workdir, name, header, netlist, extra, may_fail)
    except SimulationError as error:
        if not operating_point_failed(Path(workdir) / f"{name}.log"):
            raise
        print(f"{name}: no operating point ({error})", flush=True)
        return None


def schematic_netlists(folder):
    """The cells' schematics in one file in folder, and the same with every rppd an ideal resistor, for
    operating points that start extracted decks."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    schematic = all_cells_netlist(Path(folder) / "schematic.spice")
    nominal = Path(folder) / "nominal_schematic.spice"
    nominal.write_text(nominal_resistors(schematic.read_text()))
    return schematic, nominal


def drawn_cells(cells, schematic_cells):
    """Cells whose instances differ from their schematic's: the extracted ones."""
    return sorted(name for name, (instances, _) in cells.items()
                  if name in schematic_cells and instances != schematic_cells[name][0])


def mapped_nodeset(voltages, deck_text, cells):
    """.nodeset lines of a deck from an operating point of the same deck on other netlists of its cells.

    Each node is renamed as the deck's netlist (cells, from subcircuits()) names it; a node that it
    does not hold, such as an inner node of a schematic's resistor, is left out.
    """
    instances = deck_instances(deck_text)
    mapped = {}
    for name, value in voltages.items():
        flat = flat_name(name, instances, cells)
        if flat is not None:
            mapped[flat] = value
    return nodeset_lines(mapped, fixed_nodes(deck_text))


def run_started(deck_text, workdir, name, header, netlist, extra="", may_fail=(), schematic_first=False):
    """Run a deck; where its operating point fails, run it again from the operating point of the same
    deck on the cells' schematics, and then on the schematics with ideal resistors. schematic_first
    tries those starts before the deck's own.

    An extracted cell can stop Newton's iteration where its schematic converges, and the schematic's
    node voltages, mapped by name onto the extracted nets, start it within a few millivolts.
    """
    if not schematic_first:
        figures = converged(deck_text, workdir, name, header, netlist, extra, may_fail)
        if figures is not None:
            return figures
    folder = Path(workdir) / "start"
    for cells in schematic_netlists(folder):
        print(f"{name}: starting from the operating point on {cells.name}", flush=True)
        voltages = converged(operating_point_deck(deck_text), folder, "start", header, cells, extra)
        if voltages is None:
            continue
        lines = mapped_nodeset(voltages, deck_text, netlist_cells(netlist))
        figures = converged(deck_text, workdir, name, header, netlist, extra + "\n".join(lines) + "\n", may_fail)
        if figures is not None:
            return figures
    if schematic_first:
        print(f"{name}: starting from its own operating point", flush=True)
        figures = converged(deck_text, workdir, name, header, netlist, extra, may_fail)
        if figures is not None:
            return figures
    raise SimulationError(f"{name}: no operating point from any start")


def run_file(deck_path, workdir=None, header=None, netlist=None, extra="", may_fail=()):
    """Run a committed deck with signoff's header and cells, or the typical ones."""
    env_header, env_netlist, corner, env_workdir = environment()
    deck_path = Path(deck_path)
    return run(deck_path.read_text(), workdir or env_workdir, deck_path.stem,
               header or env_header, netlist or env_netlist, extra, may_fail)


if __name__ == "__main__":
    import sys
    for path in sys.argv[1:]:
        for key, value in run_file(path).items():
            print(f"{key} = {value:.6g}")
