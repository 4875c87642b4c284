"""Behavioural model of the scgain stage."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from scgain.noisebench import flatten, subcircuits

BOLTZMANN = 1.380649e-23
NOMINAL_GAIN = 4.0

# Settling windows of the 1 MHz clock: phase 1 less the non-overlap, the early x-side opening and the
# 30 ns input window, and phase 2 less the non-overlap (architecture, settling budget).
WINDOW_PHASE1 = 455e-9
WINDOW_PHASE2 = 490e-9

# Phase lines of the core, high in phase 1 and in phase 2; park and enb stay low while running
PHASE_LINES = {
    1: {"p1", "p1e", "p1i", "p2b", "p2tb", "parkb"},
    2: {"p1b", "p1eb", "p1ib", "p2", "p2t", "parkb"},
}
CONTROL = {"p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p1i", "p1ib", "p2t", "p2tb", "park", "parkb", "enb"}
TRIM_BITS = ("trim0", "trim1", "trim2", "trim3")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Signal ports of the core; the OTA outputs otap and otan are joined to outp and outn one level up
INPUTS = {"inp": 0, "inn": 1}
OUTPUTS = {"outp": 0, "otap": 0, "outn": 1, "otan": 1}
FLOATING_PORTS = {"xp", "xn"}
GROUND = "0"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# the OTA DC transfer is fitted where the differential output stays within 0.6 V
TRANSFER_SPAN = 0.6
TRANSFER_DEGREE = 9

# step of x at the p1e opening, fitted against the phase-1 output; the model may use it this far
# beyond the outermost measured level, as a fraction of the span
OPENING_DEGREE = 5
OPENING_MARGIN = 0.05


class ModelError(ValueError):
    """A model parameter that is missing or not a number, or a network that cannot be solved."""


def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise ModelError(f"{what} is not finite: {value!r}")
    return result


def spice_number(text, what="value"):
    """A SPICE value such as 1.2p or 100meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", str(text).strip().lower())
    if not match:
        raise ModelError(f"{what} is not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def figure(figures, name):
    """One figure of an ngspice run, which must be there and be a number."""
    if name not in figures:
        raise ModelError(f"the OTA benches did not print {name}")
    return number(figures[name], name)


# Finite gain with compensation
# Haug, Maloberti and Temes, "Switched-capacitor circuits with low op-amp gain sensitivity", section
# "Low gain-sensitivity amplifiers and data converters": the error stored in the predict phase leaves
# the product of the two phases' errors. With a steady input the charge on C1 and C2 does not move in
# phase 1, so the prediction sees C4/(C3 + C4), not the phase-1 loop's C4 over every capacitor at x.

def uncompensated_error(a0, beta):
    """Relative gain error of a plain stage, -1/(1 + beta A)."""
    return -1.0 / (1.0 + number(beta, "beta") * number(a0, "A0"))


def compensated_error(a0, beta1, beta2, mismatch=0.0):
    """Relative gain error left by the compensation, -(1/(b2 A))(1/(b1 A) - e).

    b1 is C4/(C3 + C4), b2 is C2/(C1 + C2 + Cx) and e is (C3/C4)/(C1/C2) - 1: a large C3 over-predicts
    the output and makes up part of the finite-gain loss.
    """
    a0 = number(a0, "A0")
    return -(1.0 / (number(beta2, "beta2") * a0)) * (1.0 / (number(beta1, "beta1") * a0)
                                                     - number(mismatch, "mismatch"))


def db_to_gain(value_db):
    return 10 ** (number(value_db, "gain in dB") / 20)


# Settling
# "Sigma-delta modelling at black-box level", sections 3.3.3 (slew-limited phase) and 3.3.4
# (two-pole settling, second pole from the phase margin by its equation 3.25).

def step_error(time, crossover_hz, margin_deg):
    """Error left of a unit step, time after it, in a loop of this crossover and phase margin."""
    crossover_hz = number(crossover_hz, "crossover")
    margin_deg = number(margin_deg, "phase margin")
    if crossover_hz <= 0 or not 0 < margin_deg <= 180:
        raise ModelError(f"no settling for crossover {crossover_hz} Hz and margin {margin_deg} deg")
    unity = 2 * math.pi * crossover_hz
    if margin_deg >= 89.999:
        return math.exp(-unity * time)

    # place the second pole so that the loop has exactly this crossover and margin
    second = unity * math.tan(math.radians(margin_deg))
    stiffness = unity * math.hypot(unity, second)
    natural = math.sqrt(stiffness)
    damping = second / (2 * natural)
    if abs(damping - 1) < 1e-9:
        return (1 + natural * time) * math.exp(-natural * time)
    if damping > 1:
        root = natural * math.sqrt(damping ** 2 - 1)
        slow, fast = natural * damping - root, natural * damping + root
        return (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)
    ringing = natural * math.sqrt(1 - damping ** 2)
    return math.exp(-damping * natural * time) * (
        math.cos(ringing * time) + damping * natural / ringing * math.sin(ringing * time))


def slew_time(step, slew_rate, linear_range):
    """Time spent slewing before the loop can follow: the part of the step beyond its linear range."""
    step, slew_rate = abs(number(step, "step")), number(slew_rate, "slew rate")
    if slew_rate <= 0:
        raise ModelError(f"slew rate {slew_rate} is not positive")
    return max(0.0, step - abs(linear_range)) / slew_rate


def settle(step, window, slew_rate, crossover_hz, margin_deg):
    """What is left of a step at the end of the window, with its sign: slewing, then linear settling."""
    tau = 1 / (2 * math.pi * number(crossover_hz, "crossover"))
    linear_range = slew_rate * tau
    slewing = slew_time(step, slew_rate, linear_range)
    sign = math.copysign(1.0, step)
    if slewing >= window:
        return sign * (abs(step) - slew_rate * window)
    start = min(abs(step), linear_range)
    return sign * start * step_error(window - slewing, crossover_hz, margin_deg)


# Noise

def ktc_noise(capacitance, temp_kelvin):
    """RMS voltage that kT/C leaves on a capacitor."""
    capacitance = number(capacitance, "capacitance")
    if capacitance <= 0:
        raise ModelError(f"capacitance {capacitance} is not positive")
    return math.sqrt(BOLTZMANN * number(temp_kelvin, "temperature") / capacitance)


def sampled_ota_noise(density, crossover_hz):
    """RMS of a white input noise density held in a one-pole loop: its noise bandwidth is pi/2 fc."""
    return number(density, "noise density") * math.sqrt(math.pi / 2 * number(crossover_hz, "crossover"))


# Capacitor network from the netlist

@dataclass
class Network:
    """Capacitors and switches of the core, with the nets that the OTA's own devices drive."""
    caps: list
    switches: list
    driven: set
    nets: list = field(init=False, default_factory=list)

    def __post_init__(self):
        names = {GROUND}
        for a, b, _ in self.caps:
            names |= {a, b}
        for a, b, _, _ in self.switches:
            names |= {a, b}
        self.nets = sorted(names)
        self.index = {net: k for k, net in enumerate(self.nets)}
        size = len(self.nets)
        self.laplacian = np.zeros((size, size))
        for a, b, value in self.caps:
            i, j = self.index[a], self.index[b]
            self.laplacian[i, i] += value
            self.laplacian[j, j] += value
            self.laplacian[i, j] -= value
            self.laplacian[j, i] -= value

    def with_caps(self, extra):
        return Network(self.caps + list(extra), self.switches, self.driven)

    def coupling(self, first, second):
        """Capacitance between two sets of nets."""
        rows = [self.index[n] for n in first if n in self.index]
        columns = [self.index[n] for n in second if n in self.index]
        return -float(self.laplacian[np.ix_(rows, columns)].sum())

    def total(self, group):
        """Capacitance from a set of nets to everything outside it."""
        members = [self.index[n] for n in group if n in self.index]
        return float(self.laplacian[np.ix_(members, members)].sum())


def cmim_key(width, length):
    return f"{width * 1e6:.4g}x{length * 1e6:.4g}"


def _length(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            text = word.split("=", 1)[1].lower()
            scale = 1e-6 if text.endswith("u") else 1.0
            return number(text.rstrip("u"), key) * scale
    raise ModelError(f"no {key} on {' '.join(words)}")


def cmim_sizes(text, cell="core"):
    """Distinct (width, length) of the cap_cmim devices of a cell."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ModelError(f"the netlist has no {cell} cell")
    sizes = set()
    for _, model, _, words in flatten(cells, cell):
        if model == "cap_cmim":
            sizes.add((_length(words, "w"), _length(words, "l")))
    if not sizes:
        raise ModelError(f"{cell} has no cap_cmim")
    return sorted(sizes)


def network_from_netlist(text, cmim_values, cell="core"):
    """The network of a cell, with the cap_cmim values measured at the corner by size."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ModelError(f"the netlist has no {cell} cell")
    ports = set(cells[cell][0])
    devices = flatten(cells, cell)
    trim_nets = set()
    for _, model, nets, _ in devices:
        if model in MOS_MODELS and nets[1] in TRIM_BITS:
            trim_nets |= {nets[0], nets[2]}
    control = (CONTROL | set(TRIM_BITS) | trim_nets) - {"vdd", "vss"}

    caps, switches, driven = [], [], set()
    for path, model, nets, words in devices:
        if model == "c":
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) < 3:
                raise ModelError(f"capacitor without a value: {' '.join(words)}")
            caps.append((nets[0], nets[1], spice_number(positional[2], f"capacitor {path}")))
        elif model == "cap_cmim":
            key = cmim_key(_length(words, "w"), _length(words, "l"))
            if key not in cmim_values:
                raise ModelError(f"no measured value for cap_cmim {key}")
            caps.append((nets[0], nets[1], cmim_values[key]))
        elif model in MOS_MODELS:
            drain, gate, source = nets[:3]
            if gate in control:
                switches.append((drain, source, gate, model))
            else:
                driven |= {drain, source}

    # every port but the signals is a reference or a line held by its driver; the OTA's own
    # devices drive its outputs, which are signals
    signals = set(INPUTS) | set(OUTPUTS) | FLOATING_PORTS
    driven = (driven | ports) - signals
    if not caps:
        raise ModelError(f"{cell} has no capacitors")
    return Network(caps, switches, driven)


def line_levels(phase, code):
    """Logic level of every control line of the core in one phase, at one trim code."""
    if phase not in PHASE_LINES:
        raise ModelError(f"no phase {phase}")
    levels = {line: line in PHASE_LINES[phase] for line in CONTROL}
    for bit, name in enumerate(TRIM_BITS):
        levels[name] = bool((code >> bit) & 1)
    return levels


def switch_on(switch, levels):
    drain, source, gate, model = switch
    if gate in levels:
        high = levels[gate]
    else:
        # a trim complement: the inverse of the bit whose buffer drives it
        bits = [name for name in TRIM_BITS if gate.endswith(name + "b")]
        if len(bits) != 1:
            raise ModelError(f"switch gate {gate} is no control line")
        high = not levels[bits[0]]
    return high if model == "sg13_lv_nmos" else not high


class Phase:
    """Nets of the network grouped by the switches that conduct in one phase."""

    def __init__(self, network, phase, code):
        self.network, self.number = network, phase
        levels = line_levels(phase, code)
        parent = {net: net for net in network.nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for switch in network.switches:
            if switch_on(switch, levels):
                parent[root(switch[0])] = root(switch[1])

        groups = {}
        for net in network.nets:
            groups.setdefault(root(net), []).append(net)

        # drivers: references (0 V), the inputs, the OTA outputs; a group without one floats
        self.role = {}
        self.islands = []
        for members in groups.values():
            drivers = set()
            for net in members:
                if net == GROUND or net in network.driven:
                    drivers.add(("reference", 0))
                elif net in INPUTS:
                    drivers.add(("input", INPUTS[net]))
                elif net in OUTPUTS:
                    drivers.add(("output", OUTPUTS[net]))
            if len(drivers) > 1:
                raise ModelError(f"phase {phase}: {sorted(members)[:4]} joins {sorted(drivers)}")
            if drivers:
                driver = drivers.pop()
            else:
                driver = ("island", len(self.islands))
                self.islands.append(members)
            for net in members:
                self.role[net] = driver
        self.output_groups = [[n for n, r in self.role.items() if r == ("output", k)] for k in (0, 1)]

    def group_of(self, net):
        role = self.role[net]
        return [n for n, r in self.role.items() if r == role]


def _incidence(network, groups):
    matrix = np.zeros((len(groups), len(network.nets)))
    for row, members in enumerate(groups):
        for net in members:
            matrix[row, network.index[net]] = 1.0
    return matrix


class Solver:
    """Charge conservation of the floating groups of one phase, solved for their voltages.

    Voltages are differential signals about the operating point, so every reference is at 0 V.
    """

    def __init__(self, phase, outputs_float):
        network = phase.network
        self.phase, self.network = phase, network
        self.groups = list(phase.islands)
        if outputs_float:
            self.groups += phase.output_groups
        unknowns = len(self.groups)
        self.unknowns = unknowns if outputs_float else unknowns + 2
        size = len(network.nets)
        self.place = np.zeros((size, self.unknowns))
        self.inputs = np.zeros((size, 2))
        for net, (kind, k) in phase.role.items():
            i = network.index[net]
            if kind == "island":
                self.place[i, k] = 1.0
            elif kind == "output":
                column = len(phase.islands) + k
                self.place[i, column] = 1.0
            elif kind == "input":
                self.inputs[i, k] = 1.0
        self.charge_rows = _incidence(network, self.groups) @ network.laplacian
        rows = self.charge_rows @ self.place
        self.input_rows = self.charge_rows @ self.inputs
        if not outputs_float:
            # outputs driven: outp + outn = 0 by the CMFB, outp - outn given
            base = len(phase.islands)
            common, diff = np.zeros(self.unknowns), np.zeros(self.unknowns)
            common[base], common[base + 1] = 1.0, 1.0
            diff[base], diff[base + 1] = 1.0, -1.0
            rows = np.vstack([rows, common, diff])
        if rows.shape[0] != rows.shape[1]:
            raise ModelError(f"phase {phase.number}: {rows.shape[0]} equations for {rows.shape[1]} unknowns")
        try:
            self.inverse = np.linalg.inv(rows)
        except np.linalg.LinAlgError:
            raise ModelError(f"phase {phase.number}: a floating group has no capacitance") from None
        self.outputs_float = outputs_float

    def charges(self, voltages):
        return self.charge_rows @ voltages

    def solve(self, charges, inputs, output_diff=None):
        """Net voltages for the group charges; output_diff fixes outp - outn when the outputs are driven."""
        rhs = charges - self.input_rows @ inputs
        if not self.outputs_float:
            if output_diff is None:
                raise ModelError("driven outputs need their difference")
            rhs = np.concatenate([rhs, [0.0, output_diff]])
        return self.place @ (self.inverse @ rhs) + self.inputs @ inputs


@dataclass
class Ota:
    """OTA figures from the block benches at one corner."""
    a0_db: float
    slew_current: float
    margins_deg: tuple
    crossovers_hz: tuple
    betas: tuple
    loads: tuple
    input_capacitance: float
    noise_density: float
    transfer: tuple = None

    def __post_init__(self):
        self.a0 = db_to_gain(self.a0_db)
        self.fit = None
        if self.transfer is not None:
            inputs, outputs = (np.asarray(v, dtype=float) for v in self.transfer)
            if inputs.size < 3 or inputs.size != outputs.size or not np.all(np.isfinite(outputs)):
                raise ModelError("the OTA transfer curve is garbled")
            order = np.argsort(inputs)
            inputs, outputs = inputs[order], outputs[order]
            # Fit a smooth curve to the part inside TRANSFER_SPAN, since a piecewise-linear one would
            # add harmonics of its own; the offset is taken out, as the stage cancels it.
            inside = np.abs(outputs) <= TRANSFER_SPAN
            if inside.sum() < TRANSFER_DEGREE + 3:
                raise ModelError("the OTA transfer curve has too few points in its span")
            fit = np.polynomial.Polynomial.fit(inputs[inside], outputs[inside], TRANSFER_DEGREE)
            roots = [r.real for r in fit.roots() if abs(r.imag) < 1e-12
                     and inputs[inside][0] <= r.real <= inputs[inside][-1]]
            if len(roots) != 1:
                raise ModelError("the OTA transfer curve does not cross zero once")
            self.fit = fit
            self.zero = roots[0]
            self.span = (inputs[inside][0] - roots[0], inputs[inside][-1] - roots[0])

    def output(self, input_diff):
        """Differential output for a differential input, from the DC transfer where there is one."""
        if self.fit is None:
            return -self.a0 * input_diff
        if not self.span[0] <= input_diff <= self.span[1]:
            raise ModelError(f"OTA input {input_diff:.3e} V is outside the fitted transfer")
        return float(self.fit(input_diff + self.zero))


class OpeningStep:
    """Step of the differential x when p1e opens the x-side switches of C3 and C4, as a polynomial of the
    differential output at the end of phase 1. x keeps this step through phase 2."""

    def __init__(self, levels, steps, degree=OPENING_DEGREE):
        levels, steps = (np.asarray(v, dtype=float) for v in (levels, steps))
        if levels.ndim != 1 or levels.shape != steps.shape:
            raise ModelError("the opening steps and their levels do not pair up")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(steps))):
            raise ModelError("an opening step or its level is not finite")
        if np.unique(np.round(levels, 6)).size < degree + 2:
            raise ModelError(f"{levels.size} opening levels are too few for degree {degree}")
        self.levels, self.steps = levels, steps
        self.fit = np.polynomial.Polynomial.fit(levels, steps, degree)
        self.coefficients = self.fit.convert().coef
        margin = OPENING_MARGIN * (levels.max() - levels.min())
        self.span = (levels.min() - margin, levels.max() + margin)

    def __call__(self, output_diff):
        if not self.span[0] <= output_diff <= self.span[1]:
            raise ModelError(f"phase-1 output {output_diff:.4f} V is outside the measured opening steps")
        return float(self.fit(output_diff))


@dataclass
class Stage:
    """The stage at one trim code: its network, its OTA and its load."""
    network: Network
    ota: Ota
    code: int = 8
    load: float = 1e-12
    temp_kelvin: float = 300.15
    settling: bool = True
    opening: OpeningStep = None

    def __post_init__(self):
        extra = [(net, GROUND, self.ota.input_capacitance) for net in ("xp", "xn")]
        extra += [(net, GROUND, self.load) for net in ("outp", "outn")]
        self.full = self.network.with_caps(extra)
        self.phases = {p: Phase(self.full, p, self.code) for p in (1, 2)}
        self.floating = {p: Solver(self.phases[p], True) for p in (1, 2)}
        self.driven = {p: Solver(self.phases[p], False) for p in (1, 2)}
        self.loops = {p: self.loop(p) for p in (1, 2)}

    def loop(self, phase):
        """Feedback factor, load, crossover and slew rate of the OTA loop in one phase, side p."""
        groups = self.phases[phase]
        x = groups.group_of("xp")
        out = groups.group_of("outp")
        feedback = self.full.coupling(x, out)
        at_x = self.full.total(x)
        at_out = self.full.total(out)
        beta = feedback / at_x
        load = at_out - feedback ** 2 / at_x
        k = phase - 1
        # the block bench's loop had its own feedback factor and load; scale its crossover to the stage
        bench_beta, bench_load = self.ota.betas[k], self.ota.loads[k]
        crossover = self.ota.crossovers_hz[k] * (beta / bench_beta) * (bench_load / load)
        return {"beta": beta, "load": load, "crossover": crossover,
                "margin": self.ota.margins_deg[k], "slew_rate": 2 * self.ota.slew_current / load}

    def _settled(self, phase, charges, inputs):
        """Voltages once the loop has settled: the OTA's transfer closes the output."""
        solver = self.driven[phase]
        index = self.full.index

        def input_of(output_diff):
            volts = solver.solve(charges, inputs, output_diff)
            return volts[index["xp"]] - volts[index["xn"]]

        # x follows the output linearly; start from the small-signal gain, then Newton on the transfer
        offset = input_of(0.0)
        slope = input_of(1.0) - offset
        output_diff = -self.ota.a0 * offset / (1 + self.ota.a0 * slope)
        for _ in range(50):
            target = self.ota.output(offset + slope * output_diff)
            if abs(target - output_diff) < 1e-12:
                break
            step = 1e-6
            derivative = (self.ota.output(offset + slope * (output_diff + step)) - target) / step
            output_diff -= (output_diff - target) / (1 - derivative)
        else:
            raise ModelError(f"phase {phase}: the OTA transfer gave no settled output")
        return solver.solve(charges, inputs, output_diff), output_diff

    def cycle_phase(self, phase, voltages, inputs):
        """End-of-phase voltages, from those at the end of the previous phase."""
        inputs = np.asarray(inputs, dtype=float)
        floating = self.floating[phase]
        start = floating.solve(floating.charges(voltages), inputs)
        charges = self.driven[phase].charges(voltages)
        final, final_diff = self._settled(phase, charges, inputs)
        if not self.settling:
            return final
        index = self.full.index
        start_diff = start[index["outp"]] - start[index["outn"]]
        loop = self.loops[phase]
        window = WINDOW_PHASE1 if phase == 1 else WINDOW_PHASE2
        left = settle(final_diff - start_diff, window, loop["slew_rate"], loop["crossover"], loop["margin"])
        return self.driven[phase].solve(charges, inputs, final_diff - left)

    def open_x(self, voltages):
        """Voltages once p1e has opened the x-side switches: x takes the measured step, every other net stays."""
        if self.opening is None:
            return voltages
        index = self.full.index
        step = self.opening(voltages[index["outp"]] - voltages[index["outn"]])
        voltages = voltages.copy()
        for side, sign in (("xp", 0.5), ("xn", -0.5)):
            for net in self.phases[2].group_of(side):
                voltages[index[net]] += sign * step
        return voltages

    def run(self, inputs, hold=1, predicted=None):
        """Differential output at the end of each phase 2 for one differential input a cycle.

        predicted gives the input at the end of each phase 1 when it differs from the phase-2 one, as
        for a moving input. The stage starts parked with every plate at its reference, then holds
        phase 2 for hold cycles.
        """
        if predicted is None:
            predicted = inputs
        if len(predicted) != len(inputs):
            raise ModelError(f"{len(predicted)} phase-1 inputs for {len(inputs)} cycles")
        voltages = np.zeros(len(self.full.nets))
        index = self.full.index
        outputs = []
        first = np.array([inputs[0] / 2, -inputs[0] / 2])
        for _ in range(hold):
            voltages = self.cycle_phase(2, voltages, first)
        for early, value in zip(predicted, inputs):
            voltages = self.cycle_phase(1, voltages, np.array([early / 2, -early / 2]))
            voltages = self.open_x(voltages)
            voltages = self.cycle_phase(2, voltages, np.array([value / 2, -value / 2]))
            outputs.append(voltages[index["outp"]] - voltages[index["outn"]])
        return np.array(outputs)

    def gain(self, low, high, cycles=8, after=2):
        """Gain from two input levels, read as the amplify bench does: cycles at low, then after at high."""
        outputs = self.run([low] * cycles + [high] * after)
        return (outputs[-1] - outputs[cycles - 1]) / (high - low)

    def gain_error_pct(self, low=-0.09, high=0.09):
        return 100 * (self.gain(low, high) / NOMINAL_GAIN - 1)

    def settling_error_pct(self, step=0.8, cycles=8):
        """Error at the end of phase 2 after a full-scale output step, against the settled value."""
        low, high = -step / (2 * NOMINAL_GAIN), step / (2 * NOMINAL_GAIN)
        outputs = self.run([low] * cycles + [high] * cycles)
        return 100 * abs(outputs[cycles] - outputs[-1]) / step

    def capacitors(self):
        """C1 to C4 and Cx of side p as the network sees them, from its phase couplings."""
        phase1, phase2 = self.phases[1], self.phases[2]
        x1, x2 = phase1.group_of("xp"), phase2.group_of("xp")
        inputs2 = phase2.group_of("inn")
        inputs1 = phase1.group_of("inn")
        out1, out2 = phase1.group_of("outp"), phase2.group_of("outp")
        c1 = self.full.coupling(x2, inputs2)
        c2 = self.full.coupling(x2, out2)
        c3 = self.full.coupling(x1, inputs1)
        c4 = self.full.coupling(x1, out1)
        at_x1, at_x2 = self.full.total(x1), self.full.total(x2)
        return {"c1": c1, "c2": c2, "c3": c3, "c4": c4, "x_phase1": at_x1, "x_phase2": at_x2,
                "beta1_held": c4 / (at_x1 - at_x2), "beta2": c2 / at_x2,
                "mismatch": (c3 / c4) / (c1 / c2) - 1}

    def noise(self):
        """Input-referred differential noise: kT/C frozen on x, and the OTA in each phase (V rms)."""
        caps = self.capacitors()
        weight = caps["x_phase2"] / caps["c1"]
        gain = caps["c1"] / caps["c2"]
        frozen = math.sqrt(2) * ktc_noise(caps["x_phase1"], self.temp_kelvin) * weight
        density = self.ota.noise_density
        phase1 = sampled_ota_noise(density, self.loops[1]["crossover"]) * weight
        phase2 = sampled_ota_noise(density, self.loops[2]["crossover"]) / self.loops[2]["beta"] / gain
        terms = {"frozen": frozen, "ota_phase1": phase1, "ota_phase2": phase2}
        terms["total"] = math.sqrt(sum(v ** 2 for v in terms.values()))
        return terms
