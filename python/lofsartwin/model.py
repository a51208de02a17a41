# ------------------------------------------------------------------------------
# model.py                       Error and noise model of the converter
# ------------------------------------------------------------------------------
"""Behavioural model of the two-channel SAR converter.

Each channel samples the differential input vd on its top plates and then
moves its DAC. With top-plate sampling the DAC is attenuated by the top-plate
parasitics, so the comparator of channel c sees, at the decision of bit k,

    v_cmp = vd_held - v_dac(code) + e_settle(k)

and keeps the bit under test when v_cmp + n_cmp > v_os(c). Here

    v_dac    = sum_k b_k W_k + a (t(f) - t(0) + t(31) - t(31 - f)) / vref
    vd_held  = vd(t_n + skew(c)) + HD(vd) + n_ktc + s r_shift   the held sample
    n_ktc    ~ N(0, 2 k T / (C_dac + C_p))                     both sides, differential
    n_cmp    ~ N(0, sigma_cmp)                                 each decision
    e_settle = sum_j s_j r_j                                   each decision
    s, s_j   = +1 or -1 at random

with the coarse bits b_k of the code and its fine part f. The weights W_k and
a come from the measured top-plate steps of the DAC, so they carry the
attenuation C_dac / (C_dac + C_p) by the top-plate parasitics. A relative
error of each W_k is drawn from the kit's matching coefficients, with a bit of
n units on each side taking sigma_unit / sqrt(2 n).

The string is shared, so one draw of its taps t serves both channels. Each
res_high_po segment is a head (contact) resistance in series with the body,
each with its own mismatch in the kit,

    R_seg       = R_head + R_body
    sigma_seg   = sqrt((R_head sigma_head)^2 + (R_body sigma_body)^2) / R_seg
    sigma_head  = A_head / sqrt(W)
    sigma_body  = A_body / sqrt(W L)

with W and L the drawn width and length in um and A_head and A_body the kit's
coefficients of the poly head and the high_po body.

The settling residues r_j are the worst of each kind, taken from the settling
benches at the corner. Each is applied at full size with a random sign at the
decisions where its event falls in the frame, because the benches give the
worst of a kind and not how it varies with the code. Bit k is decided at
rising edge 11 - k, after the own DAC move of the falling edge before it.
Channel B runs six cycles behind A, so the other channel's event at that
falling edge is as follows.

    bit   own move              other channel
    9     none (held sample)    fine move
    8-6   coarse                fine move
    5     coarse                return to 512 and track
    4     coarse and tree       none
    3     fine                  sampling edge
    2-0   fine                  coarse move

The other channel's fine move at the sampling instant shifts the held sample
by r_shift. The sampling distortion HD is a memoryless polynomial

    HD(x) = k2 x^2 + k3 x^3,  k2 = 2 h2 / A,  k3 = 4 h3 / A^2

whose coefficients give harmonics h2 and h3 (relative to the fundamental) at
the amplitude A of the switch run, scaled in proportion to the input
frequency, since the switch's distortion comes from its finite bandwidth.
"""

from dataclasses import dataclass, replace

import numpy as np

from lofsartwin.spectrum import analyse, half_rate_tone

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BITS = 10
CODES = 1 << BITS
MID_CODE = CODES // 2
COARSE_UNITS = (16, 8, 4, 2, 1)        # capacitor bits b4 to b0, in Cu
FINE_UNITS = 1                         # the unit whose bottom plate is the tree
TOTAL_UNITS = sum(COARSE_UNITS) + FINE_UNITS
TAPS = 32
BOLTZMANN = 1.380649e-23

# settling kinds at the decisions of bits 9 to 0, as the frame lays them out
DECISION_EVENTS = (
    ("other_fine",),
    ("coarse", "other_fine"),
    ("coarse", "other_fine"),
    ("coarse", "other_fine"),
    ("coarse", "other_return"),
    ("coarse", "fine"),
    ("fine", "other_sample"),
    ("fine", "other_coarse"),
    ("fine", "other_coarse"),
    ("fine", "other_coarse"),
)
SETTLING_KINDS = ("coarse", "fine", "other_fine", "other_return", "other_sample", "other_coarse")

# fields that each term of the SNDR budget turns on
BUDGET_TERMS = {
    "comparator_noise":   ("comparator_noise",),
    "ktc":                ("sampling_noise",),
    "channel_difference": ("offset_b",),
    "distortion":         ("harmonic_2", "harmonic_3"),
    "dac_mismatch":       ("capacitor_sigma", "string_sigma"),
    "settling":           tuple(f"settling_{kind}" for kind in SETTLING_KINDS) + ("sample_shift",),
    "skew":               ("skew",),
}


class ModelError(ValueError):
    """Parameters that the model cannot use."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, in volts, farads, kelvin and seconds."""

    vref: float
    temperature_k: float
    weights: tuple                      # W_4 to W_0 and the full fine step W_f, measured
    array_capacitance: float            # C_dac + C_p of one side
    offset_a: float                     # comparator threshold, channel A
    offset_b: float                     # comparator threshold, channel B
    comparator_noise: float             # sigma_cmp, input referred
    settling_coarse: float = 0.0        # own coarse move
    settling_fine: float = 0.0          # own tree move
    settling_other_fine: float = 0.0    # other channel's tree move
    settling_other_return: float = 0.0  # other channel's return to 512
    settling_other_sample: float = 0.0  # other channel's sampling edge
    settling_other_coarse: float = 0.0  # other channel's coarse move
    sample_shift: float = 0.0           # r_shift
    sampling_noise: bool = True         # kT/C on the held sample
    harmonic_2: float = 0.0             # h2 at the switch run's amplitude and frequency
    harmonic_3: float = 0.0             # h3 likewise
    distortion_amplitude: float = 1.2   # A of the switch run
    distortion_frequency: float = 1e6   # input frequency of the switch run
    skew: float = 0.0                   # channel B's sampling instant late by this
    capacitor_sigma: float = 0.0        # relative sigma of one Cu
    string_sigma: float = 0.0           # relative sigma of one string segment

    def __post_init__(self):
        positive = ("vref", "temperature_k", "array_capacitance", "distortion_amplitude",
                    "distortion_frequency")
        for name in positive:
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive and finite, got {value}")
        for name in ("offset_a", "offset_b", "harmonic_2", "harmonic_3", "skew"):
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"{name} must be finite, got {getattr(self, name)}")
        magnitudes = ("comparator_noise", "capacitor_sigma", "string_sigma", "sample_shift") + tuple(
            f"settling_{kind}" for kind in SETTLING_KINDS)
        for name in magnitudes:
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} must be zero or positive, got {value}")
        if not isinstance(self.sampling_noise, bool):
            raise ModelError(f"sampling_noise must be true or false, got {self.sampling_noise}")
        if len(self.weights) != len(COARSE_UNITS) + 1:
            raise ModelError(f"{len(self.weights)} weights given, {len(COARSE_UNITS) + 1} expected")
        for weight, units in zip(self.weights, COARSE_UNITS + (31 / 32,)):
            ideal = 2 * self.vref * units / TOTAL_UNITS
            if not np.isfinite(weight) or not 0.5 * ideal < weight < 1.5 * ideal:
                raise ModelError(f"weight {weight} V lies far from its ideal {ideal} V")

    @property
    def lsb(self) -> float:
        return 2 * self.vref / CODES

    @property
    def input_lsb(self) -> float:
        """One code step at the input, the measured weights over 1023 codes."""
        return float(sum(self.weights)) / (CODES - 1)

    @property
    def ktc_noise(self) -> float:
        return float(np.sqrt(2 * BOLTZMANN * self.temperature_k / self.array_capacitance))

    def quiet(self) -> "Parameters":
        """The same corner with every random term off, for the DC comparison."""
        settling = {f"settling_{kind}": 0.0 for kind in SETTLING_KINDS}
        return replace(self, comparator_noise=0.0, sample_shift=0.0, sampling_noise=False,
                       capacitor_sigma=0.0, string_sigma=0.0, **settling)

    def bare(self) -> "Parameters":
        """Quantisation only: every budget term off, both channels at channel A's threshold."""
        settling = {f"settling_{kind}": 0.0 for kind in SETTLING_KINDS}
        return replace(self.quiet(), offset_b=self.offset_a, harmonic_2=0.0, harmonic_3=0.0, skew=0.0,
                       **settling)

    def only(self, term: str) -> "Parameters":
        """Quantisation and one term of the budget, at this corner's value."""
        if term not in BUDGET_TERMS:
            raise ModelError(f"no budget term {term}; the terms are {', '.join(BUDGET_TERMS)}")
        return replace(self.bare(), **{name: getattr(self, name) for name in BUDGET_TERMS[term]})


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

def segment_sigma(head: float, body: float, head_coefficient: float, body_coefficient: float,
                  width: float, length: float) -> float:
    """Relative sigma of one res_high_po segment, head and body mismatch together."""
    if min(head, body, width, length) <= 0 or min(head_coefficient, body_coefficient) < 0:
        raise ModelError("a segment needs positive resistances and sizes and no negative coefficient")
    sigma_head = head_coefficient / np.sqrt(width)
    sigma_body = body_coefficient / np.sqrt(width * length)
    return float(np.hypot(head * sigma_head, body * sigma_body) / (head + body))


def draw_string(parameters: Parameters, rng: np.random.Generator) -> np.ndarray:
    """Tap voltages t(0) to t(31) of one draw of the shared string."""
    segments = 1 + parameters.string_sigma * rng.standard_normal(TAPS)
    taps = np.cumsum(segments)
    return parameters.vref * np.concatenate(([0.0], taps[:-1] / taps[-1]))


@dataclass(frozen=True)
class Dac:
    """Differential DAC levels of one channel, in volts, before attenuation."""

    levels: np.ndarray                 # v_dac for codes 0 to 1023

    @classmethod
    def draw(cls, parameters: Parameters, rng: np.random.Generator, taps=None) -> "Dac":
        """Measured weights with capacitor mismatch drawn, on the given string or a new draw."""
        vref = parameters.vref
        if taps is None:
            taps = draw_string(parameters, rng)
        taps = np.asarray(taps, dtype=float)
        if taps.shape != (TAPS,):
            raise ModelError(f"the string has {TAPS} taps, {taps.size} given")
        units = np.array(COARSE_UNITS, dtype=float)
        errors = parameters.capacitor_sigma / np.sqrt(2 * units) * rng.standard_normal(units.size)
        coarse_weights = np.array(parameters.weights[:-1]) * (1 + errors)
        fine_unit = parameters.weights[-1] / (2 * 31 / 32)

        codes = np.arange(CODES)
        coarse = codes >> 5
        fine = codes & (TAPS - 1)
        bit_set = (coarse[:, None] >> np.arange(4, -1, -1)) & 1
        fine_level = fine_unit * (taps[fine] - taps[0] + taps[TAPS - 1] - taps[TAPS - 1 - fine]) / vref
        levels = bit_set @ coarse_weights + fine_level
        return cls(levels=levels - levels[MID_CODE])


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def sampling_distortion(vd: np.ndarray, parameters: Parameters, frequency: float) -> np.ndarray:
    """HD(x) of the held sample, scaled to the input frequency."""
    scale = frequency / parameters.distortion_frequency
    amplitude = parameters.distortion_amplitude
    k2 = 2 * parameters.harmonic_2 / amplitude * scale
    k3 = 4 * parameters.harmonic_3 / amplitude ** 2 * scale
    return k2 * vd ** 2 + k3 * vd ** 3


def decision_residues(parameters: Parameters) -> list:
    """Residue magnitudes that fall on the decision of each bit, 9 first."""
    return [[getattr(parameters, f"settling_{kind}") for kind in events] for events in DECISION_EVENTS]


def random_sign(rng: np.random.Generator, size: int) -> np.ndarray:
    return 2.0 * rng.integers(0, 2, size) - 1.0


def convert(held: np.ndarray, channels: np.ndarray, parameters: Parameters,
            dacs: tuple, rng: np.random.Generator) -> np.ndarray:
    """Codes of held samples by successive approximation, one channel per sample."""
    held = np.asarray(held, dtype=float)
    channels = np.asarray(channels)
    if held.shape != channels.shape:
        raise ModelError("one channel number is needed for each sample")
    if not np.all(np.isin(channels, (0, 1))):
        raise ModelError("channel numbers must be 0 (A) or 1 (B)")
    if not np.all(np.isfinite(held)):
        raise ModelError("a held sample is not finite")

    offsets = np.where(channels == 0, parameters.offset_a, parameters.offset_b)
    levels = np.stack([dacs[0].levels, dacs[1].levels])
    code = np.zeros(held.size, dtype=int)
    for bit, residues in zip(range(BITS - 1, -1, -1), decision_residues(parameters)):
        trial = code | (1 << bit)
        v_dac = levels[channels, trial]
        noise = parameters.comparator_noise * rng.standard_normal(held.size)
        residue = sum(value * random_sign(rng, held.size) for value in residues)
        v_compare = held - v_dac + residue
        code = np.where(v_compare + noise > offsets, trial, code)
    return code


@dataclass(frozen=True)
class Converter:
    """Both channels at one corner, on one string draw, with their mismatch drawn once."""

    parameters: Parameters
    seed: int = 1

    def __post_init__(self):
        rng = np.random.default_rng(self.seed)
        taps = draw_string(self.parameters, rng)
        object.__setattr__(self, "_rng", rng)
        object.__setattr__(self, "_dacs", (Dac.draw(self.parameters, rng, taps),
                                           Dac.draw(self.parameters, rng, taps)))

    def dc_codes(self, vd: float) -> tuple:
        """Codes of channels A and B for a DC input, every random term off."""
        quiet = self.parameters.quiet()
        ideal = (Dac.draw(quiet, np.random.default_rng(0)),) * 2
        codes = convert(np.array([vd, vd]), np.array([0, 1]), quiet, ideal, np.random.default_rng(0))
        return int(codes[0]), int(codes[1])

    def sine(self, samples: int, cycles: int, sample_rate: float, amplitude: float) -> np.ndarray:
        """Codes of a coherent sine, channel A first and the channels alternating."""
        if samples < 2 or samples % 2:
            raise ModelError("an interleaved record needs an even number of samples")
        parameters = self.parameters
        frequency = cycles * sample_rate / samples
        channels = np.arange(samples) % 2
        times = np.arange(samples) / sample_rate + parameters.skew * channels
        vd = amplitude * np.sin(2 * np.pi * frequency * times + 0.1)
        held = vd + sampling_distortion(vd, parameters, frequency)
        if parameters.sampling_noise:
            held = held + parameters.ktc_noise * self._rng.standard_normal(samples)
        held = held + parameters.sample_shift * random_sign(self._rng, samples)
        return convert(held, channels, parameters, self._dacs, self._rng)


# ------------------------------------------------------------------------------
# Channel difference
# ------------------------------------------------------------------------------

def worse_sign(parameters: Parameters, difference: float, samples: int, cycles: int,
               sample_rate: float, amplitude: float, seed: int = 1) -> tuple:
    """Channel B's threshold the difference above A's and below it, the lower SNDR kept.

    The fixed mismatch draw has a half-rate tone of its own, which adds to one
    sign of the difference and cancels the other. Returns the kept sign and,
    for +1 and -1, the parameters, the SNDR and the tone's magnitude in LSB.
    """
    results = {}
    for sign in (1, -1):
        case = replace(parameters, offset_b=parameters.offset_a + sign * difference)
        codes = Converter(case, seed).sine(samples, cycles, sample_rate, amplitude)
        results[sign] = (case, analyse(codes, cycles).sndr_db, abs(half_rate_tone(codes, cycles).amplitude))
    kept = min(results, key=lambda sign: results[sign][1])
    return kept, results


# ------------------------------------------------------------------------------
# SNDR budget
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class BudgetTerm:
    """One line of the budget, in input-referred volts rms and dB."""

    name: str
    rms: float                         # signed: negative where the term lowered the record's power
    sndr_db: float


def error_budget(parameters: Parameters, samples: int, cycles: int, sample_rate: float,
                 amplitude: float, seed: int = 1) -> list:
    """Each term alone with quantisation, their sum of powers and the full record.

    Every record is the first of a converter of the same seed, so the terms
    share the full record's mismatch draw. A term's power is its record's
    noise-and-distortion power less that of quantisation alone.
    """
    scale = parameters.input_lsb ** 2

    def measure(case):
        spectrum = analyse(Converter(case, seed).sine(samples, cycles, sample_rate, amplitude), cycles)
        return spectrum.noise_distortion_power, spectrum.signal_power

    quantisation, signal = measure(parameters.bare())
    lines = [BudgetTerm("quantisation", float(np.sqrt(quantisation * scale)),
                        10 * np.log10(signal / quantisation))]
    total = quantisation
    for term in BUDGET_TERMS:
        power, signal = measure(parameters.only(term))
        excess = power - quantisation
        total += excess
        lines.append(BudgetTerm(term, float(np.sign(excess) * np.sqrt(abs(excess) * scale)),
                                10 * np.log10(signal / power)))
    power, signal = measure(parameters)
    lines.append(BudgetTerm("sum", float(np.sqrt(total * scale)), 10 * np.log10(signal / total)))
    lines.append(BudgetTerm("record", float(np.sqrt(power * scale)), 10 * np.log10(signal / power)))
    return lines
