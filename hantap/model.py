import math
from dataclasses import dataclass, fields, replace

import numpy as np

from hantap import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_NOMINAL = 300.15                  # 27 C, where the kit's parameters are quoted
Q1_UNITS = 8
Q2_UNITS = 64
Q3_UNITS = 8
TRIM_TEMP = 27.0
BLOCK_TEMPS = (-40.0, 27.0, 125.0)  # C, of the block runs and of every mismatch draw
DRIFT_TEMPS = np.linspace(-40.0, 125.0, 34)
SOLVE_TOLERANCE = 1e-12             # of the starting interval
SOLVE_STEPS = 60


def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def checked(instance):
    """Every field of a parameter set must be a finite number, or a vector of them."""
    for field in fields(instance):
        value = getattr(instance, field.name)
        name = f"{type(instance).__name__}.{field.name}"
        if isinstance(value, np.ndarray) or isinstance(value, (list, tuple)):
            measure.as_vector(value, name)
        else:
            measure.as_number(value, name)
    return instance


def quadratic(coefficients, temp_c):
    """R0 (1 + tc1 dT + tc2 dT^2), dT from 27 C."""
    r0, tc1, tc2 = coefficients
    dt = temp_c - TRIM_TEMP
    return r0 * (1.0 + tc1 * dt + tc2 * dt * dt)


# NPN13G2 UNIT

@dataclass(frozen=True)
class Npn:
    log_is: float       # ln of the emitter saturation current at 27 C, A
    n: float            # emission coefficient at 27 C
    n_tc: float         # its slope, 1/K
    xti: float          # saturation current temperature exponent
    eg: float           # activation energy, eV
    beta: float         # forward current gain at 27 C
    xtb: float          # its temperature exponent

    def __post_init__(self):
        checked(self)
        if not (0.8 < self.n < 1.5 and self.beta > 1 and 0.5 < self.eg < 2.0):
            raise ValueError(f"npn parameters out of any physical range: {self}")

    def emission(self, temp_c):
        return self.n + self.n_tc * (kelvin(temp_c) - T_NOMINAL)

    def log_saturation(self, temp_c):
        """ln IS(T) = ln IS0 + (XTI/n) ln(T/T0) - EG/(n VT) (1 - T/T0)."""
        ratio = kelvin(temp_c) / T_NOMINAL
        n = self.emission(temp_c)
        return self.log_is + self.xti / n * math.log(ratio) - self.eg / (n * thermal_voltage(temp_c)) * (1.0 - ratio)

    def vbe(self, emitter_current, temp_c):
        """VBE of one unit at its emitter current."""
        if np.any(np.asarray(emitter_current) <= 0):
            raise ValueError(f"npn unit current {emitter_current} A is not positive")
        return self.emission(temp_c) * thermal_voltage(temp_c) * (np.log(emitter_current) - self.log_saturation(temp_c))

    def gain(self, temp_c):
        return self.beta * (kelvin(temp_c) / T_NOMINAL) ** self.xtb


# CORE RESISTORS

@dataclass(frozen=True)
class Resistors:
    rk: tuple           # (R0, tc1, tc2) from each tap to E2, code 0 first
    r2: tuple
    rx: tuple
    ry: tuple

    def __post_init__(self):
        if len(self.rk) != measure.CODES:
            raise ValueError(f"{len(self.rk)} tap resistances, expected {measure.CODES}")
        for name, value in (("r2", self.r2), ("rx", self.rx), ("ry", self.ry)) + tuple(
                (f"rk[{code}]", value) for code, value in enumerate(self.rk)):
            vector = measure.as_vector(list(value), f"Resistors.{name}")
            if vector.size != 3 or vector[0] <= 0:
                raise ValueError(f"Resistors.{name}: expected (R0 > 0, tc1, tc2), got {value}")

    def tap(self, code, temp_c):
        return quadratic(self.rk[code], temp_c)


# MIRROR AND OTA

@dataclass(frozen=True)
class Mirror:
    temps: tuple        # C, where the ratios were measured
    ratio_a: tuple      # I(A) / I(B)
    ratio_out: tuple    # I(VREF) / I(B) at vref_ref
    out_slope: float    # d ratio_out / d V(VREF), 1/V
    vref_ref: float     # V
    vg: tuple           # gate voltage at current_ref
    vg_slope: float     # dVG / dI(B), V/A
    current_ref: float  # A

    def __post_init__(self):
        checked(self)
        for name in ("ratio_a", "ratio_out", "vg"):
            if len(getattr(self, name)) != len(self.temps):
                raise ValueError(f"Mirror.{name} has {len(getattr(self, name))} values for {len(self.temps)} temperatures")

    def at(self, name, temp_c):
        return interpolated(self.temps, getattr(self, name), temp_c)


def interpolated(temps, values, temp_c):
    order = np.argsort(temps)
    return float(np.interp(temp_c, np.asarray(temps)[order], np.asarray(values)[order]))


@dataclass(frozen=True)
class Ota:
    temps: tuple
    offset: tuple       # V(INP) - V(INN) that holds the loop at current_ref, V
    gain: tuple         # dVG / d(V(INP) - V(INN)), V/V
    noise_1k: float     # input-referred density at 1 kHz, V/rtHz

    def __post_init__(self):
        checked(self)
        if len(self.offset) != len(self.temps) or len(self.gain) != len(self.temps):
            raise ValueError("Ota: offset and gain need one value for each temperature")
        if min(self.gain) <= 0:
            raise ValueError(f"Ota.gain: {self.gain} is not positive")

    def at(self, name, temp_c):
        return interpolated(self.temps, getattr(self, name), temp_c)


@dataclass(frozen=True)
class Parameters:
    npn: Npn
    resistors: Resistors
    mirror: Mirror
    ota: Ota


def parameters_from(record):
    """Parameters from the dictionary that the model bench writes, refusing missing or extra keys."""
    blocks = {"npn": Npn, "resistors": Resistors, "mirror": Mirror, "ota": Ota}
    if not isinstance(record, dict) or set(record) != set(blocks):
        raise ValueError(f"expected the blocks {sorted(blocks)}, got {record if not isinstance(record, dict) else sorted(record)}")
    built = {}
    for name, kind in blocks.items():
        values = record[name]
        names = {field.name for field in fields(kind)}
        if not isinstance(values, dict) or set(values) != names:
            raise ValueError(f"{name}: expected the keys {sorted(names)}")
        built[name] = kind(**{key: tuple(tuple(item) if isinstance(item, list) else item for item in value)
                              if isinstance(value, list) else value for key, value in values.items()})
    return Parameters(**built)


def spread_from(record):
    names = {field.name for field in fields(Spread)}
    if not isinstance(record, dict) or set(record) != names:
        raise ValueError(f"spread: expected the keys {sorted(names)}")
    return Spread(**{key: nested_tuple(value) for key, value in record.items()})


def nested_tuple(value):
    return tuple(nested_tuple(item) for item in value) if isinstance(value, list) else value


# MISMATCH

TERMS = ("delta_vbe", "vbe3", "r2_rk", "rx_ry", "offset", "ratio_a", "ratio_out")
VOLTAGE_TERMS = ("delta_vbe", "vbe3", "offset")     # the others are relative


def law_temps(temps, where):
    """The three temperatures of a draw, rising, as a temperature law needs them."""
    vector = measure.as_vector(temps, f"{where} temperatures")
    if vector.size != len(BLOCK_TEMPS):
        raise ValueError(f"{where}: a temperature law needs each draw at {len(BLOCK_TEMPS)} temperatures, "
                         f"got {vector.size} ({', '.join(f'{temp:g}' for temp in vector)} C)")
    if np.any(np.diff(vector) <= 0):
        raise ValueError(f"{where}: temperatures {', '.join(f'{temp:g}' for temp in vector)} C are not in rising order")
    return tuple(float(temp) for temp in vector)


def lagrange(temps, temp_c):
    """Weights of the quadratic through the three temperatures, at temp_c."""
    low, middle, high = temps
    if not low - 1e-9 <= temp_c <= high + 1e-9:
        raise ValueError(f"{temp_c:g} C lies outside the draws' {low:g} to {high:g} C")
    return ((temp_c - middle) * (temp_c - high) / ((low - middle) * (low - high)),
            (temp_c - low) * (temp_c - high) / ((middle - low) * (middle - high)),
            (temp_c - low) * (temp_c - middle) / ((high - low) * (high - middle)))


@dataclass(frozen=True)
class Spread:
    """Covariance of each term's deviations at the three temperatures, from the seeded block runs.

    The temperature law of a term lies in its covariance. A draw that grows in
    proportion to T has fully correlated deviations whose sigma scales with T.
    """
    temps: tuple        # C, rising
    delta_vbe: tuple    # Q1 against Q2, V^2
    vbe3: tuple         # Q3, V^2
    r2_rk: tuple        # relative, R2 against the code 8 tap
    rx_ry: tuple        # relative
    offset: tuple       # OTA input, V^2
    ratio_a: tuple      # relative
    ratio_out: tuple    # relative
    samples: int

    def __post_init__(self):
        law_temps(self.temps, "Spread")
        measure.as_number(self.samples, "Spread.samples")
        zero = []
        for name in TERMS:
            matrix = covariance(getattr(self, name), f"Spread.{name}")
            if not np.all(np.diag(matrix) > 0):
                zero.append(name)
        if zero:
            raise ValueError(f"zero spread in {', '.join(zero)}: the block runs saw no mismatch")
        if self.samples < 2:
            raise ValueError(f"a spread from {self.samples} samples")

    def sigma(self, name):
        """Sigma of a term at each of the three temperatures."""
        return np.sqrt(np.diag(np.array(getattr(self, name))))

    def law(self, name):
        """Deviation at each temperature that goes with a unit deviation at 27 C, by regression over the draws.

        A draw in proportion to T gives T/T0 and a constant one gives 1.
        """
        matrix = np.array(getattr(self, name))
        weights = np.array(lagrange(self.temps, TRIM_TEMP))
        return matrix @ weights / (weights @ matrix @ weights)


def covariance(value, name):
    size = len(BLOCK_TEMPS)
    if not isinstance(value, (list, tuple)) or len(value) != size or any(
            not isinstance(row, (list, tuple)) or len(row) != size for row in value):
        raise ValueError(f"{name}: expected a {size} by {size} covariance, got {value!r}")
    matrix = np.array([measure.as_vector(list(row), f"{name}[{index}]") for index, row in enumerate(value)])
    scale = float(np.max(np.abs(np.diag(matrix)))) or 1.0
    if not np.allclose(matrix, matrix.T, rtol=0.0, atol=1e-9 * scale):
        raise ValueError(f"{name}: the covariance is not symmetric")
    if np.min(np.linalg.eigvalsh(matrix)) < -1e-9 * scale:
        raise ValueError(f"{name}: the covariance has a negative eigenvalue")
    return matrix


def spread_from_draws(temps, draws):
    """Spread from each term's values over the draws, one row a draw and one column a temperature.

    Voltages deviate from the mean of the draws and ratios by their share of it.
    """
    temps = law_temps(temps, "draws")
    if not isinstance(draws, dict) or set(draws) != set(TERMS):
        raise ValueError(f"draws: expected the terms {sorted(TERMS)}")
    matrices, counts = {}, set()
    for name in TERMS:
        rows = [measure.as_vector(list(row), f"draws of {name}") for row in draws[name]]
        if any(row.size != len(temps) for row in rows):
            raise ValueError(f"draws of {name}: every draw needs a value at each of {len(temps)} temperatures")
        values = np.array(rows)
        mean = values.mean(axis=0)
        deviation = values - mean if name in VOLTAGE_TERMS else values / mean - 1.0
        matrices[name] = tuple(tuple(float(item) for item in row) for row in np.cov(deviation, rowvar=False))
        counts.add(len(rows))
    if len(counts) != 1:
        raise ValueError(f"draws: the terms have different numbers of draws, {sorted(counts)}")
    return Spread(temps=temps, samples=counts.pop(), **matrices)


@dataclass(frozen=True)
class Deviation:
    """One part's deviations at one temperature, in the units of Spread."""
    delta_vbe: float = 0.0
    vbe3: float = 0.0
    r2_rk: float = 0.0
    rx_ry: float = 0.0
    offset: float = 0.0
    ratio_a: float = 0.0
    ratio_out: float = 0.0


@dataclass(frozen=True)
class Part:
    """One part's deviations from the nominal blocks at the three temperatures of the draws.

    Between them each term follows the quadratic through its three values, which is
    exact for a deviation that is constant or in proportion to T.
    """
    temps: tuple = BLOCK_TEMPS
    delta_vbe: tuple = (0.0, 0.0, 0.0)
    vbe3: tuple = (0.0, 0.0, 0.0)
    r2_rk: tuple = (0.0, 0.0, 0.0)
    rx_ry: tuple = (0.0, 0.0, 0.0)
    offset: tuple = (0.0, 0.0, 0.0)
    ratio_a: tuple = (0.0, 0.0, 0.0)
    ratio_out: tuple = (0.0, 0.0, 0.0)

    def __post_init__(self):
        law_temps(self.temps, "Part")
        for name in TERMS:
            values = getattr(self, name)
            if measure.as_vector(list(values), f"Part.{name}").size != len(self.temps):
                raise ValueError(f"Part.{name}: {len(values)} values for {len(self.temps)} temperatures")

    def at(self, temp_c):
        weights = lagrange(self.temps, temp_c)
        return Deviation(**{name: sum(weight * value for weight, value in zip(weights, getattr(self, name)))
                            for name in TERMS})


NOMINAL = Part()


def draw_parts(spread, count, seed):
    """Parts drawn from each term's covariance, with every term independent of the others."""
    rng = np.random.default_rng(seed)
    factors = []
    for name in TERMS:
        values, vectors = np.linalg.eigh(np.array(getattr(spread, name)))
        # Rounding leaves a fully correlated term with tiny eigenvalues of either sign, which
        # would bend its law, so they are dropped.
        values[values < 1e-12 * values.max()] = 0.0
        factors.append(vectors * np.sqrt(values))
    normals = rng.standard_normal((count, len(TERMS), len(spread.temps)))
    return [Part(temps=spread.temps, **{name: tuple(float(value) for value in factor @ normals[index, term])
                                        for term, (name, factor) in enumerate(zip(TERMS, factors))})
            for index in range(count)]


# CORE SOLUTION

def bisect(function, low, high):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError(f"no solution between {low} and {high}")
    tolerance = SOLVE_TOLERANCE * (high - low)
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


def branch_current(parameters, code, temp_c, part=NOMINAL):
    """I = (VBE1 + Vin - VBE2) / Rk, with Q1 at ratio_a I over 8 units and Q2 at I over 64.

    Vin is the OTA's input difference: its offset at the reference current plus the
    change of VG that another current needs, over the gain.
    """
    npn, mirror, ota = parameters.npn, parameters.mirror, parameters.ota
    deviation = part.at(temp_c)
    rk = parameters.resistors.tap(code, temp_c) * (1.0 + deviation.r2_rk)
    ratio_a = mirror.at("ratio_a", temp_c) * (1.0 + deviation.ratio_a)
    offset = ota.at("offset", temp_c) + deviation.offset
    gain = ota.at("gain", temp_c)

    def loop_error(current):
        vin = offset + mirror.vg_slope * (current - mirror.current_ref) / gain
        delta_vbe = npn.vbe(ratio_a * current / Q1_UNITS, temp_c) - npn.vbe(current / Q2_UNITS, temp_c)
        return current * rk - (delta_vbe + deviation.delta_vbe + vin)

    return bisect(loop_error, 1e-9, 1e-4)


def output_stack(parameters, current_out, temp_c, part=NOMINAL):
    """Vref for the output current through R2 into N, with Q3 and the Rx over Ry divider.

    Q3 takes IE3 = I3 - VBE3/Ry, never the whole I3, and its base current runs through Rx.
    """
    npn, resistors = parameters.npn, parameters.resistors
    deviation = part.at(temp_c)
    r2 = quadratic(resistors.r2, temp_c)
    rx = quadratic(resistors.rx, temp_c) * (1.0 + deviation.rx_ry)
    ry = quadratic(resistors.ry, temp_c)

    def stack_error(vbe3):
        emitter = current_out - vbe3 / ry
        return vbe3 - (npn.vbe(emitter / Q3_UNITS, temp_c) + deviation.vbe3)

    high = current_out * ry * (1 - 1e-9)
    vbe3 = bisect(stack_error, 0.05, min(high, 1.2))
    emitter = current_out - vbe3 / ry
    base = emitter / (npn.gain(temp_c) + 1.0)
    node_n = vbe3 + rx * (vbe3 / ry + base)
    return node_n + current_out * r2


def vref(parameters, code, temp_c, part=NOMINAL):
    current = branch_current(parameters, code, temp_c, part)
    mirror = parameters.mirror
    ratio_out = mirror.at("ratio_out", temp_c) * (1.0 + part.at(temp_c).ratio_out)
    # The output source's ratio moves with its drain, which is Vref itself.
    value = mirror.vref_ref
    for _ in range(20):
        ratio = ratio_out + mirror.out_slope * (value - mirror.vref_ref)
        updated = output_stack(parameters, ratio * current, temp_c, part)
        if abs(updated - value) < 1e-9:
            break
        value = updated
    return updated


def vref_codes(parameters, temp_c, part=NOMINAL):
    return np.array([vref(parameters, code, temp_c, part) for code in range(measure.CODES)])


# TRIM AND DRIFT

def trimmed(parameters, vdes, part=NOMINAL, temps=DRIFT_TEMPS):
    """Code nearest Vdes at 27 C, its error, and the box drift of that code."""
    code, error = measure.nearest_code(vref_codes(parameters, TRIM_TEMP, part), vdes)
    curve = [vref(parameters, code, temp, part) for temp in temps]
    return code, error, measure.box_drift_ppm(temps, curve)


def model_error_mv(model_vref, transistor_vref):
    """Largest |model - transistors| over the codes, in mV."""
    model_vref = measure.as_vector(model_vref, "model Vref")
    transistor_vref = measure.as_vector(transistor_vref, "transistor Vref")
    if model_vref.size != measure.CODES or transistor_vref.size != measure.CODES:
        raise ValueError(f"expected {measure.CODES} codes, got {model_vref.size} and {transistor_vref.size}")
    return 1e3 * float(np.max(np.abs(model_vref - transistor_vref)))


def spread_figures(parameters, spread, vdes, count, seed, temps=DRIFT_TEMPS):
    """Vref at code 8 at 27 C before trim, and trim error and drift after trim, over drawn parts."""
    parts = draw_parts(spread, count, seed)
    untrimmed = np.array([vref(parameters, 8, TRIM_TEMP, part) for part in parts])
    results = np.array([trimmed(parameters, vdes, part, temps) for part in parts])
    return {"untrimmed_v": untrimmed, "codes": results[:, 0], "trim_error_mv": results[:, 1],
            "drift_ppm": results[:, 2]}


# NOISE

def noise_density(parameters, code, temp_c, ota_noise=None):
    """Output density at 1 kHz from the OTA's input noise and the thermal noise of R2 and Rk.

    The OTA's input noise reaches Vref through the same gain as its offset, taken
    numerically. The resistors add 4kTR, Rk through the current that it sets.
    """
    step = 1e-5
    shifted = replace(parameters.ota, offset=tuple(value + step for value in parameters.ota.offset))
    gain = (vref(replace(parameters, ota=shifted), code, temp_c) - vref(parameters, code, temp_c)) / step
    density = parameters.ota.noise_1k if ota_noise is None else ota_noise
    four_kt = 4.0 * BOLTZMANN * kelvin(temp_c)
    rk = parameters.resistors.tap(code, temp_c)
    r2 = quadratic(parameters.resistors.r2, temp_c)
    thermal = four_kt * (rk * gain ** 2 + r2)
    return math.sqrt((gain * density) ** 2 + thermal)
