"""PassiveQuadOsc measurement package"""

from .leeson import (combine_dbc, fm_noise_dbc_hz, leeson_dbc_hz, rael_abidi_noise_factor,
                     tank_power_w)
from .noise import device_totals, read_noise_print, remove_share
from .quadrature import ChannelResult, measure_channel, worst_of
from .raw import RawFileError, read_raw
from .search import CHANNELS_HZ, Setting, find_setting, tune_margin, tune_margins, tuning_gain
from .settle import NotSettled, cycle_envelope, cycle_mean, settling_time, time_constant
from .sinefit import NoOscillation, SineFit, fit_pair, fit_sine, phase_difference_deg, wrap_deg
from .tank import Resonance, resonance

__all__ = [
    "CHANNELS_HZ",
    "ChannelResult",
    "NoOscillation",
    "NotSettled",
    "RawFileError",
    "Resonance",
    "Setting",
    "SineFit",
    "combine_dbc",
    "cycle_envelope",
    "cycle_mean",
    "device_totals",
    "find_setting",
    "fit_pair",
    "fit_sine",
    "fm_noise_dbc_hz",
    "leeson_dbc_hz",
    "measure_channel",
    "phase_difference_deg",
    "rael_abidi_noise_factor",
    "read_noise_print",
    "read_raw",
    "remove_share",
    "resonance",
    "settling_time",
    "tank_power_w",
    "time_constant",
    "tune_margin",
    "tune_margins",
    "tuning_gain",
    "worst_of",
    "wrap_deg",
]
