"""PassiveQuadOsc measurement package"""

from .leeson import combine_dbc, fm_noise_dbc_hz, leeson_dbc_hz
from .quadrature import ChannelResult, measure_channel, worst_of
from .raw import RawFileError, read_raw
from .search import CHANNELS_HZ, Setting, find_setting, tune_margin, tune_margins
from .sinefit import NoOscillation, SineFit, fit_pair, fit_sine, phase_difference_deg, wrap_deg

__all__ = [
    "CHANNELS_HZ",
    "ChannelResult",
    "NoOscillation",
    "RawFileError",
    "Setting",
    "SineFit",
    "combine_dbc",
    "find_setting",
    "fit_pair",
    "fit_sine",
    "fm_noise_dbc_hz",
    "leeson_dbc_hz",
    "measure_channel",
    "phase_difference_deg",
    "read_raw",
    "tune_margin",
    "tune_margins",
    "worst_of",
    "wrap_deg",
]
