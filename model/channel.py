"""Coupled package channel"""

import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg
import skrf

LIGHT_SPEED = 299_792_458.0
IMPEDANCE = 50.0
LENGTH = 15e-3
SECTIONS = 16
LINES = ("v", "a", "b")
PORTS = ("vin", "ain", "bin", "vout", "aout", "bout")
PAIRS = (("v", "a"), ("v", "b"), ("a", "b"))

# Skin stages
# Each stage is an R || L that adds its resistance above its corner. Doubling
# the weight every two octaves makes the resistance grow about as the square
# root of frequency.
SKIN_CORNERS = (1e9, 4e9, 16e9)
SKIN_WEIGHTS = (1.0, 2.0, 4.0)

# Targets at 1 GHz
FIT_FREQUENCY = 1e9
TARGET_INSERTION_DB = -3.0
TARGET_FAR_END_DB = -26.0


@dataclass(frozen=True)
class Trace:
    """Per-metre values of the three coupled microstrips.

    The assumed cross-section is a fine-line build-up layer with copper traces
    5 um wide and 1.6 um thick on 2.5 um of polymer (er 3.3, loss tangent about
    0.01) over a meshed reference plane, 5 um spaces and no overcoat. That gives
    49 ohm, an effective permittivity of 2.62, 2150 ohm/m of bulk copper at DC
    and 134 nH/m of internal inductance in the trace. The DC resistance and the
    inductive coupling are fitted to the insertion loss and far-end coupling at
    1 GHz (see fit()).

    Note that the fitted inductive coupling of 0.50 is about twice what this
    cross-section would give over a solid plane. The loss makes the line
    resistive at 1 GHz, which damps far-end coupling, so the -26 dB target
    cannot be reached with weaker coupling. A meshed plane that lets the return
    current spread under the neighbours is the assumed cause.
    """

    resistance: float = 2248.2            # ohm/m at DC, fitted
    internal_inductance: float = 150e-9   # H/m inside trace and plane at DC
    impedance: float = 50.0               # ohm, sqrt(L/C) of the outer field
    permittivity: float = 2.62            # effective
    inductive_coupling: float = 0.4991    # victim to each neighbour, fitted
    neighbour_coupling: float = 0.3       # neighbour to neighbour, as a fraction of the above
    capacitive_coupling: float = 0.06     # victim to each neighbour, estimated
    dielectric_fraction: float = 0.024    # Debye capacitance over the capacitance
    dielectric_pole: float = 3e9          # Hz

    @property
    def inductance(self):
        """H/m outside the copper."""
        return self.impedance * math.sqrt(self.permittivity) / LIGHT_SPEED

    @property
    def capacitance(self):
        """F/m, Maxwell diagonal at high frequency."""
        return math.sqrt(self.permittivity) / (self.impedance * LIGHT_SPEED)

    @property
    def skin_resistance(self):
        """Resistance of the first skin stage, so the stages hold the internal inductance."""
        return (2 * math.pi * self.internal_inductance
                / sum(weight / corner for corner, weight in zip(SKIN_CORNERS, SKIN_WEIGHTS)))

    def skin_stages(self):
        """(resistance, inductance) per metre of each R || L stage."""
        return [(self.skin_resistance * weight,
                 self.skin_resistance * weight / (2 * math.pi * corner))
                for corner, weight in zip(SKIN_CORNERS, SKIN_WEIGHTS)]

    def ground_capacitance(self, line):
        """Capacitance to the plane, so every line has the same diagonal."""
        coupled = 2 if line == "v" else 1
        return self.capacitance * (1 - coupled * self.capacitive_coupling)

    def coupling_capacitance(self, pair):
        if "v" not in pair:
            return 0.0
        return self.capacitance * self.capacitive_coupling

    def mutual_coupling(self, pair):
        if "v" in pair:
            return self.inductive_coupling
        return self.inductive_coupling * self.neighbour_coupling

    def series_impedance(self, frequency):
        """Resistance plus internal inductance of one line, per metre."""
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        impedance = self.resistance + 0j * omega
        for resistance, inductance in self.skin_stages():
            reactance = 1j * omega * inductance
            impedance = impedance + resistance * reactance / (resistance + reactance)
        return impedance + 1j * omega * self.inductance

    def shunt_admittance(self, frequency):
        """Admittance of one line to everything else, per metre."""
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        debye = self.dielectric_fraction / (1 + 1j * frequency / self.dielectric_pole)
        return 1j * omega * self.capacitance * (1 + debye)

    def characteristic_impedance(self, frequency):
        """Impedance of one line on its own, from the diagonal values."""
        return np.sqrt(self.series_impedance(frequency) / self.shunt_admittance(frequency))


TRACE = Trace()


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    value: float


def _node(line, index, sections, neighbours):
    """Node name of a line at a section boundary, ports by their own names."""
    if index in (0, sections):
        port = line + ("in" if index == 0 else "out")
        if neighbours == "ground" and line != "v":
            return "0"
        return port
    return f"{line}{index}"


def elements(trace=TRACE, sections=SECTIONS, length=LENGTH, neighbours="ports"):
    """Every R, L, C and K of the ladder, in netlist order."""
    if neighbours not in ("ports", "ground"):
        raise ValueError(f"neighbours must be 'ports' or 'ground', not {neighbours!r}")
    step = length / sections
    stages = trace.skin_stages()
    dielectric_time = 1 / (2 * math.pi * trace.dielectric_pole)
    result = []

    def node(line, index):
        return _node(line, index, sections, neighbours)

    # Add series branches and couple their outer inductors
    for index in range(1, sections + 1):
        for line in LINES:
            inner = [f"{line}{index}_{stage}" for stage in range(len(stages) + 1)]
            result.append(Element(f"r{line}{index}", (node(line, index - 1), inner[0]),
                                  trace.resistance * step))
            for stage, (resistance, inductance) in enumerate(stages):
                pins = (inner[stage], inner[stage + 1])
                result.append(Element(f"r{line}{index}_s{stage}", pins, resistance * step))
                result.append(Element(f"l{line}{index}_s{stage}", pins, inductance * step))
            result.append(Element(f"l{line}{index}", (inner[-1], node(line, index)),
                                  trace.inductance * step))
        for first, second in PAIRS:
            result.append(Element(f"k{first}{second}{index}",
                                  (f"l{first}{index}", f"l{second}{index}"),
                                  trace.mutual_coupling((first, second))))

    # Add shunt branches, half at both ends
    for index in range(sections + 1):
        weight = 0.5 if index in (0, sections) else 1.0
        for line in LINES:
            pins = (node(line, index), "0")
            result.extend(_capacitor(f"{line}{index}", pins, trace.ground_capacitance(line),
                                     trace, step * weight, dielectric_time))
        for pair in PAIRS:
            capacitance = trace.coupling_capacitance(pair)
            if capacitance > 0:
                pins = (node(pair[0], index), node(pair[1], index))
                result.extend(_capacitor(f"{pair[0]}{pair[1]}{index}", pins, capacitance,
                                         trace, step * weight, dielectric_time))

    # Round to the printed digits so the netlist and the network agree exactly
    return [replace(item, value=float(f"{item.value:.6e}")) for item in result]


def _capacitor(label, pins, capacitance, trace, length, dielectric_time):
    """A capacitance with its Debye branch (series R-C) beside it."""
    if pins[0] == pins[1]:
        return []
    debye = capacitance * trace.dielectric_fraction * length
    inner = f"{label}_d"
    return [Element(f"c{label}", pins, capacitance * length),
            Element(f"r{label}_d", (pins[0], inner), dielectric_time / debye),
            Element(f"c{label}_d", (inner, pins[1]), debye)]


def ports(neighbours="ports"):
    return PORTS if neighbours == "ports" else ("vin", "vout")


def subcircuit(name="channel3", neighbours="ports", trace=TRACE, sections=SECTIONS):
    """Text of one ngspice subcircuit of the ladder."""
    lines = [f".subckt {name} {' '.join(ports(neighbours))}"]
    for item in elements(trace, sections, neighbours=neighbours):
        value = f"{item.value:.6g}" if item.name.startswith("k") else f"{item.value:.6e}"
        lines.append(f"{item.name} {item.nodes[0]} {item.nodes[1]} {value}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _header(names):
    return (f"* Package channel ({', '.join(names)}), generated by model/channel.py\n"
            f"* {LENGTH * 1e3:g} mm, {SECTIONS} sections, plain R, L, C and K\n")


def write_spice(path, name="channel3", neighbours=None):
    """Write one subcircuit. By default channel1 grounds both neighbours at both ends."""
    if neighbours is None:
        neighbours = "ground" if name == "channel1" else "ports"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_header([name]) + subcircuit(name, neighbours))
    return path


def write_channels(path, trace=TRACE):
    """Write channel3 and channel1 into one file, as the lane includes them."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_header(["channel3", "channel1"]) + subcircuit("channel3", "ports", trace)
                    + "\n" + subcircuit("channel1", "ground", trace))
    return path


def _admittance(items, port_names, frequencies):
    """Port admittance matrices of a netlist, by modified nodal analysis."""
    nodes = {}
    for item in items:
        if not item.name.startswith("k"):
            for node in item.nodes:
                if node != "0" and node not in nodes:
                    nodes[node] = len(nodes)
    inductors = {item.name: item for item in items if item.name.startswith("l")}
    branch = {name: len(nodes) + position for position, name in enumerate(inductors)}
    source = {port: len(nodes) + len(inductors) + position
              for position, port in enumerate(port_names)}
    size = len(nodes) + len(inductors) + len(port_names)
    static, dynamic = [], []

    def stamp(target, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1),
                                  (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                target.append((row, column, sign * value))

    def index(node):
        return None if node == "0" else nodes[node]

    # Stamp every element
    for item in items:
        kind = item.name[0]
        if kind == "r":
            stamp(static, index(item.nodes[0]), index(item.nodes[1]), 1 / item.value)
        elif kind == "c":
            stamp(dynamic, index(item.nodes[0]), index(item.nodes[1]), item.value)
        elif kind == "l":
            row = branch[item.name]
            for node, sign in zip(item.nodes, (1, -1)):
                if index(node) is not None:
                    static.append((index(node), row, sign))
                    static.append((row, index(node), sign))
            dynamic.append((row, row, -item.value))
        elif kind == "k":
            first, second = (inductors[name] for name in item.nodes)
            mutual = item.value * math.sqrt(first.value * second.value)
            dynamic.append((branch[first.name], branch[second.name], -mutual))
            dynamic.append((branch[second.name], branch[first.name], -mutual))
    for port, row in source.items():
        static.append((nodes[port], row, -1))
        static.append((row, nodes[port], 1))

    def assemble(entries):
        rows, columns, values = zip(*entries)
        return scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size), dtype=complex)

    # Drive one port at a time with 1 V, the others shorted
    static_matrix, dynamic_matrix = assemble(static), assemble(dynamic)
    rows = list(source.values())
    excitation = np.zeros((size, len(port_names)), dtype=complex)
    excitation[rows, range(len(port_names))] = 1
    result = np.empty((len(frequencies), len(port_names), len(port_names)), dtype=complex)
    for position, frequency in enumerate(frequencies):
        matrix = static_matrix + 2j * math.pi * frequency * dynamic_matrix
        solution = scipy.sparse.linalg.splu(matrix).solve(excitation)
        result[position] = solution[rows, :]
    return result


def network(frequencies, trace=TRACE, sections=SECTIONS, neighbours="ports"):
    """The ladder as a scikit-rf network referred to 50 ohm, port order as the netlist."""
    frequencies = np.asarray(frequencies, dtype=float)
    names = ports(neighbours)
    admittance = _admittance(elements(trace, sections, neighbours=neighbours), names, frequencies)
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"),
                          s=skrf.network.y2s(admittance, z0=IMPEDANCE), z0=IMPEDANCE,
                          name="channel3" if neighbours == "ports" else "channel1")
    result.port_names = list(names)
    return result


def write_touchstone(path, frequencies, trace=TRACE, neighbours="ports"):
    """Write the network as Touchstone; the suffix (.s6p or .s2p) is added if missing."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    result = network(frequencies, trace, neighbours=neighbours)
    result.comments = "Package channel, generated by model/channel.py"
    suffix = f".s{result.nports}p"
    if path.suffix != suffix:
        path = path.with_name(path.name + suffix)
    result.write_touchstone(filename=path.name, dir=str(path.parent), skrf_comment=False)
    return path


def decibels(value):
    return 20 * np.log10(np.abs(value))


def figures(trace=TRACE, frequency=FIT_FREQUENCY, sections=SECTIONS):
    """Insertion loss, far-end and near-end coupling in dB at one frequency."""
    s = network([frequency], trace, sections).s[0]
    vin, ain, bin_, vout = (PORTS.index(name) for name in ("vin", "ain", "bin", "vout"))
    return {"insertion_db": float(decibels(s[vout, vin])),
            "far_end_a_db": float(decibels(s[vout, ain])),
            "far_end_b_db": float(decibels(s[vout, bin_])),
            "near_end_a_db": float(decibels(s[vin, ain])),
            "reflection_db": float(decibels(s[vin, vin]))}


def fit(trace=TRACE):
    """Fit DC resistance and inductive coupling to the two 1 GHz targets."""
    names = ("resistance", "inductive_coupling")

    def error(parameters):
        result = figures(replace(trace, **dict(zip(names, parameters))))
        return [result["insertion_db"] - TARGET_INSERTION_DB,
                result["far_end_a_db"] - TARGET_FAR_END_DB]

    start = [getattr(trace, name) for name in names]
    solution = scipy.optimize.least_squares(error, start, bounds=([0, 0], [1e4, 0.7]),
                                            x_scale=[100.0, 0.05], xtol=1e-12)
    return replace(trace, **{name: float(value) for name, value in zip(names, solution.x)})


def delay(trace=TRACE, frequency=FIT_FREQUENCY):
    """Phase delay of the victim at one frequency, in seconds."""
    s21 = network([frequency], trace).s[0, PORTS.index("vout"), PORTS.index("vin")]
    return float(-np.angle(s21) / (2 * math.pi * frequency))


def cutoff_frequency(trace=TRACE, sections=SECTIONS, length=LENGTH):
    """Bragg cutoff of the slowest mode of one section, with every inductance at its DC value."""
    step = length / sections
    inductance = trace.inductance + sum(value for _, value in trace.skin_stages())
    mutual = np.eye(3) * inductance
    capacitance = np.zeros((3, 3))
    for position, line in enumerate(LINES):
        capacitance[position, position] += trace.ground_capacitance(line)
    for first, second in PAIRS:
        i, j = LINES.index(first), LINES.index(second)
        mutual[i, j] = mutual[j, i] = trace.mutual_coupling((first, second)) * inductance
        coupling = trace.coupling_capacitance((first, second))
        capacitance[i, i] += coupling
        capacitance[j, j] += coupling
        capacitance[i, j] -= coupling
        capacitance[j, i] -= coupling
    capacitance *= 1 + trace.dielectric_fraction
    slowest = max(np.linalg.eigvals(mutual @ capacitance).real) * step ** 2
    return 1 / (math.pi * math.sqrt(slowest))


def main():
    parser = argparse.ArgumentParser(description="Coupled package channel model")
    parser.add_argument("--spice", help="write channel3 and channel1 to this file")
    parser.add_argument("--touchstone", help="write the 6-port network (0 to 20 GHz) to this file")
    parser.add_argument("--fit", action="store_true", help="refit the DC resistance and inductive coupling")
    arguments = parser.parse_args()

    trace = TRACE
    if arguments.fit:
        print("fitting DC resistance and inductive coupling at 1 GHz")
        trace = fit()
        print(f"resistance = {trace.resistance:.2f}")
        print(f"inductive_coupling = {trace.inductive_coupling:.5f}")

    # Print the 1 GHz figures
    for name, value in figures(trace).items():
        print(f"channel_{name} = {value:.3f}")
    print(f"channel_delay_ps = {delay(trace) * 1e12:.2f}")
    print(f"channel_impedance_ohm = {abs(trace.characteristic_impedance(FIT_FREQUENCY)):.2f}")
    print(f"channel_cutoff_ghz = {cutoff_frequency(trace) / 1e9:.1f}")

    # Write the requested files
    if arguments.spice:
        print(f"wrote {write_channels(arguments.spice, trace)}")
    if arguments.touchstone:
        path = write_touchstone(arguments.touchstone, np.linspace(0, 20e9, 401), trace)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
