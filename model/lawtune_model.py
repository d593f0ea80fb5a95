"""lawtune error and noise model: the biquad's small-signal response, its noise and its calibration."""
import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
HALF_POWER_DB = 10 * math.log10(2)

CODE_BITS = 6
FIXED_CELLS = 13
HALF_CELLS = 2
DUPLICATE_UNITS = 0.05
EXTRAPOLATION_UNITS = 2.0
EXTRAPOLATION_SHARE = 0.25
K_DF_RANGE = (0.5, 1.5)

PEAK_TOLERANCE_HZ = 0.05
PEAK_GRID_POINTS = 241
PEAK_SPANS = (2.0, 10.0)
HALF_POWER_STEPS = (1.02, 1.2, 2.0, 10.0, 100.0)

CONDUCTANCES = ("gm1", "gm2", "gin_a", "gin_a_cal", "gin_b", "G1", "G2")
CAPACITANCES = ("C1", "C2", "Cf")
POLES = ("pole_hz", "pole_in_hz")
NOISE_FACTORS = ("n_loop", "n_in")
PARAMETERS = CONDUCTANCES + CAPACITANCES + POLES + NOISE_FACTORS

# which of the currents u, u (1 + d1), u (1 + d2), u (1 + d_in) each parameter is read at
CURRENT_ROW = {"gm1": 1, "gm2": 2, "gin_a": 3, "gin_a_cal": 3, "gin_b": 3}
LOOP_PAIRS = ("gm1", "gm2")


class RecordError(ValueError):
    """A bench record that the model cannot use."""


class GridError(ValueError):
    """A DAC current beyond the record's grid by more than the extrapolation allows."""


@dataclass(frozen=True)
class Core:
    gm1: float
    gm2: float
    gin_a: float
    gin_b: float
    G1: float
    G2: float
    C1: float
    C2: float
    Cf: float
    pole_hz: float | None = None
    pole_in_hz: float | None = None
    cf_crossed: bool = False


class BandPass(NamedTuple):
    fc: float
    q: float
    gain_db: float


class Mismatch(NamedTuple):
    fixed: float
    bits: tuple
    half: float
    gm1: float
    gm2: float
    gin: float
    # threshold differences (V) of each loop pair and of its slice
    gm1_pair_v: float = 0.0
    gm1_slice_v: float = 0.0
    gm2_pair_v: float = 0.0
    gm2_slice_v: float = 0.0


NO_MISMATCH = Mismatch(0.0, (0.0,) * CODE_BITS, 0.0, 0.0, 0.0, 0.0)


class Calibration(NamedTuple):
    coarse: int
    code: int
    fc: float
    error_pct: float


class SeedRun(NamedTuple):
    errors_pct: np.ndarray
    worst_pct: float
    mean_pct: float
    three_sigma_pct: float
    plus3: Calibration
    minus3: Calibration
    cal_err_pct: float

    @property
    def plus3_err_pct(self):
        return self.plus3.error_pct

    @property
    def minus3_err_pct(self):
        return self.minus3.error_pct


# small-signal response

def _lag(s, pole_hz):
    if pole_hz is None or math.isinf(pole_hz):
        return 1.0
    return 1 / (1 + s / (2 * math.pi * pole_hz))


def node_matrix(core, f):
    """Y of the node equations Y [V1, V2] = [gin_a(s) Vin, 0] at f (Hz): y11, y12, y21, y22."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loop = _lag(s, core.pole_hz)
    cf = -core.Cf if core.cf_crossed else core.Cf
    y11 = core.G1 + core.gin_b * loop + s * (core.C1 + core.Cf)
    y12 = core.gm2 * loop - s * cf
    y21 = -core.gm1 * loop - s * cf
    y22 = core.G2 + s * (core.C2 + core.Cf)
    return y11, y12, y21, y22


def determinant(core, f):
    """D(s) as the determinant of the node matrix."""
    y11, y12, y21, y22 = node_matrix(core, f)
    return y11 * y22 - y12 * y21


def response(core, f):
    """H_bp = V1 / Vin at f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y11, y12, y21, y22 = node_matrix(core, f)
    return core.gin_a * _lag(s, core.pole_in_hz) * y22 / (y11 * y22 - y12 * y21)


def denominator(core):
    """Closed-form a2, a1, a0 of D(s) = a2 s^2 + a1 s + a0 for constant gm (a core without poles)."""
    for name in POLES:
        pole = getattr(core, name)
        if pole is not None and not math.isinf(pole):
            raise ValueError(f"denominator: {name} = {pole:g}; the closed form holds for constant gm only")
    sign = -1.0 if core.cf_crossed else 1.0
    g1 = core.G1 + core.gin_b
    a2 = core.C1 * core.C2 + core.Cf * (core.C1 + core.C2)
    a1 = g1 * (core.C2 + core.Cf) + core.G2 * (core.C1 + core.Cf) + sign * core.Cf * (core.gm2 - core.gm1)
    a0 = g1 * core.G2 + core.gm1 * core.gm2
    return a2, a1, a0


def expected_fc(core):
    """sqrt(a0 / a2) / 2 pi of the core without its poles."""
    a2, _, a0 = denominator(replace(core, pole_hz=None, pole_in_hz=None))
    if not (a2 > 0 and a0 > 0):
        raise ValueError(f"no resonance: a2 = {a2:g}, a0 = {a0:g}")
    return math.sqrt(a0 / a2) / (2 * math.pi)


def peak(core, f_expected=None):
    """Frequency (Hz) and magnitude of the peak of |H_bp|."""
    f_expected = expected_fc(core) if f_expected is None else f_expected
    for span in PEAK_SPANS:
        f = f_expected * np.geomspace(1 / span, span, PEAK_GRID_POINTS)
        k = int(np.argmax(np.abs(response(core, f))))
        if 0 < k < f.size - 1:
            break
    else:
        raise ValueError(f"no peak of |H_bp| within a factor {PEAK_SPANS[-1]:g} of {f_expected:.6g} Hz")

    # Brent on the offset from the grid point, so that its tolerance is in Hz
    centre = f[k]
    result = minimize_scalar(lambda x: -abs(response(core, centre + x)), method="bounded",
                             bounds=(f[k - 1] - centre, f[k + 1] - centre),
                             options={"xatol": PEAK_TOLERANCE_HZ})
    fc = float(centre + result.x)
    return fc, float(abs(response(core, fc)))


def _half_power(core, fc, level_db, direction):
    def excess(f):
        return 20 * math.log10(abs(response(core, f))) - level_db

    inner = fc
    for step in HALF_POWER_STEPS:
        outer = fc * step ** direction
        if excess(outer) < 0:
            return brentq(excess, min(inner, outer), max(inner, outer), xtol=1e-3)
        inner = outer
    raise ValueError(f"-3 dB point beyond a factor {HALF_POWER_STEPS[-1]:g} of fc")


def bandpass(core, f_expected=None):
    """fc (Hz), Q from the -3 dB points and the peak gain in dB."""
    fc, magnitude = peak(core, f_expected)
    gain_db = 20 * math.log10(magnitude)
    f_low = _half_power(core, fc, gain_db - HALF_POWER_DB, -1)
    f_high = _half_power(core, fc, gain_db - HALF_POWER_DB, +1)
    return BandPass(fc, fc / (f_high - f_low), gain_db)


# noise

def output_noise(core, f, temp_c, r_source_ohm, n_loop, n_in):
    """Noise density at BP (V^2/Hz) and H_bp at f."""
    four_kt = 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y11, y12, y21, y22 = node_matrix(core, f)
    det = y11 * y22 - y12 * y21
    z11 = y22 / det
    z12 = -y12 / det
    h = core.gin_a * _lag(s, core.pole_in_hz) * z11

    s_bp = four_kt * (n_loop * core.gm2 + n_in * (core.gin_a + core.gin_b))
    s_lp = four_kt * n_loop * core.gm1
    density = np.abs(z11) ** 2 * s_bp + np.abs(z12) ** 2 * s_lp + np.abs(h) ** 2 * four_kt * r_source_ohm
    return density, h


def input_noise(core, f, temp_c, r_source_ohm, n_loop, n_in):
    """Input-referred noise (V/rtHz) at f."""
    density, h = output_noise(core, f, temp_c, r_source_ohm, n_loop, n_in)
    return np.sqrt(density) / np.abs(h)


# record

def _field(data, key, name):
    if not isinstance(data, dict):
        raise RecordError(f"{name.rsplit('.', 1)[0]}: not an object")
    if key not in data:
        raise RecordError(f"{name}: missing")
    return data[key]


def _value(value, name, minimum=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{name}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise RecordError(f"{name}: not finite ({value})")
    if positive and value <= 0:
        raise RecordError(f"{name}: {value:g}, must be positive")
    if minimum is not None and value < minimum:
        raise RecordError(f"{name}: {value:g}, below {minimum:g}")
    return value


def _number(data, key, name, minimum=None, positive=False):
    return _value(_field(data, key, name), name, minimum, positive)


def _integer(data, key, name, low, high):
    value = _field(data, key, name)
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(f"{name}: not an integer ({value!r})")
    if not low <= value <= high:
        raise RecordError(f"{name}: {value}, must lie in {low} to {high}")
    return value


def _pole(data, key, name):
    value = _field(data, key, name)
    if value is None or value == math.inf:
        return None
    return _number(data, key, name, positive=True)


def _setting(data, name):
    setting = {"coarse": _integer(data, "coarse", f"{name}.coarse", 0, 1),
               "code": _integer(data, "code", f"{name}.code", 0, 2 ** CODE_BITS - 1),
               "units": _number(data, "units", f"{name}.units", positive=True)}
    for key in CONDUCTANCES + CAPACITANCES:
        setting[key] = _number(data, key, f"{name}.{key}", minimum=0)
    for key in POLES:
        setting[key] = _pole(data, key, f"{name}.{key}")
    for key in NOISE_FACTORS:
        setting[key] = _number(data, key, f"{name}.{key}", minimum=0)
    return setting


class Grid:
    """The parameters of one coarse value over the DAC units: PCHIP inside, linear outside.

    Straight lines reach 2 units or a quarter of the end's units beyond the grid, whichever is more:
    a pair's tail mismatch moves the current it is read at by up to about 14 % at four sigma.

    A pole is gridded as its reciprocal, 0 where the setting has none (null or inf), so that settings
    with and without a pole interpolate into each other.
    """

    def __init__(self, settings, coarse):
        rows = sorted(settings, key=lambda setting: (setting["units"], setting["code"]))
        kept = [rows[0]]
        for row in rows[1:]:
            # a faulty DAC can give two codes the same current
            if row["units"] - kept[-1]["units"] > DUPLICATE_UNITS:
                kept.append(row)
        if len(kept) < 2:
            raise RecordError(f"settings: coarse {coarse} has fewer than 2 distinct units")

        self.names = PARAMETERS
        self.rows = [CURRENT_ROW.get(key, 0) for key in self.names]

        def column(row, key):
            if key in POLES:
                return 0.0 if row[key] is None else 1 / row[key]
            return row[key]

        self.units = np.array([row["units"] for row in kept])
        values = np.array([[column(row, key) for key in self.names] for row in kept])
        self.curve = PchipInterpolator(self.units, values, axis=0, extrapolate=False)
        slope = self.curve.derivative()
        self.ends = [(self.units[k], values[k], slope(self.units[k])) for k in (0, -1)]
        self.coarse = coarse

    def __call__(self, units):
        units = np.asarray(units, dtype=float)
        first, last = self.units[0], self.units[-1]
        low = first - max(EXTRAPOLATION_UNITS, EXTRAPOLATION_SHARE * first)
        high = last + max(EXTRAPOLATION_UNITS, EXTRAPOLATION_SHARE * last)
        if np.any(units < low) or np.any(units > high):
            raise GridError(f"DAC units {np.array2string(units, precision=3)} beyond coarse {self.coarse}'s grid "
                            f"({first:g} to {last:g}) and its straight ends ({low:g} to {high:g})")
        values = self.curve(np.clip(units, first, last))

        # straight lines beyond the ends
        for (end, value, slope), outside in zip(self.ends, (units < first, units > last)):
            values[outside] = value + np.outer(units[outside] - end, slope)
        return values


class Record:
    """One corner's bench record, validated, with its parameters gridded over the DAC units."""

    def __init__(self, data, source="record"):
        try:
            self._read(data)
        except RecordError as error:
            raise RecordError(f"{source}: {error}") from None
        self.source = source
        self._k_df = None

    def _read(self, data):
        if not isinstance(data, dict):
            raise RecordError("not a JSON object")
        self.corner = _field(data, "corner", "corner")
        if not isinstance(self.corner, str) or not self.corner:
            raise RecordError(f"corner: not a name ({self.corner!r})")
        self.temp_c = _number(data, "temp_c", "temp_c", minimum=-ZERO_CELSIUS)
        self.f_tone_hz = _number(data, "f_tone_hz", "f_tone_hz", positive=True)
        self.r_source_ohm = _number(data, "r_source_ohm", "r_source_ohm", minimum=0)

        sar = _field(data, "sar", "sar")
        self.coarse_code = _integer(sar, "coarse_code", "sar.coarse_code", 0, 2 ** CODE_BITS - 1)
        self.votes = _integer(sar, "votes", "sar.votes", 1, 255)

        settings = _field(data, "settings", "settings")
        if not isinstance(settings, list):
            raise RecordError("settings: not a list")
        settings = [_setting(setting, f"settings[{k}]") for k, setting in enumerate(settings)]
        self.grids = {}
        for coarse in (0, 1):
            own = [setting for setting in settings if setting["coarse"] == coarse]
            if len(own) < 3:
                raise RecordError(f"settings: {len(own)} settings for coarse {coarse}, need at least 3")
            self.grids[coarse] = Grid(own, coarse)

        # the DAC's measured transfer, so that its nonlinearity and a dead or miswired cell stay in the search
        dac = _field(data, "dac", "dac")
        codes = _field(dac, "code_units", "dac.code_units")
        if not isinstance(codes, list) or len(codes) != 2 ** CODE_BITS:
            raise RecordError(f"dac.code_units: need a list of {2 ** CODE_BITS} numbers")
        self.code_units = tuple(_value(value, f"dac.code_units[{k}]", positive=True) for k, value in enumerate(codes))
        self.half_units = _number(dac, "half_units", "dac.half_units", positive=True)

        mismatch = _field(data, "mismatch", "mismatch")
        self.sigma = {key: _number(mismatch, key, f"mismatch.{key}", minimum=0)
                      for key in ("dac_unit_sigma", "gm1_sigma", "gm2_sigma", "gin_sigma", "offset_sigma_v")}
        pairs = _field(mismatch, "pair_offsets", "mismatch.pair_offsets")
        self.pair_offsets = {}
        for pair in LOOP_PAIRS:
            own = _field(pairs, pair, f"mismatch.pair_offsets.{pair}")
            name = f"mismatch.pair_offsets.{pair}"
            self.pair_offsets[pair] = {
                "pair_sigma_v": _number(own, "pair_sigma_v", f"{name}.pair_sigma_v", minimum=0),
                "slice_sigma_v": _number(own, "slice_sigma_v", f"{name}.slice_sigma_v", minimum=0),
                "slice_share": _number(own, "slice_share", f"{name}.slice_share", minimum=0)}
            if not self.pair_offsets[pair]["slice_share"] < 1:
                raise RecordError(f"{name}.slice_share: must be below 1")

        sampling = _field(data, "sampling", "sampling")
        self.delay_s = _number(sampling, "delay_s", "sampling.delay_s")
        self.comparator_delay_s = _number(sampling, "comparator_delay_s", "sampling.comparator_delay_s")
        if not self.comparator_delay_s < 0.5 / self.f_tone_hz:
            raise RecordError(f"sampling.comparator_delay_s = {self.comparator_delay_s:.4g}: the comparator "
                              f"decides after the falling clock edge on which the SAR takes dec")

        compression = _field(data, "compression", "compression")
        self.compression_coarse = _integer(compression, "coarse", "compression.coarse", 0, 1)
        self.compression_code = _integer(compression, "code", "compression.code", 0, 2 ** CODE_BITS - 1)
        self.a_cal_v = _number(compression, "a_cal_v", "compression.a_cal_v", positive=True)
        self.phase_small_rad = _number(compression, "phase_small_rad", "compression.phase_small_rad")
        self.phase_large_rad = _number(compression, "phase_large_rad", "compression.phase_large_rad")

        # BP's phase at the tone with the comparator clocked and enabled, against idle
        comp_input = _field(data, "comp_input", "comp_input")
        self.comp_input_coarse = _integer(comp_input, "coarse", "comp_input.coarse", 0, 1)
        self.comp_input_code = _integer(comp_input, "code", "comp_input.code", 0, 2 ** CODE_BITS - 1)
        phase_idle = _number(comp_input, "phase_idle_rad", "comp_input.phase_idle_rad")
        phase_running = _number(comp_input, "phase_running_rad", "comp_input.phase_running_rad")
        self.comp_input_rad = math.remainder(phase_running - phase_idle, 2 * math.pi)

    @property
    def k_df(self):
        if self._k_df is None:
            self._k_df = describing_ratio(self)
        return self._k_df


def load_record(path):
    """Record from a JSON file, or from the record itself as a dict; RecordError names the file and the field."""
    if isinstance(path, dict):
        return Record(path)
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    return Record(data, str(path))


# settings

def dac_units(record, code, half, mismatch=NO_MISMATCH):
    """DAC current in nominal LSB units: the measured code's, plus each cell's mismatch on its own units."""
    units = record.code_units[code] + FIXED_CELLS * mismatch.fixed
    for k in range(CODE_BITS):
        if code >> k & 1:
            units += 2 ** k * mismatch.bits[k]
    if half:
        units += record.half_units * (1 + mismatch.half)
    return units


def draw_mismatch(record, rng):
    """One seed's DAC cell and tail mirror errors, in the order fixed, bits 0 to 5, half, gm1, gm2, gin,
    then the loop pairs' threshold differences: Gm1's pair and slice, Gm2's pair and slice.

    gm1_sigma, gm2_sigma and gin_sigma are taken as relative errors of the pair's tail current, not
    of its gm: the current a pair's parameters are read at moves by d ~ N(0, sigma).
    """
    z = rng.standard_normal(CODE_BITS + 9)
    unit = record.sigma["dac_unit_sigma"]
    bits = tuple(float(z[1 + k]) * unit / math.sqrt(2 ** k) for k in range(CODE_BITS))
    offsets = record.pair_offsets
    return Mismatch(fixed=float(z[0]) * unit / math.sqrt(FIXED_CELLS),
                    bits=bits,
                    half=float(z[CODE_BITS + 1]) * unit / math.sqrt(HALF_CELLS),
                    gm1=float(z[CODE_BITS + 2]) * record.sigma["gm1_sigma"],
                    gm2=float(z[CODE_BITS + 3]) * record.sigma["gm2_sigma"],
                    gin=float(z[CODE_BITS + 4]) * record.sigma["gin_sigma"],
                    gm1_pair_v=float(z[CODE_BITS + 5]) * offsets["gm1"]["pair_sigma_v"],
                    gm1_slice_v=float(z[CODE_BITS + 6]) * offsets["gm1"]["slice_sigma_v"],
                    gm2_pair_v=float(z[CODE_BITS + 7]) * offsets["gm2"]["pair_sigma_v"],
                    gm2_slice_v=float(z[CODE_BITS + 8]) * offsets["gm2"]["slice_sigma_v"])


def setting_values(record, coarse, code, half, mismatch=NO_MISMATCH):
    """Every parameter at (coarse, code, half); a pair's mismatch moves the current it is read at."""
    units = dac_units(record, code, half, mismatch)
    grid = record.grids[coarse]
    currents = units * np.array([1.0, 1 + mismatch.gm1, 1 + mismatch.gm2, 1 + mismatch.gin])
    table = grid(currents)
    values = {key: float(table[row, j]) for j, (key, row) in enumerate(zip(grid.names, grid.rows))}
    for key in POLES:
        values[key] = 1 / values[key] if values[key] > 0 else None
    values["units"] = units
    return values


def core_at(values, cal_mode=False, k_df=1.0):
    """Core of a setting; in calibration mode gin_a is gin_a_cal, and the loop gms are scaled by k_df."""
    return Core(gm1=k_df * values["gm1"], gm2=k_df * values["gm2"],
                gin_a=values["gin_a_cal"] if cal_mode else values["gin_a"], gin_b=values["gin_b"],
                G1=values["G1"], G2=values["G2"], C1=values["C1"], C2=values["C2"], Cf=values["Cf"],
                pole_hz=values["pole_hz"], pole_in_hz=values["pole_in_hz"])


# offsets at the comparator

def input_offset(record, pair, coarse, mismatch):
    """A loop pair's input offset (V): its own threshold difference, and with the slice on (coarse 1)
    the gm-weighted mean of the pair's and the slice's, both at one current density."""
    share = record.pair_offsets[pair]["slice_share"] * coarse
    return (1 - share) * getattr(mismatch, f"{pair}_pair_v") + share * getattr(mismatch, f"{pair}_slice_v")


def input_offset_sigma(record, pair, coarse):
    offsets = record.pair_offsets[pair]
    share = offsets["slice_share"] * coarse
    return math.hypot((1 - share) * offsets["pair_sigma_v"], share * offsets["slice_sigma_v"])


def bp_offset_gains(values):
    """BP's DC per volt of input offset of Gm1 and of Gm2, from the node equations at s = 0:
    (G1 + gin_b) V1 + gm2 (V2 + vos2) = 0 and -gm1 (V1 + vos1) + G2 V2 = 0 give
    V1 = -(gm1 gm2 vos1 + gm2 G2 vos2) / a0, a0 = (G1 + gin_b) G2 + gm1 gm2.
    The loop holds Gm1's input at zero, so its offset reaches BP whole; Gm2's is divided by gm1 / G2."""
    a0 = (values["G1"] + values["gin_b"]) * values["G2"] + values["gm1"] * values["gm2"]
    return values["gm1"] * values["gm2"] / a0, values["gm2"] * values["G2"] / a0


def bp_offset(record, values, coarse, mismatch):
    """BP's DC (V) at the comparator from the loop pairs' input offsets."""
    gain1, gain2 = bp_offset_gains(values)
    return -(gain1 * input_offset(record, "gm1", coarse, mismatch) + gain2 * input_offset(record, "gm2", coarse, mismatch))


def offset_sigma(record, values, coarse):
    """Sigma (V) of the offset at the comparator: its own and the loop pairs' through BP's DC,
    independent draws, so their root sum of squares."""
    gain1, gain2 = bp_offset_gains(values)
    return math.sqrt(record.sigma["offset_sigma_v"] ** 2 + (gain1 * input_offset_sigma(record, "gm1", coarse)) ** 2
                     + (gain2 * input_offset_sigma(record, "gm2", coarse)) ** 2)


# calibration

def describing_ratio(record):
    """k_df in [0.5, 1.5] whose phase change of BP at the tone matches the bench's large against small signal."""
    values = setting_values(record, record.compression_coarse, record.compression_code, half=0)
    reference = response(core_at(values, cal_mode=True), record.f_tone_hz)
    target = math.remainder(record.phase_large_rad - record.phase_small_rad, 2 * math.pi)

    def excess(k):
        return float(np.angle(response(core_at(values, True, k), record.f_tone_hz) / reference)) - target

    low, high = K_DF_RANGE
    if excess(low) * excess(high) > 0:
        raise RecordError(f"{record.source}: compression: phase_large_rad - phase_small_rad = {target:.4f} rad "
                          f"is not reached by k_df in {low:g} to {high:g} "
                          f"({excess(low) + target:.4f} to {excess(high) + target:.4f} rad)")
    return brentq(excess, low, high, xtol=1e-12)


def comparator_input(record, core):
    """BP at the sampling instant: a_cal |H| sin(arg H + phi_comp + w0 tau), tau = delay_s.

    phi_comp is BP's phase change at the tone when the comparator is clocked and enabled, as
    during the search, against idle. The StrongARM samples at its clock's rising edge; its decision
    delay does not move that instant, and the record's check holds it inside the half period before
    the SAR takes dec."""
    tau = record.delay_s
    w0 = 2 * math.pi * record.f_tone_hz
    phase = record.comp_input_rad + w0 * tau
    return record.a_cal_v * float(np.imag(response(core, record.f_tone_hz) * np.exp(1j * phase)))


def keeps_bit(record, core, offset_v):
    """The SAR's vote on a trial: a strict majority of dec = 0 keeps the bit; offset_v is the whole
    offset at the comparator's input."""
    dec = comparator_input(record, core) + offset_v > 0

    # noiseless: every vote agrees
    zeros = 0 if dec else record.votes
    return zeros > record.votes // 2


def calibrate(record, offset_v=0.0, mismatch=NO_MISMATCH):
    """The SAR's search, then fc at the found setting; offset_v is the comparator's offset, mismatch
    holds the DAC's and the pairs' errors and the loop pairs' input offsets."""
    k_df = record.k_df

    def below(coarse, code):
        try:
            values = setting_values(record, coarse, code, 0, mismatch)
        except GridError:
            # A trial beyond the reach of the coarse value's grid, above it: an assumption, not a reading,
            # that fc lies above the tone there and the search clears the bit. The bench leaves out the
            # settings of as much current as the first where the core loses its common mode; the sweep at
            # ff_hot shows fc 20.06 to 24.9 MHz at range L's lost codes, which supports it for this core,
            # but the model does not measure it trial by trial (signoff/pending, top-codes-ff-hot). Below
            # the grid, or at the found setting, the record cannot answer.
            if dac_units(record, code, 0, mismatch) > record.grids[coarse].units[-1]:
                return False
            raise
        offset = offset_v + bp_offset(record, values, coarse, mismatch)
        return keeps_bit(record, core_at(values, True, k_df), offset)

    # coarse bit at the held code
    coarse = 1 if below(1, record.coarse_code) else 0

    # code bits, MSB first
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        if below(coarse, trial):
            code = trial

    # half cell on, normal mode, small signal
    fc, _ = peak(core_at(setting_values(record, coarse, code, 1, mismatch)))
    return Calibration(coarse, code, fc, 100 * (fc / record.f_tone_hz - 1))


def summarize(errors_pct, plus3, minus3):
    """Statistics of the seeds' errors; cal_err_pct is the largest |error| of the seeds and both forced offsets."""
    errors_pct = np.asarray(errors_pct, dtype=float)
    if errors_pct.size < 2:
        raise ValueError("need at least 2 seeds")
    worst = float(np.max(np.abs(errors_pct)))
    return SeedRun(errors_pct=errors_pct, worst_pct=worst, mean_pct=float(np.mean(errors_pct)),
                   three_sigma_pct=3 * float(np.std(errors_pct, ddof=1)), plus3=plus3, minus3=minus3,
                   cal_err_pct=max(worst, abs(plus3.error_pct), abs(minus3.error_pct)))


def run_seeds(record, seeds=1000):
    """Calibration over seeds 1 to N (comparator offset, DAC and pair mismatch, loop pairs' offsets), and
    at +-3 sigma of the whole offset at the comparator alone, sigma at the nominal setting."""
    nominal = calibrate(record)
    sigma = offset_sigma(record, setting_values(record, nominal.coarse, nominal.code, 0), nominal.coarse)
    comparator_sigma = record.sigma["offset_sigma_v"]
    errors = []
    for seed in range(1, seeds + 1):
        rng = np.random.default_rng(seed)
        offset = comparator_sigma * float(rng.standard_normal())
        try:
            errors.append(calibrate(record, offset, draw_mismatch(record, rng)).error_pct)
        except GridError as error:
            raise GridError(f"seed {seed}: {error}") from None
    return summarize(errors, calibrate(record, 3 * sigma), calibrate(record, -3 * sigma))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="lawtune error and noise model of one corner's record")
    parser.add_argument("record", help="the bench's JSON record of one corner")
    parser.add_argument("--seeds", type=int, default=1000, help="mismatch seeds (default 1000)")
    args = parser.parse_args(argv)
    if args.seeds < 2:
        parser.error("--seeds: need at least 2")

    try:
        record = load_record(args.record)
        nominal = calibrate(record)
        values = setting_values(record, nominal.coarse, nominal.code, 1)
        core = core_at(values)
        fit = bandpass(core)
        noise = float(input_noise(core, fit.fc, record.temp_c, record.r_source_ohm, values["n_loop"], values["n_in"]))
        sigma = offset_sigma(record, setting_values(record, nominal.coarse, nominal.code, 0), nominal.coarse)
        run = run_seeds(record, args.seeds)
    except ValueError as error:
        raise SystemExit(f"lawtune_model: {error}") from None

    print(f"coarse = {nominal.coarse}")
    print(f"code = {nominal.code}")
    print(f"fc_mhz = {fit.fc / 1e6:.4f}")
    print(f"q = {fit.q:.3f}")
    print(f"gain_db = {fit.gain_db:.3f}")
    print(f"noise_nv = {noise * 1e9:.2f}")
    print(f"k_df = {record.k_df:.4f}")
    print(f"comp_input_deg = {math.degrees(record.comp_input_rad):.3f}")
    print(f"offset_total_sigma_mv = {1e3 * sigma:.3f}")
    print(f"cal_err_pct = {run.cal_err_pct:.3f}")
    print(f"cal_err_mean_pct = {run.mean_pct:.3f}")
    print(f"cal_err_3sigma_pct = {run.three_sigma_pct:.3f}")
    print(f"offset_plus3_err_pct = {run.plus3.error_pct:.3f}")
    print(f"offset_minus3_err_pct = {run.minus3.error_pct:.3f}")
    print(f"offset_plus3_coarse = {run.plus3.coarse}")
    print(f"offset_plus3_code = {run.plus3.code}")
    print(f"offset_minus3_coarse = {run.minus3.coarse}")
    print(f"offset_minus3_code = {run.minus3.code}")


if __name__ == "__main__":
    main()
