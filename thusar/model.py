"""Error model of the converter as built: capacitor mismatch over the extracted DAC's
steps, the chopped self-test count, the controller's weight arithmetic, leakage and noise.

Every level is in LSB of the raw code, where the nominal b4 unit is 16 LSB on x.
"""

import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from thusar import isd, linearity

BOLTZMANN = 1.380649e-23

# KIT CAPACITORS
# cap_cmim: 1.5 fF/um2 and 40 aF/um of edge at typical, both scaled by the corner's
# cap_cpara; mismatch sigma(C)/C = 1 % um / sqrt(area).
CAP_AREA_FF_UM2 = 1.5
CAP_EDGE_FF_UM = 0.04
MISMATCH_UM = 0.01

UNIT_SIDE_UM = 2.25
BRIDGE_SIDE_UM = 2.5
REFERENCE_SIDE_UM = 2.655
HOLD_SIDE_UM = 25.8

# DAC
MSB_BITS = (9, 8, 7, 6, 5, 4)
LSB_BITS = (3, 2, 1, 0)
UNITS = {9: 32, 8: 16, 7: 8, 6: 4, 5: 2, 4: 1, 3: 8, 2: 4, 1: 2, 0: 1}
UNIT_LSB = 16                              # one MSB unit in LSB
PEDESTAL_BIT = 3                           # LSB code 1000 while tracking
CODES = 1024
FIRST_CODE = 9                             # transitions inside inputs 0 to Vref
LAST_CODE = 1016

# CONTROLLER
# Counts of a half outside this window raise cal_err and keep the nominal weights.
HALF_MIN = 15
HALF_MAX = 31
FULL_SCALE_QUARTERS = 4032                 # 1008 LSB
PEDESTAL_QUARTERS = 32
DOUT_MAX = 4095
NOMINAL_WEIGHTS = (64, 128, 256, 512, 1024, 2048)   # b4..b9, quarters

# FRAME
FRAME_CLOCKS = 14
FIRST_STROBE_CLOCKS = 0.5                  # sampling edge to the first strobe

# DRAWS AND SINE
DRAWS = 200
SEED = 1221
SINE_SAMPLES = 4096
SINE_CYCLES = 2047                         # 499.8 kHz at 1 MS/s, coprime with the record
PERCENTILE = 95

# Figures of the block runs (thusar.blocks) that the model takes: major-carry steps of
# the DAC, each a small step about vcm, in mV.
CONV_MSB = [f"conv_mct{index}_mv" for index in range(6)]      # b4..b9 over the MSB bits below
CONV_LSB = [f"conv_lsb{index}_mv" for index in range(4)]      # b0..b3 over the LSB bits below
TEST_MSB = [f"isd_mct{index}_mv" for index in range(6)]       # MSB test setting
TEST_LSB = [f"lsb_mct{index}_mv" for index in range(4)]       # LSB test setting
DAC_FIGURES = (CONV_MSB + CONV_LSB + TEST_MSB + ["isd_ref_mv"] + TEST_LSB
               + ["lsb_ref_mv", "bridge_b3_mv", "bridge_ref_mv"])
INTEGRATOR_FIGURES = ["fixed_h1", "fixed_h2", "flip_gain", "flip_offset"]
HOLD_FIGURES = ["hold_lo_mv", "hold_mid_mv", "hold_hi_mv", "hold_dx_v"]
NOISE_FIGURES = ["comp_noise_uv"]
TRACKING_FIGURES = ["track_residual_uv"]
AGREEMENT_FIGURES = TEST_MSB + ["isd_ref_mv"] + INTEGRATOR_FIGURES
ALL_FIGURES = DAC_FIGURES + INTEGRATOR_FIGURES + HOLD_FIGURES + NOISE_FIGURES + TRACKING_FIGURES


def require_steps(figures, names):
    """Every carry and reference step lifts its node; any other sign is a wrong measurement."""
    wrong = [name for name in names if figures[name] <= 0]
    if wrong:
        raise ParameterError(f"steps not positive: {', '.join(wrong)}")


class ParameterError(ValueError):
    pass


def kit_cap_ff(side_um, scale=1.0):
    return scale * (CAP_AREA_FF_UM2 * side_um ** 2 + CAP_EDGE_FF_UM * 4 * side_um)


def mismatch_sigma(side_um):
    return MISMATCH_UM / side_um


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ParameterError(f"missing block figures: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ParameterError(f"block figures not finite: {', '.join(bad)}")


@dataclass
class Parameters:
    """What the block runs of one corner give the model; steps in mV."""
    conv: dict                             # bit -> weight on x, conversion setting
    test_msb: dict                         # MSB bit -> charge, MSB test setting
    ref_mv: float                          # C_sR, MSB test setting
    fixed_h1: float                        # charge lost a cycle, of Q_ref
    fixed_h2: float
    flip_gain: float
    flip_offset: float = 0.0               # of Q_ref, added by the flip
    test_lsb: dict = field(default_factory=dict)   # LSB bit -> charge, LSB test setting
    lsb_ref_mv: float = math.nan
    bridge_mv: float = math.nan            # b3 through the bridge
    bridge_ref_mv: float = math.nan
    hold_mv: tuple = (0.0, 0.0, 0.0)       # x - vcmh over a frame, x below, at, above vcm
    hold_dx_v: float = 0.45
    comp_noise_uv: float = 0.0             # at x
    track_uv: float = 0.0                  # at the input
    temp_c: float = 27.0
    cap_scale: float = 1.0
    vref: float = 1.0

    @staticmethod
    def msb_charges(figures):
        return dict(zip(MSB_BITS[::-1], linearity.carry_weights([figures[name] for name in TEST_MSB])))

    @classmethod
    def agreement(cls, figures):
        """The parameters of the MSB count alone (mct bench)."""
        require(figures, AGREEMENT_FIGURES)
        require_steps(figures, TEST_MSB + ["isd_ref_mv"])
        parameters = cls(conv={}, test_msb=cls.msb_charges(figures), ref_mv=figures["isd_ref_mv"],
                         fixed_h1=figures["fixed_h1"], fixed_h2=figures["fixed_h2"],
                         flip_gain=figures["flip_gain"], flip_offset=figures["flip_offset"])
        parameters.check()
        return parameters

    @classmethod
    def from_figures(cls, figures, temp_c, cap_scale, vref):
        require(figures, ALL_FIGURES)
        require_steps(figures, DAC_FIGURES)
        conv = dict(zip(MSB_BITS[::-1], linearity.carry_weights([figures[name] for name in CONV_MSB])))
        conv.update(zip(LSB_BITS[::-1], linearity.carry_weights([figures[name] for name in CONV_LSB])))
        parameters = cls(
            conv=conv, test_msb=cls.msb_charges(figures), ref_mv=figures["isd_ref_mv"],
            fixed_h1=figures["fixed_h1"], fixed_h2=figures["fixed_h2"],
            flip_gain=figures["flip_gain"], flip_offset=figures["flip_offset"],
            test_lsb=dict(zip(LSB_BITS[::-1], linearity.carry_weights([figures[name] for name in TEST_LSB]))),
            lsb_ref_mv=figures["lsb_ref_mv"], bridge_mv=figures["bridge_b3_mv"],
            bridge_ref_mv=figures["bridge_ref_mv"],
            hold_mv=(figures["hold_lo_mv"], figures["hold_mid_mv"], figures["hold_hi_mv"]),
            hold_dx_v=figures["hold_dx_v"], comp_noise_uv=figures["comp_noise_uv"],
            track_uv=figures["track_residual_uv"],
            temp_c=temp_c, cap_scale=cap_scale, vref=vref)
        parameters.check()
        return parameters

    def check(self):
        steps = list(self.conv.values()) + list(self.test_msb.values()) + [self.ref_mv]
        steps += list(self.test_lsb.values())
        steps += [value for value in (self.lsb_ref_mv, self.bridge_mv, self.bridge_ref_mv)
                  if not math.isnan(value)]
        if min(steps) <= 0:
            raise ParameterError("a charge step of the DAC is not positive")
        if self.flip_gain <= 0 or self.hold_dx_v <= 0 or self.comp_noise_uv < 0 or self.track_uv < 0:
            raise ParameterError("flip gain, hold offset or a noise figure out of range")

    @property
    def bridge_share(self):
        """Share of the bridge count's charge that is b3's weight on x in a conversion:
        b3 over the MSB unit in conversion, against the bridge count's charge over the
        MSB unit's in the MSB test."""
        if math.isnan(self.bridge_mv):
            return 1.0
        conversion = self.conv[3] / self.conv[4]
        counted = (self.bridge_mv / self.bridge_ref_mv) / (self.test_msb[4] / self.ref_mv)
        return conversion / counted

    @property
    def lsb_x_mv(self):
        """One LSB on x in the conversion setting."""
        return self.conv[4] / UNIT_LSB


# ONE DRAW OF MISMATCH
@dataclass
class Errors:
    """Relative error of every unit, of the bridge and of C_sR."""
    units: dict                            # bit -> array of its units' errors
    dummy: float = 0.0
    bridge: float = 0.0
    reference: float = 0.0

    @classmethod
    def none(cls):
        return cls(units={bit: np.zeros(UNITS[bit]) for bit in UNITS})

    @classmethod
    def draw(cls, rng):
        sigma = mismatch_sigma(UNIT_SIDE_UM)
        return cls(units={bit: rng.normal(0.0, sigma, UNITS[bit]) for bit in UNITS},
                   dummy=rng.normal(0.0, sigma),
                   bridge=rng.normal(0.0, mismatch_sigma(BRIDGE_SIDE_UM)),
                   reference=rng.normal(0.0, mismatch_sigma(REFERENCE_SIDE_UM)))

    def factor(self, bit):
        """A bit's capacitance over its nominal."""
        return 1.0 + float(np.mean(self.units[bit]))


def bridge_factor(parameters, errors):
    """The LSB segment's gain onto x over that of the extracted DAC.

    The measured b3 step fixes the nominal bridge gain beta0 = C_b / C_a,total; what a
    sees besides its units and the bridge is taken as fixed, and the units and the
    bridge then move beta.
    """
    unit = kit_cap_ff(UNIT_SIDE_UM)
    bridge = kit_cap_ff(BRIDGE_SIDE_UM) / unit
    beta0 = parameters.conv[3] / (UNITS[3] * parameters.conv[4])
    others = bridge / beta0 - 16 - bridge
    lsb_units = sum(float(np.sum(1.0 + errors.units[bit])) for bit in LSB_BITS) + 1.0 + errors.dummy
    bridge_drawn = bridge * (1.0 + errors.bridge)
    beta = bridge_drawn / (lsb_units + bridge_drawn + others)
    return beta / beta0


def dac_weights(parameters, errors):
    """Weight on x of bits b9..b0 (array index = bit) in the conversion setting, LSB."""
    lsb_gain = bridge_factor(parameters, errors)
    weights = np.zeros(10)
    for bit in range(10):
        weights[bit] = parameters.conv[bit] * errors.factor(bit) / parameters.lsb_x_mv
        if bit in LSB_BITS:
            weights[bit] *= lsb_gain
    return weights


def test_ratios(parameters, errors):
    """Charge ratios to Q_ref of the six MSB MCTs, the four LSB MCTs and the bridge count.

    MCT i is bit i of its segment less all the lower bits of the segment, each bit's
    charge from the test setting's carries with its units' mismatch.
    """
    reference = 1.0 + errors.reference
    msb = mct_ratios(parameters.test_msb, MSB_BITS, errors, parameters.ref_mv * reference)
    lsb, bridge = [], None
    if parameters.test_lsb:
        lsb = mct_ratios(parameters.test_lsb, LSB_BITS, errors, parameters.lsb_ref_mv * reference)
    if not math.isnan(parameters.bridge_mv):
        bridge = (parameters.bridge_mv * errors.factor(3) * bridge_factor(parameters, errors)
                  / (parameters.bridge_ref_mv * reference))
    return msb, lsb, bridge


def mct_ratios(charges, bits, errors, reference):
    charge = {bit: charges[bit] * errors.factor(bit) for bit in bits}
    ratios = []
    for bit in sorted(bits):
        lower = sum(charge[low] for low in bits if low < bit)
        ratios.append((charge[bit] - lower) / reference)
    return ratios


def count(ratio, parameters):
    """(first half, second half) of the chopped count for a charge ratio."""
    return isd.halves(ratio, 1.0, parameters.fixed_h1, parameters.fixed_h2,
                      flip_gain=parameters.flip_gain, flip_offset=parameters.flip_offset)


def mct5_count(parameters, errors=None):
    msb, _, _ = test_ratios(parameters, errors or Errors.none())
    return sum(count(msb[5], parameters))


def model_error(parameters, transistor_count):
    if transistor_count != int(transistor_count) or not 0 <= transistor_count <= isd.CYCLES:
        raise ValueError(f"count {transistor_count} is not a count of {isd.CYCLES} cycles")
    model = mct5_count(parameters)
    return model, abs(model - int(transistor_count))


# CONTROLLER ARITHMETIC
def controller_weights(msb_halves):
    """MSB weights b4..b9 in quarter LSB, as the held logic computes them.

    S_k = 2 S_(k-1) + 2 n_k - 1 is twice the sum of the widths' weights up to k,
    C_k = (floor(8064 S_k / S_5) + 1) >> 1 and each weight is C_k - C_(k-1), the last
    4032 - C_4. A half outside the window keeps the nominal weights.
    """
    if len(msb_halves) != 6:
        raise ValueError("six MSB counts are needed")
    for first, second in msb_halves:
        if not (HALF_MIN <= first <= HALF_MAX and HALF_MIN <= second <= HALF_MAX):
            return NOMINAL_WEIGHTS, True
    sums = []
    partial = 0
    for first, second in msb_halves:
        partial = 2 * partial + 2 * (first + second) - 1
        sums.append(partial)
    divisor = sums[5]
    cumulative = 0
    weights = []
    for k in range(5):
        rounded = (8064 * sums[k] // divisor + 1) >> 1
        weights.append(rounded - cumulative)
        cumulative = rounded
    weights.append(FULL_SCALE_QUARTERS - cumulative)
    return tuple(weights), False


def corrected_codes(weights_quarters):
    """Output of every raw code in LSB, the controller's correction and limits."""
    codes = np.arange(CODES)
    quarters = 4 * (codes & 0xF) - PEDESTAL_QUARTERS
    for index, weight in enumerate(weights_quarters):
        quarters = quarters + weight * ((codes >> (4 + index)) & 1)
    return np.clip(quarters, 0, DOUT_MAX) / 4.0


# CONVERSION
def leakage_rate(parameters):
    """Drift of x - vcmh a clock, mV, as a quadratic in x - vcm (mV), through the three
    hold levels."""
    dx_mv = 1e3 * parameters.hold_dx_v
    low, mid, high = (level / FRAME_CLOCKS for level in parameters.hold_mv)
    return np.polyfit([-dx_mv, 0.0, dx_mv], [low, mid, high], 2)


def convert(inputs, weights, lsb_x_mv, leak=None, comparator_lsb=0.0, rng=None):
    """Raw codes of a SAR on inputs (LSB), one decision a bit from b9 down.

    x - vcm sits at (trial level - input) on x; leakage adds its drift of x - vcmh,
    accumulated from sampling to each strobe, and the comparator its noise.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.zeros(inputs.shape, dtype=np.int64)
    drift = np.zeros(inputs.shape)
    previous_rate = None
    for bit in range(9, -1, -1):
        trial = codes | (1 << bit)
        level = levels_of(trial, weights)
        if leak is not None:
            rate = np.polyval(leak, (level - inputs) * lsb_x_mv)
            if previous_rate is None:
                drift = drift + FIRST_STROBE_CLOCKS * rate
            else:
                drift = drift + 0.5 * (previous_rate + rate)
            previous_rate = rate
        effective = inputs - drift / lsb_x_mv
        if comparator_lsb:
            effective = effective + rng.normal(0.0, comparator_lsb, inputs.shape)
        codes = np.where(effective > level, trial, codes)
    return codes


def levels_of(codes, weights):
    codes = np.asarray(codes)
    level = np.zeros(codes.shape)
    for bit in range(10):
        level = level + weights[bit] * ((codes >> bit) & 1)
    return level


def transitions(weights, lsb_x_mv=1.0, leak=None):
    """Input level of every transition 1..1023: the least input that converts to the
    code or above, by bisection (a binary SAR is monotonic in its input)."""
    targets = np.arange(1, CODES)
    low = np.full(targets.shape, -64.0)
    high = np.full(targets.shape, float(CODES + 64))
    for _ in range(32):                    # 1152 LSB / 2**32, far below any figure
        middle = 0.5 * (low + high)
        above = convert(middle, weights, lsb_x_mv, leak) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return high


def best_fit_residual(x, y):
    slope, offset = np.polyfit(x, y, 1)
    return slope, y - (slope * x + offset)


def inl_transitions(levels, outputs):
    """INL at transition levels, LSB of the output: the output's midpoint at each
    transition against the best-fit line through (level, midpoint), over the
    transitions into codes 9 to 1016 (inputs 0 to Vref). levels[i] is the transition
    into code i + 1. Transitions that fall together (missing codes) count once, from
    the code below to the code above."""
    starts = [0]
    for code in range(1, len(levels)):
        if levels[code] > levels[code - 1]:
            starts.append(code)
    midpoints = []
    places = []
    for group, start in enumerate(starts):
        end = starts[group + 1] if group + 1 < len(starts) else len(levels)
        if not FIRST_CODE <= start + 1 <= LAST_CODE:
            continue
        midpoints.append(0.5 * (outputs[start] + outputs[end]))
        places.append(levels[start])
    slope, residual = best_fit_residual(np.array(places), np.array(midpoints))
    return residual


def inl_centres(levels, outputs):
    """INL at code centres: each code from 9 to 1015 that occurs, its output against
    the best-fit line through (centre of its input range, output)."""
    widths = np.diff(levels)
    codes = np.arange(1, len(levels))
    present = np.nonzero((widths > 0) & (codes >= FIRST_CODE) & (codes < LAST_CODE))[0]
    centres = 0.5 * (levels[present] + levels[present + 1])
    slope, residual = best_fit_residual(centres, outputs[present + 1])
    return residual


def sndr_db(outputs, cycles=SINE_CYCLES):
    samples = len(outputs)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(samples)])
    solution, *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    residual = outputs - basis @ solution
    signal = 0.5 * (solution[0] ** 2 + solution[1] ** 2)
    return 10 * math.log10(signal / np.mean(residual ** 2))


# NOISE AT THE INPUT
@dataclass
class Noise:
    """Input-referred rms terms, LSB."""
    quantization: float
    ktc_x: float
    ktc_vcmh: float
    comparator: float
    tracking: float

    def sampled(self):
        return math.hypot(self.ktc_x, self.ktc_vcmh, self.tracking)


def noise_terms(parameters):
    """kT/C of x and vcmh, comparator and tracking, referred to the input in LSB.

    x carries C_x = C_u Vref / (step of b4 on x); a volt on x is 1/lsb_x LSB at the
    input. One input LSB is Vref / 1008 for the tracking term, taken at the input.
    """
    kelvin = parameters.temp_c + 273.15
    unit_f = kit_cap_ff(UNIT_SIDE_UM, parameters.cap_scale) * 1e-15
    x_f = unit_f * parameters.vref / (parameters.conv[4] * 1e-3)
    hold_f = kit_cap_ff(HOLD_SIDE_UM, parameters.cap_scale) * 1e-15
    lsb_x_v = parameters.lsb_x_mv * 1e-3
    input_lsb_v = parameters.vref / 1008
    return Noise(quantization=1 / math.sqrt(12),
                 ktc_x=math.sqrt(BOLTZMANN * kelvin / x_f) / lsb_x_v,
                 ktc_vcmh=math.sqrt(BOLTZMANN * kelvin / hold_f) / lsb_x_v,
                 comparator=parameters.comp_noise_uv * 1e-6 / lsb_x_v,
                 tracking=parameters.track_uv * 1e-6 / input_lsb_v), x_f


# ONE CONVERTER
@dataclass
class Part:
    weights: np.ndarray
    levels: np.ndarray
    msb_counts: list
    lsb_counts: list
    bridge_count: int
    controller: tuple
    cal_err: bool
    outputs: np.ndarray
    inl_raw: np.ndarray
    inl_cal: np.ndarray
    inl_cal_centres: np.ndarray
    sndr_db: float = math.nan
    extra: dict = field(default_factory=dict)


def input_span(weights):
    """Levels of inputs 0 and Vref: the MSB plates sample the input, the LSB pedestal
    adds b3."""
    return weights[PEDESTAL_BIT], weights[PEDESTAL_BIT] + sum(weights[bit] for bit in MSB_BITS)


def sine_inputs(weights, cycles=SINE_CYCLES, samples=SINE_SAMPLES):
    """A sine from 0 to Vref, LSB."""
    low, high = input_span(weights)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return low + (high - low) * (0.5 + 0.5 * np.sin(phase))


def part(parameters, errors, noise=None, rng=None, leakage=True, sine=True):
    weights = dac_weights(parameters, errors)
    leak = leakage_rate(parameters) if leakage else None
    levels = transitions(weights, parameters.lsb_x_mv, leak)
    msb_ratios, lsb_ratios, bridge_ratio = test_ratios(parameters, errors)
    msb_halves = [count(ratio, parameters) for ratio in msb_ratios]
    lsb_counts = [sum(count(ratio, parameters)) for ratio in lsb_ratios]
    bridge = sum(count(bridge_ratio, parameters)) if bridge_ratio is not None else None
    controller, cal_err = controller_weights(msb_halves)
    outputs = corrected_codes(controller)
    raw_outputs = np.arange(CODES, dtype=float)
    result = Part(weights=weights, levels=levels,
                  msb_counts=[sum(halves) for halves in msb_halves], lsb_counts=lsb_counts,
                  bridge_count=bridge, controller=controller, cal_err=cal_err, outputs=outputs,
                  inl_raw=inl_transitions(levels, raw_outputs),
                  inl_cal=inl_transitions(levels, outputs),
                  inl_cal_centres=inl_centres(levels, outputs))
    result.extra["ideal_counts"] = (
        [isd.count(ratio, 1.0) for ratio in msb_ratios],
        [isd.count(ratio, 1.0) for ratio in lsb_ratios],
        isd.count(bridge_ratio, 1.0) if bridge_ratio is not None else None)
    if sine:
        inputs = sine_inputs(weights)
        inputs = inputs + rng.normal(0.0, noise.sampled(), inputs.shape)
        codes = convert(inputs, weights, parameters.lsb_x_mv, leak, noise.comparator, rng)
        result.extra["sine"] = outputs[codes]
        result.sndr_db = sndr_db(result.extra["sine"])
    return result


# THE 200 DRAWS
@dataclass
class Summary:
    figures: dict
    parts: list


def evaluate(parameters, draws=DRAWS, seed=SEED, keep_parts=False):
    rng = np.random.default_rng(seed)
    noise, x_f = noise_terms(parameters)
    parts = []
    inl_raw, inl_cal, inl_centres, sndr, full_scale = [], [], [], [], []
    spread = []
    spread_ideal = []
    clipped = 0
    errors_of_cal = 0
    for _ in range(draws):
        errors = Errors.draw(rng)
        result = part(parameters, errors, noise, rng)
        inl_raw.append(np.max(np.abs(result.inl_raw)))
        inl_cal.append(np.max(np.abs(result.inl_cal)))
        inl_centres.append(np.max(np.abs(result.inl_cal_centres)))
        sndr.append(result.sndr_db)
        full_scale.append(result.outputs[-1])
        clipped += result.outputs[-1] >= DOUT_MAX / 4.0
        errors_of_cal += result.cal_err
        spread.append(estimate_spread(result, parameters.bridge_share))
        spread_ideal.append(estimate_spread(result, parameters.bridge_share,
                                            *result.extra["ideal_counts"]))
        if keep_parts:
            parts.append(result)
    ideal = part(parameters, Errors.none(), noise, np.random.default_rng(seed), sine=False)
    figures = {
        "inl_cal_p95_lsb": float(np.percentile(inl_cal, PERCENTILE)),
        "inl_raw_p95_lsb": float(np.percentile(inl_raw, PERCENTILE)),
        "inl_cal_centres_p95_lsb": float(np.percentile(inl_centres, PERCENTILE)),
        "sndr_cal_db": float(np.percentile(sndr, 100 - PERCENTILE)),
        "sndr_cal_median_db": float(np.median(sndr)),
        "clipped_share": clipped / draws,
        "cal_err_share": errors_of_cal / draws,
        "full_scale_max_lsb": float(np.max(full_scale)),
        "estimate_spread_median_lsb": float(np.median(spread)),
        "estimate_spread_p95_lsb": float(np.percentile(spread, PERCENTILE)),
        "estimate_spread_ideal_isd_p95_lsb": float(np.percentile(spread_ideal, PERCENTILE)),
        "inl_cal_nominal_lsb": float(np.max(np.abs(ideal.inl_cal))),
        "mct5_count": float(ideal.msb_counts[5]),
        "cx_ff": x_f * 1e15,
        "bridge_share": parameters.bridge_share,
        "noise_quantization_uv": noise.quantization * parameters.vref / 1008 * 1e6,
        "noise_ktc_x_uv": noise.ktc_x * parameters.vref / 1008 * 1e6,
        "noise_ktc_vcmh_uv": noise.ktc_vcmh * parameters.vref / 1008 * 1e6,
        "noise_comparator_uv": noise.comparator * parameters.vref / 1008 * 1e6,
        "noise_tracking_uv": noise.tracking * parameters.vref / 1008 * 1e6,
        "leakage_uv": leakage_term(parameters, ideal) * parameters.vref / 1008 * 1e6,
    }
    return Summary(figures=figures, parts=parts)


def estimate_spread(result, share, msb_counts=None, lsb_counts=None, bridge_count=None):
    """Largest distance over the codes between the INL that the product code reads
    from the part's eleven counts and its true INL (both at transition levels,
    best-fit line over every code). Other counts (those of an ideal ISD) may be given."""
    if msb_counts is None:
        msb_counts, lsb_counts, bridge_count = result.msb_counts, result.lsb_counts, result.bridge_count
    estimate = linearity.from_counts(msb_counts, lsb_counts, bridge_count, share)
    true = linearity.dnl_inl(list(result.levels))
    return max(abs(a - b) for a, b in zip(estimate.inl, true.inl))


def leakage_term(parameters, ideal):
    """Largest shift of a transition by leakage, LSB at the input (nominal capacitors)."""
    clean = transitions(ideal.weights, parameters.lsb_x_mv, None)
    return float(np.max(np.abs(ideal.levels - clean)))


# THE BENCH
def cap_scale_of(header_path):
    """cap_cpara of the corner section that the header takes from the kit's cornerCAP.lib."""
    with open(header_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerCAP.lib"):
                return section_parameter(words[1], words[2], "cap_cpara")
    raise ParameterError(f"{header_path}: no capacitor corner")


def section_parameter(library, section, name):
    inside = False
    with open(library) as handle:
        for line in handle:
            words = line.replace("=", " = ").split()
            if len(words) >= 2 and words[0].lower() == ".lib":
                inside = words[1] == section
            elif words[:1] == [".ENDL"] or words[:1] == [".endl"]:
                inside = False
            elif inside and len(words) >= 4 and words[0] == ".param" and words[1] == name:
                return float(eval_product(" ".join(words[3:])))
    raise ParameterError(f"{library}: no {name} in section {section}")


def eval_product(text):
    """A number or a product of numbers, as the kit writes its corner scales."""
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"not set: {', '.join(missing)}")
    return [os.environ[name] for name in names]


def report(figures, out=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def main(argv):
    from thusar import blocks

    try:
        folder, header, netlist, temp, vref = environment(
            ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF"])
        figures = blocks.run(blocks.BLOCKS, folder, header, netlist)
        report(figures)
        parameters = Parameters.from_figures(figures, float(temp), cap_scale_of(header), float(vref))
        summary = evaluate(parameters)
    except (OSError, ValueError, RuntimeError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print("INL is taken at transition levels against a best-fit line over the input range;"
          " inl_cal_centres_p95_lsb is the same at code centres.")
    print("sndr_cal_db is the 5th percentile of the draws' SNDR, so one part in twenty is"
          " worse; sndr_cal_median_db is the median.")
    report(summary.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
