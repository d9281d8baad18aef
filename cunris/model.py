"""Frequency, tuning and phase-noise model of the VCO, with its parameters from block simulations."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from cunris.files import read_text

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
BANK_WEIGHTS = (1, 2, 4)  # LSB units per code bit, as intended
CODES = range(8)
TUNE_RANGE = (0.0, 1.2)  # V
KVCO_TUNE = 0.6  # V
KVCO_STEP = 0.05  # V each side
PUSHING_STEP = 0.05  # V each side


class ModelError(ValueError):
    """Block results or inputs that cannot give the model or one of its figures."""


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is {value}, not a finite number")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise ModelError(f"{what} is {value:g}, not positive")
    return value


# RESONANCE

def resonance(inductance, capacitance):
    """f = 1 / (2 pi sqrt(L C)) in Hz, with L and C of one side of the tank."""
    inductance = _positive(inductance, "inductance")
    capacitance = _positive(capacitance, "capacitance")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def resonant_capacitance(inductance, frequency):
    """The capacitance per side that resonates L at frequency."""
    inductance = _positive(inductance, "inductance")
    frequency = _positive(frequency, "frequency")
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


# DESCRIBING FUNCTION

def describing_capacitance(cv, dc, amplitude, points=720):
    """Fundamental capacitance of a C-V under dc + amplitude cos(theta).

    The fundamental of i = C(v) dv/dt is in quadrature with the drive, so
    C_eff = (1/pi) * integral over one cycle of C(v(theta)) sin(theta)^2.
    A constant C gives C, and the odd part of a C-V about dc drops out.
    """
    return _describing(cv, dc, amplitude, points, np.sin)


def describing_conductance(gv, dc, amplitude, points=720):
    """Fundamental conductance of a G-V under dc + amplitude cos(theta), weighted by cos(theta)^2."""
    return _describing(gv, dc, amplitude, points, np.cos)


def _describing(curve, dc, amplitude, points, weight):
    dc = _finite(dc, "tank DC")
    amplitude = _finite(amplitude, "amplitude")
    if amplitude < 0:
        raise ModelError(f"amplitude {amplitude:g} V is negative")
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    values = np.asarray(curve(dc + amplitude * np.cos(theta)), dtype=float)
    if values.shape != theta.shape or not np.all(np.isfinite(values)):
        raise ModelError("the C-V or G-V gives no finite value over the swing")
    return float(np.mean(values * 2 * weight(theta) ** 2))


# VARACTOR TABLE

@dataclass
class VaractorTable:
    """Small-signal C and G per side at the oscillation frequency over gate voltage, per Vtune."""

    tunes: list  # V
    gates: list  # V
    capacitance: list  # F, [tune][gate]
    conductance: list  # S, [tune][gate]

    def __post_init__(self):
        self.tunes = [float(value) for value in self.tunes]
        self.gates = [float(value) for value in self.gates]
        c = np.asarray(self.capacitance, dtype=float)
        g = np.asarray(self.conductance, dtype=float)
        shape = (len(self.tunes), len(self.gates))
        if len(self.tunes) < 2 or len(self.gates) < 3:
            raise ModelError(f"varactor table of {shape[0]} tunes by {shape[1]} gate voltages is too small")
        if c.shape != shape or g.shape != shape:
            raise ModelError(f"varactor table is {c.shape} and {g.shape}, not {shape}")
        if np.any(np.diff(self.tunes) <= 0) or np.any(np.diff(self.gates) <= 0):
            raise ModelError("varactor table voltages do not increase")
        if not (np.all(np.isfinite(c)) and np.all(np.isfinite(g))):
            raise ModelError("varactor table holds a non-finite value")
        if np.any(c <= 0):
            raise ModelError("varactor table holds a capacitance that is not positive")
        self.capacitance = c.tolist()
        self.conductance = g.tolist()

    def _curve(self, table, tune):
        tune = _finite(tune, "Vtune")
        low, high = self.tunes[0], self.tunes[-1]
        if not low - 1e-9 <= tune <= high + 1e-9:
            raise ModelError(f"Vtune {tune:g} V lies outside the varactor table, {low:g} to {high:g} V")
        rows = np.asarray(table)
        row = np.array([np.interp(tune, self.tunes, rows[:, j]) for j in range(len(self.gates))])
        gates = np.asarray(self.gates)

        def curve(voltage):
            voltage = np.asarray(voltage, dtype=float)
            if np.any(voltage < gates[0] - 1e-9) or np.any(voltage > gates[-1] + 1e-9):
                raise ModelError(
                    f"the swing from {voltage.min():.3f} to {voltage.max():.3f} V leaves the "
                    f"varactor table's gate range, {gates[0]:.3f} to {gates[-1]:.3f} V"
                )
            return np.interp(voltage, gates, row)

        return curve

    def large_signal(self, tune, dc, amplitude):
        """Describing-function C and G of one side at Vtune under the tank swing."""
        return (describing_capacitance(self._curve(self.capacitance, tune), dc, amplitude),
                describing_conductance(self._curve(self.conductance, tune), dc, amplitude))


# BANK

def bank_units(code):
    """LSB units switched on at a code, with the intended binary weights."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ModelError(f"code {code!r} is not one of 0 to 7")
    return sum(weight for bit, weight in enumerate(BANK_WEIGHTS) if code >> bit & 1)


# FREQUENCY MODEL

@dataclass
class Model:
    """f(Vtune, code) of one corner and temperature."""

    corner: str
    temperature: float  # C
    inductance: float  # H per side
    fixed: float  # F per side
    bank_step: float  # F per side per LSB unit
    tank_dc: float  # V
    amplitude: float  # V peak per side
    varactor: VaractorTable

    def capacitance(self, tune, code, dc=None):
        dc = self.tank_dc if dc is None else dc
        varactor, _ = self.varactor.large_signal(tune, dc, self.amplitude)
        return self.fixed + varactor + bank_units(code) * self.bank_step

    def frequency(self, tune, code, dc=None):
        """Oscillation frequency in Hz."""
        return resonance(self.inductance, self.capacitance(tune, code, dc))

    def kvco(self, code, tune=KVCO_TUNE, step=KVCO_STEP):
        """df/dVtune in Hz/V by a central difference."""
        return (self.frequency(tune + step, code) - self.frequency(tune - step, code)) / (2 * step)

    def pushing(self, code, tune=KVCO_TUNE, step=PUSHING_STEP):
        """df/dV in Hz/V of the tank DC, which the centre tap sets, through the varactor gates."""
        return (self.frequency(tune, code, self.tank_dc + step)
                - self.frequency(tune, code, self.tank_dc - step)) / (2 * step)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(read_text(path, ModelError))
            data["varactor"] = VaractorTable(**data["varactor"])
            return cls(**data)
        except (json.JSONDecodeError, KeyError, TypeError) as failure:
            raise ModelError(f"{path}: not a saved model: {failure}") from None


def fit(corner, temperature, inductance, frequency, tune, code, bank_step, tank_dc, amplitude, varactor):
    """Model whose fixed capacitance puts (tune, code) exactly at the measured frequency."""
    total = resonant_capacitance(inductance, frequency)
    varactor_c, _ = varactor.large_signal(tune, tank_dc, amplitude)
    fixed = total - varactor_c - bank_units(code) * _finite(bank_step, "bank step")
    if fixed <= 0:
        raise ModelError(
            f"{frequency / 1e9:.3f} GHz leaves {fixed * 1e15:.2f} fF of fixed capacitance; "
            f"the varactor and bank runs do not match the transient"
        )
    return Model(corner, float(temperature), float(inductance), fixed, float(bank_step),
                 float(tank_dc), float(amplitude), varactor)


# ONE CODE'S TUNING CURVE

def tuning_curve(varactor, edges):
    """f(Vtune) in Hz of one code, fitted through its two band edges.

    Each edge is (Vtune, frequency, tank DC, amplitude) from a transistor run.
    With 1 / (2 pi f)^2 = L (C0 + Cvar(Vtune)) at both edges, L and C0 follow;
    the tank DC and amplitude are taken linearly between the edges.
    """
    (v_a, f_a, dc_a, amp_a), (v_b, f_b, dc_b, amp_b) = sorted(
        tuple(_finite(value, "band edge") for value in edge) for edge in edges)
    if not v_a < v_b:
        raise ModelError(f"the two band edges are both at Vtune {v_a:g} V")
    _positive(f_a, "band edge frequency")
    _positive(f_b, "band edge frequency")

    def state(tune):
        share = (tune - v_a) / (v_b - v_a)
        return dc_a + share * (dc_b - dc_a), amp_a + share * (amp_b - amp_a)

    def varactor_c(tune):
        return varactor.large_signal(tune, *state(tune))[0]

    y_a, y_b = (2 * math.pi * f_a) ** -2, (2 * math.pi * f_b) ** -2
    c_a, c_b = varactor_c(v_a), varactor_c(v_b)
    if c_a == c_b:
        raise ModelError("the varactor holds the same capacitance at both band edges")
    inductance = (y_a - y_b) / (c_a - c_b)
    fixed = y_a / inductance - c_a
    if inductance <= 0 or fixed <= 0:
        raise ModelError(
            f"band edges {f_a / 1e9:.3f} and {f_b / 1e9:.3f} GHz do not fit the varactor's C-V "
            f"(L {inductance * 1e12:.2f} pH, fixed {fixed * 1e15:.2f} fF)"
        )

    def frequency(tune):
        tune = _finite(tune, "Vtune")
        if not v_a - 1e-9 <= tune <= v_b + 1e-9:
            raise ModelError(f"Vtune {tune:g} V lies outside the band edges, {v_a:g} to {v_b:g} V")
        return resonance(inductance, fixed + varactor_c(tune))

    return frequency


def vtune_for(curve, target, low, high, step=1e-3):
    """First Vtune from low to high where a fitted curve reaches target, or None."""
    target = _positive(target, "target frequency")
    tunes = np.arange(low, high + step / 2, step)
    values = np.array([curve(tune) for tune in tunes]) - target
    crossing = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if values[0] == 0:
        return float(tunes[0])
    if crossing.size == 0:
        return None
    k = crossing[0]
    return float(tunes[k] + values[k] / (values[k] - values[k + 1]) * step)


# AGREEMENT AND SPREAD

def worst_error(points):
    """Largest |model - transistor| / transistor in %, and its label, over (label, model, transistor)."""
    worst = None
    for label, model, transistor in points:
        model = _positive(model, f"{label}: model frequency")
        transistor = _positive(transistor, f"{label}: transistor frequency")
        error = abs(model - transistor) / transistor * 100
        if worst is None or error > worst[0]:
            worst = (error, label)
    if worst is None:
        raise ModelError("no points to compare")
    return worst


def spread(kvcos):
    """Largest over smallest KVCO across codes, from a mapping of code to KVCO."""
    values = {code: _finite(value, f"code {code}: KVCO") for code, value in kvcos.items()}
    if len(values) < 2:
        raise ModelError(f"{len(values)} KVCO values, at least 2 needed for a spread")
    for code, value in values.items():
        if value <= 0:
            raise ModelError(f"code {code}: KVCO {value:g} is not positive, so the tuning sense is wrong")
    return max(values.values()) / min(values.values())


# PHASE NOISE

def leeson(offset, carrier, q, noise_factor, power, temperature):
    """Leeson's single-sideband phase noise as a ratio per Hz (no flicker corner).

    L = (2 F k T / Ps) (1 + (f0 / (2 Q fm))^2)
    """
    offset = _positive(offset, "offset")
    carrier = _positive(carrier, "carrier")
    q = _positive(q, "tank Q")
    noise_factor = _finite(noise_factor, "noise factor")
    if noise_factor < 1:
        raise ModelError(f"noise factor {noise_factor:g} is below 1")
    power = _positive(power, "signal power")
    kelvin = _positive(_finite(temperature, "temperature") + ZERO_CELSIUS, "absolute temperature")
    return 2 * noise_factor * BOLTZMANN * kelvin / power * (1 + (carrier / (2 * q * offset)) ** 2)


def fm_noise(offset, sensitivity, density):
    """Phase noise ratio per Hz from a voltage noise density (V/sqrt(Hz)) at a node that moves the frequency by sensitivity (Hz/V).

    Narrow-band FM: L = S_f / (2 fm^2), with S_f = (K v_n)^2.
    """
    offset = _positive(offset, "offset")
    sensitivity = _finite(sensitivity, "sensitivity")
    density = _finite(density, "noise density")
    if density < 0:
        raise ModelError(f"noise density {density:g} is negative")
    return (sensitivity * density) ** 2 / (2 * offset ** 2)


def noise_factor(device_current_density, tank_conductance, temperature):
    """1 + device noise over tank noise, both as differential current densities.

    The tank's differential resistance is 2 / G per side, so its noise is 2 k T G.
    """
    density = _finite(device_current_density, "device noise density")
    if density < 0:
        raise ModelError(f"device noise density {density:g} is negative")
    tank = 2 * BOLTZMANN * (_finite(temperature, "temperature") + ZERO_CELSIUS) * _positive(
        tank_conductance, "tank conductance")
    return 1 + density ** 2 / tank


def decibels(ratio):
    return 10 * math.log10(_positive(ratio, "noise ratio"))


# BLOCK RESULTS

VALUE_NAMES = (
    "coil_r_ohm", "coil_l_ph",
    "bank_c0_ff", "bank_c1_ff", "bank_c3_ff", "bank_g3_us", "core_c0_ff", "core_c1_ff",
    "buffer_c_ff", "buffer_g_us",
    "noise_diff_a", "noise_ct_v", "noise_vtune_v",
)


@dataclass
class Blocks:
    values: dict
    varactor: VaractorTable
    source: str = field(default="")

    def __getitem__(self, name):
        return self.values[name]


def read_blocks(*paths):
    """Named values and the varactor table that the block decks echoed into their logs.

    Lines are 'value NAME = NUMBER' and 'cv VTUNE VGATE C_FF G_US'. Every name of
    VALUE_NAMES and a full grid of the table are needed.
    """
    if not paths:
        raise ModelError("no block results given")
    values, grid = {}, {}
    for path, number, line in _lines(paths):
        fields = line.split()
        if not fields or fields[0] not in ("value", "cv"):
            continue
        where = f"{path}, line {number}"
        if fields[0] == "value":
            if len(fields) != 4 or fields[2] != "=":
                raise ModelError(f"{where}: expected 'value NAME = NUMBER', found {line.strip()!r}")
            name = fields[1]
            if name in values:
                raise ModelError(f"{where}: {name} given twice")
            values[name] = _finite(fields[3], f"{where}: {name}")
        else:
            _add_cv(grid, fields, where, line)

    path = " and ".join(str(path) for path in paths)
    missing = [name for name in VALUE_NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: no result for {', '.join(missing)}; the block deck stopped early")
    return Blocks(values, _table(grid, path), path)


def read_varactor(*paths):
    """The varactor table alone, from logs that echo 'cv VTUNE VGATE C_FF G_US' lines."""
    if not paths:
        raise ModelError("no varactor results given")
    grid = {}
    for path, number, line in _lines(paths):
        fields = line.split()
        if fields and fields[0] == "cv":
            _add_cv(grid, fields, f"{path}, line {number}", line)
    return _table(grid, " and ".join(str(path) for path in paths))


def _add_cv(grid, fields, where, line):
    if len(fields) != 5:
        raise ModelError(f"{where}: expected 'cv VTUNE VGATE C_FF G_US', found {line.strip()!r}")
    tune, gate, c, g = (_finite(field, f"{where}: cv field") for field in fields[1:])
    key = (round(tune, 6), round(gate, 6))
    if key in grid:
        raise ModelError(f"{where}: C-V point at Vtune {tune:g} V and gate {gate:g} V given twice")
    grid[key] = (c * 1e-15, g * 1e-6)


def _table(grid, path):
    if not grid:
        raise ModelError(f"{path}: no varactor C-V points")
    tunes = sorted({tune for tune, _ in grid})
    gates = sorted({gate for _, gate in grid})
    holes = [(tune, gate) for tune in tunes for gate in gates if (tune, gate) not in grid]
    if holes:
        raise ModelError(f"{path}: varactor table has no point at Vtune {holes[0][0]:g} V, gate {holes[0][1]:g} V")
    return VaractorTable(
        tunes, gates,
        [[grid[tune, gate][0] for gate in gates] for tune in tunes],
        [[grid[tune, gate][1] for gate in gates] for tune in tunes],
    )


def _lines(paths):
    for path in paths:
        text = read_text(path, ModelError)
        for number, line in enumerate(text.splitlines(), 1):
            yield path, number, line
