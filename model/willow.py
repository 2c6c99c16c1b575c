# =============================================================================
# willow.py - oscillator, TDC and SAR equations with mismatch
# =============================================================================
"""Error model of the calibrated oscillator.

The oscillator period on range r is T(code) = 2 C(code) (Vthh - Vthl) / I_r
+ t_d, with C(code) = C_0 + sum of bit_b C_b and C_0 = C_base + C_par. The
slope k_r = 2 (Vthh - Vthl) / I_r is fitted by least squares to the
single-bit steps dT_b = T(2^b) - T(0) of the oscillator bench against the
drawn bit capacitances C_b = 2^b C_unit. Each bit then keeps its own
effective capacitance C_b_eff = dT_b / k_r, so the carry steps of the drawn
array stay in the model, and t_d = T(0) - k_r C_0.

A Monte-Carlo part is drawn as follows. The period at TRIM = 0 is scaled
by (1 + period0_rel), which holds the reference, the mirrors, the
thresholds and the delays together. The array term k_r sum bit_b C_b_eff
is scaled by 1 / (1 + current_rel), and each bit's drawn capacitance C_b
gets its own relative error, whose sigma is the unit's over sqrt(2^b). The
two range lists are drawn independently of each other, because the file
does not say that they come from the same runs. A threshold error that
scales the array term is therefore only in its code-0 part.

The trim-range ends use the bench's periods at TRIM = 0 and 511 with the
same draws, so the superposition error of the single bits does not enter
them.

The part's array, comparator and window skew are shared by both ranges.
The skew is drawn uniformly within its bound once per part, the offset
from its list's Gaussian once per part, and the jitter once per decision.
The bench's null error already holds the nominal comparator offset, so the
mean of the offset list is counted twice. At one bisection step of the
offset bench against V0 near 350 mV that is below 0.003% of T_int.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from .parameters import BITS, CODES, RANGES

TRIM_START   = 1 << (BITS - 1)              # 9'h100, the MSB trial
HEADROOM_PCT = 5.0                          # untrimmed at least 5% above target
SIGMAS       = 3
WEIGHTS      = 2 ** np.arange(BITS)         # units in each bit


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Oscillator:
    name: str
    k: float                                # s/F
    c_0: float                              # F
    c_b: np.ndarray                         # drawn bit capacitances, F
    c_b_eff: np.ndarray                     # effective bit capacitances, F
    t_d: float                              # s
    superposition_error_pct: float
    full_code_residual: float               # bench T(511) less the model's, s

    @property
    def period0(self):
        return self.t_d + self.k * self.c_0

    def period(self, code):
        return self.t_d + self.k * (self.c_0 + bits(code) @ self.c_b_eff)


def bits(code):
    code = np.asarray(code, dtype=np.int64)
    return (code[..., None] >> np.arange(BITS)) & 1


def derive_oscillator(params, name):
    periods = params.ranges[name].period_s
    c_0 = params.c_base + params.c_par
    c_b = WEIGHTS * params.c_unit

    # slope from the single-bit steps
    steps = np.array([periods[2 ** bit] - periods[0] for bit in range(BITS)])
    k = float(steps @ c_b / (c_b @ c_b))

    c_b_eff = steps / k
    t_d = periods[0] - k * c_0

    # linearity at full code
    superposed = periods[0] + steps.sum()
    superposition_error_pct = (periods[CODES[-1]] / superposed - 1) * 100

    return Oscillator(name, k, c_0, c_b, c_b_eff, t_d, superposition_error_pct,
                      periods[CODES[-1]] - superposed)


# -----------------------------------------------------------------------------
# Window and decision
# -----------------------------------------------------------------------------
def integration_window(target_hz, host_tick_s):
    """T_int as the host makes it, two target periods in whole host ticks."""
    return math.floor(2 / target_hz / host_tick_s + 0.5) * host_tick_s


def decision_error(null_error, offset_mv, v0_mv, skew_s, jitter_s, t_int):
    """Fractional shift of the DEC flip point in 2 T_osc / T_int.

    The switch charge injection of the converter is inside the bench's null
    error, so no separate term stands for it here.
    """
    return null_error + offset_mv / v0_mv + skew_s / t_int + jitter_s / t_int


def decision(period_s, t_int, error):
    """DEC, high while the oscillator is fast, so the trial bit stays.

    Plate B starts V0 below VB1 and climbs for two oscillator periods, so
    its residue is V0 (2 T_osc / T_int - 1). Charge remains (DEC high) while
    that residue is below the comparator's offset, which moves the flip
    point by offset / V0.
    """
    return 2 * np.asarray(period_s) < t_int * (1 + np.asarray(error))


# -----------------------------------------------------------------------------
# SAR search
# -----------------------------------------------------------------------------
def sar_search(decide, count=None):
    """Nine decisions from 9'h100, as cal_logic does them.

    decide(trim, step) returns DEC for each part at the trim words given.
    """
    shape = () if count is None else (count,)
    trim = np.full(shape, TRIM_START, dtype=np.int64)
    trial = TRIM_START
    for step in range(BITS):
        dec = np.asarray(decide(trim, step), dtype=bool)
        trim = np.where(dec, trim, trim & ~trial) | (trial >> 1)
        trial >>= 1
    return trim


def nominal_calibration(params, name):
    """Final code and frequency of the part with no mismatch."""
    oscillator = derive_oscillator(params, name)
    entry = params.ranges[name]
    t_int = integration_window(entry.target_hz, params.host_tick_s)
    error = decision_error(entry.null_error, 0.0, entry.v0_mv, 0.0, 0.0, t_int)

    code = int(sar_search(lambda trim, step: decision(oscillator.period(trim), t_int, error)))
    return code, 1 / float(oscillator.period(code))


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class RangeSamples:
    name: str
    target_hz: float
    codes: np.ndarray
    frequency_hz: np.ndarray
    frequency0_hz: np.ndarray               # at TRIM = 0
    frequency511_hz: np.ndarray             # at TRIM = 511
    preset: int = 0
    frequency_preset_hz: np.ndarray = None  # at the power-on word, before calibration


@dataclass(frozen=True)
class MonteCarloResult:
    corner: str
    samples: int
    seed: int
    ranges: dict                            # range name -> RangeSamples
    oscillators: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)
    t_int: dict = field(default_factory=dict)


def gaussian(rng, values, size):
    values = np.asarray(values, dtype=float)
    return rng.normal(values.mean(), values.std(ddof=1), size)


def monte_carlo(params, samples=200, seed=1, preset=0):
    if samples < 2:
        raise ModelError(f"{samples} samples give no spread, at least 2 are needed")
    if not 0 <= preset < 2 ** BITS:
        raise ModelError(f"power-on word {preset} is outside 0 to {2 ** BITS - 1}")
    rng = np.random.default_rng(seed)

    # shared by both ranges
    unit = np.asarray(params.unit_capacitance_rel, dtype=float)
    bit_error = rng.normal(unit.mean(), unit.std(ddof=1) / np.sqrt(WEIGHTS), (samples, BITS))
    offset_mv = gaussian(rng, params.comparator_offset_mv, samples)
    skew_s = rng.uniform(-params.skew_s, params.skew_s, samples)

    ranges, oscillators, nominal, windows = {}, {}, {}, {}
    for name in RANGES:
        entry = params.ranges[name]
        oscillator = derive_oscillator(params, name)
        t_int = integration_window(entry.target_hz, params.host_tick_s)

        period0 = oscillator.period0 * (1 + gaussian(rng, entry.period0_rel, samples))
        slope = oscillator.k / (1 + gaussian(rng, entry.current_rel, samples))
        weights = oscillator.c_b_eff + oscillator.c_b * bit_error
        jitter_s = rng.normal(0.0, 1.0, (samples, BITS)) * math.sqrt(2) * entry.jitter_s

        def period(code):
            return period0 + slope * np.sum(bits(code) * weights, axis=-1)

        def decide(trim, step):
            error = decision_error(entry.null_error, offset_mv, entry.v0_mv, skew_s,
                                   jitter_s[:, step], t_int)
            return decision(period(trim), t_int, error)

        codes = sar_search(decide, samples)

        # The TRIM = 511 end takes the bench's own period, not the sum of the
        # single bits, because the sum misses by the superposition error.
        full = np.full(samples, CODES[-1], dtype=np.int64)
        ranges[name] = RangeSamples(
            name=name,
            target_hz=entry.target_hz,
            codes=codes,
            frequency_hz=1 / period(codes),
            frequency0_hz=1 / period(np.zeros(samples, dtype=np.int64)),
            frequency511_hz=1 / (period(full) + oscillator.full_code_residual),
            preset=preset,
            frequency_preset_hz=1 / period(np.full(samples, preset, dtype=np.int64)),
        )
        oscillators[name] = oscillator
        nominal[name] = nominal_calibration(params, name)
        windows[name] = t_int

    return MonteCarloResult(params.corner, samples, seed, ranges, oscillators, nominal, windows)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1))


def range_figures(samples):
    name = samples.name
    target = samples.target_hz
    mean, sigma = spread(samples.frequency_hz)
    error_pct = (samples.frequency_hz / target - 1) * 100
    worst = error_pct[np.argmax(np.abs(error_pct))]

    # trim range ends, 3 sigma
    mean0, sigma0 = spread(samples.frequency0_hz)
    mean511, sigma511 = spread(samples.frequency511_hz)
    low0_pct = ((mean0 - SIGMAS * sigma0) / target - 1) * 100
    high511_pct = ((mean511 + SIGMAS * sigma511) / target - 1) * 100

    return {
        f"mean_freq_{name}_hz":                         mean,
        f"sigma_freq_{name}_hz":                        sigma,
        f"sigma_over_mean_{name}_pct":                  100 * sigma / mean,
        f"mean_error_{name}_pct":                       float(error_pct.mean()),
        f"worst_error_{name}_pct":                      float(worst),
        f"code_min_{name}":                             int(samples.codes.min()),
        f"code_max_{name}":                             int(samples.codes.max()),
        f"code_sigma_{name}":                           float(np.std(samples.codes, ddof=1)),
        f"trim0_{name}_3sigma_low_pct_above_target":    low0_pct,
        f"trim0_{name}_met":                            int(low0_pct >= HEADROOM_PCT),
        f"trim511_{name}_3sigma_high_pct_vs_target":    high511_pct,
        f"trim511_{name}_met":                          int(high511_pct < 0),
    }


def uncalibrated_figures(result):
    """Spread of frequency at the power-on word, before any calibration."""
    values = {}
    for name in RANGES:
        samples = result.ranges[name]
        error_pct = (samples.frequency_preset_hz / samples.target_hz - 1) * 100
        mean, sigma = spread(samples.frequency_preset_hz)
        values[f"preset_{name}"] = samples.preset
        values[f"uncal_mean_{name}_hz"] = mean
        values[f"uncal_sigma_over_mean_{name}_pct"] = 100 * sigma / mean
        values[f"uncal_mean_error_{name}_pct"] = float(error_pct.mean())
        values[f"uncal_min_error_{name}_pct"] = float(error_pct.min())
        values[f"uncal_max_error_{name}_pct"] = float(error_pct.max())
    return values


def figures(result):
    per_range = {name: range_figures(result.ranges[name]) for name in RANGES}

    # worst of the two ranges
    values = {
        "sigma_over_mean_pct": max(per_range[name][f"sigma_over_mean_{name}_pct"] for name in RANGES),
        "trim0_3sigma_low_pct_above_target":
            min(per_range[name][f"trim0_{name}_3sigma_low_pct_above_target"] for name in RANGES),
        "trim511_3sigma_high_pct_vs_target":
            max(per_range[name][f"trim511_{name}_3sigma_high_pct_vs_target"] for name in RANGES),
    }
    values["trim_range_met"] = int(all(per_range[name][f"trim0_{name}_met"]
                                       and per_range[name][f"trim511_{name}_met"] for name in RANGES))

    for name in RANGES:
        values.update(per_range[name])

    # nominal part and oscillator fit
    for name in RANGES:
        oscillator = result.oscillators[name]
        code, frequency = result.nominal[name]
        target = result.ranges[name].target_hz
        values[f"nominal_code_{name}"] = code
        values[f"nominal_freq_{name}_hz"] = frequency
        values[f"nominal_error_{name}_pct"] = (frequency / target - 1) * 100
        values[f"t_int_{name}_us"] = result.t_int[name] * 1e6
        values[f"k_{name}_s_per_f"] = oscillator.k
        values[f"t_d_{name}_us"] = oscillator.t_d * 1e6
        values[f"superposition_error_{name}_pct"] = oscillator.superposition_error_pct

    values["samples"] = result.samples
    values["seed"] = result.seed

    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"figures are not finite: {', '.join(bad)}")
    return values
