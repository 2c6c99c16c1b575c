# =============================================================================
# __init__.py - error model of the calibrated oscillator
# =============================================================================
from .parameters import ParameterError, Parameters, RangeParameters, load_parameters
from .willow import (ModelError, MonteCarloResult, Oscillator, RangeSamples, decision,
                     decision_error, derive_oscillator, figures, integration_window,
                     monte_carlo, nominal_calibration, sar_search)

__all__ = [
    "ModelError", "MonteCarloResult", "Oscillator", "ParameterError", "Parameters",
    "RangeParameters", "RangeSamples", "decision", "decision_error", "derive_oscillator",
    "figures", "integration_window", "load_parameters", "monte_carlo",
    "nominal_calibration", "sar_search",
]
