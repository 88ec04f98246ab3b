"""Channels bench: band ends, channel search, I/Q figures and a phase-noise estimate

A command bench of signoff/pqo.toml. It runs, one after another in
$SIGNOFF_DIR, the whole circuit from rest (benches/channels_run.sp) at the two
tuning ends of every band word and tail step, then the search for each channel
with boost high, and the noise decks (benches/channels_noise.sp,
benches/channels_limiter_noise.sp) at the 1090 MHz setting. It
prints figures as 'name = number'; every other line it prints starts with
'channels:'. It exits non-zero when a simulation fails or a figure cannot be
measured.
"""

import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo import deck  # noqa: E402
from pqo.leeson import (combine_dbc, fm_noise_dbc_hz, leeson_share_dbc_hz,  # noqa: E402
                        rael_abidi_noise_factor, tail_noise_term, tank_power_w)
from pqo.noise import device_totals, group_totals, read_noise_print, remove_share  # noqa: E402
from pqo.quadrature import measure_channel  # noqa: E402
from pqo.netlist import (MOS, NetlistError, flat_devices, instance_line, is_flat, probe,  # noqa: E402
                         resistor_chain_ends, squares, subcircuit)
from pqo.oxide import INVERSION_V, OFF_PER_SQUARE_A, DeviceStateError, off_state_peak, worst  # noqa: E402
from pqo.raw import RawFileError, read_raw, vector  # noqa: E402
from pqo.search import V_TUNE_HI, V_TUNE_LO, find_setting, tune_margin, tuning_gain  # noqa: E402
from pqo.settle import (SETTLING_TAU, NotSettled, cycle_mean, drift_left, settling_time,  # noqa: E402
                        time_constant)
from pqo.sinefit import NoOscillation, fit_sine  # noqa: E402
from pqo.tank import resonance  # noqa: E402

# Timing of every transient run
# en rises at 5 ns. With the 1.7 kOhm dividers node X recovers with a time
# constant near 20 ns, and the limiter's threshold filter settles in 12 ns.
# The amplitude is within 1 % from about 45 ns after enable, so the fit window
# starts 125 ns after enable and holds 15 cycles or more.
# Every run estimates the drift still to go from the change since an earlier
# window of the same length.
T_ENABLE = 5e-9
SETTLE_ALLOWED = 60e-9
TAU_X_ALLOWED = 25e-9
WINDOW_START = 130e-9
WINDOW_STOP = 145e-9
EARLY_WINDOW = (105e-9, 120e-9)
SETTLE_TOL = 0.01
STEP = "5p"
DRIFT_ALLOWED_HZ = 100e3

# Settings: tag, channel and boost of every search
# Both channels run with boost high. The band ends also run with boost low, because a user
# can still drive the pin low, so its stress and headroom are seen too.
SETTINGS = (("ch978", 978e6, 1), ("ch1090", 1090e6, 1))
BOOSTS = (1, 0)
BAND_WORDS = (0, 1, 2, 3)
SEARCH_STEPS = 2
TOL_HZ = 100e3
FLOOR_V = 0.05
IQ_FLOOR_V = 0.01

# Phase-noise estimate
OFFSET_HZ = 1e6
GAMMA = 1.0
NOISE_TAG = "ch1090"
RPPD_CHECKED = "n.xdut.xvco.xcore.xdt_p.nr1_body thermal noise"

# Devices that the noise decks probe, found in a flat extracted netlist by model,
# gate and the two other ends (drain and source either way round, or a resistor's ends)
DEVICES = {
    "xdut.xvco.xbias.xtail_main": ("sg13_lv_nmos", "xvco_xbias_tail_gate", ("xvco_xbias_main_drain", "vss")),
    "xdut.xvco.xbias.xtail_boost": ("sg13_lv_nmos", "xvco_xbias_tail_gate", ("xvco_xbias_boost_drain", "vss")),
    "xdut.xvco.xbias.xlim_inject": ("sg13_lv_pmos", "xvco_xbias_lim_det", ("xvco_tail", "vdd")),
    "xdut.xvco.xbias.xlim_mirror": ("sg13_lv_pmos", "xvco_xbias_lim_det", ("xvco_xbias_lim_det", "xvco_xbias_lim_mirror_c")),
    "xdut.xvco.xcore.xdt_p": ("rppd", None, ("vdd", "xvco_xcore_x_p")),
}

# Devices whose gate sees the tank node: their gate-to-bulk voltage counts only while they are
# off, and their drain currents are saved to tell when that is
OFF_STATE = {
    "xdut.xvco.xcore.xpair_p": ("sg13_lv_nmos", "tank_n", ("tank_p", "xvco_tail")),
    "xdut.xvco.xcore.xpair_n": ("sg13_lv_nmos", "tank_p", ("tank_n", "xvco_tail")),
    "xdut.xbuffer.xfollow_p": ("sg13_lv_nmos", "tank_p", ("vdd", "out_p")),
    "xdut.xbuffer.xfollow_n": ("sg13_lv_nmos", "tank_n", ("vdd", "out_n")),
}
OFF_STATE_GATES = {"xdut.xvco.xcore.xpair_p": "v(tank_n)", "xdut.xvco.xcore.xpair_n": "v(tank_p)",
                   "xdut.xbuffer.xfollow_p": "v(tank_p)", "xdut.xbuffer.xfollow_n": "v(tank_n)"}
OFF_STATE_ENDS = {"xdut.xvco.xcore.xpair_p": ("v(tank_p)", "v(xdut.xvco.tail)"),
                  "xdut.xvco.xcore.xpair_n": ("v(tank_n)", "v(xdut.xvco.tail)"),
                  "xdut.xbuffer.xfollow_p": ("v(vdd)", "v(xdut.out_p)"),
                  "xdut.xbuffer.xfollow_n": ("v(vdd)", "v(xdut.out_n)")}
OFF_STATE_GROUPS = {"pair": ("xdut.xvco.xcore.xpair_p", "xdut.xvco.xcore.xpair_n"),
                    "follower": ("xdut.xbuffer.xfollow_p", "xdut.xbuffer.xfollow_n")}

# Nets of pqo_bias by which the tail noise is grouped: the limiter, and the mirror legs with
# the reference that sets nbias and the tail-gate filter (drain or source, or a resistor end,
# on one of these)
LIMITER_PREFIX = "lim_"
LEG_NETS = {"main_drain", "boost_drain", "boost_top", "reference_drain", "nbias", "iref", "tail_gate"}
VTUNE_SOURCE = "rtune"

# Nodes as saved by the run deck
TANK_P, TANK_N = "v(tank_p)", "v(tank_n)"
TAIL = "v(xdut.xvco.tail)"
VDD, VTUNE, B1, B0 = "v(vdd)", "v(vtune)", "v(b1)", "v(b0)"
X_P, X_N = "v(xdut.xvco.xcore.x_p)", "v(xdut.xvco.xcore.x_n)"
SWITCHES = (("v(xdut.xvco.xcore.s0_p)", "v(xdut.xvco.xcore.s0_n)", B0),
            ("v(xdut.xvco.xcore.s1_p)", "v(xdut.xvco.xcore.s1_n)", B1))
OUT_P, OUT_N = "v(xdut.out_p)", "v(xdut.out_n)"
SINK_P, SINK_N = "v(xdut.xbuffer.sink_drain_p)", "v(xdut.xbuffer.sink_drain_n)"
L1, L2 = "i(l.xinductor.l1)", "i(l.xinductor.l2)"
OUTPUTS = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")

class BenchError(RuntimeError):
    """A simulation failed or a figure cannot be measured."""


@dataclass
class Run:
    """Figures of one transient run."""

    word: int
    boost: int
    vtune: float
    freq: float
    amplitude: float
    settle: float
    tau_x: float
    residual_hz: float
    tail_a: float
    out_min: float
    sink_min: float
    stress: dict
    iq: object
    seconds: float
    raw: Path


@dataclass
class Bench:
    """State of one bench run at one corner."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp_c: float
    keep_raw: bool
    runs: dict = field(default_factory=dict)
    started: float = field(default_factory=time.monotonic)
    devices: dict = field(default_factory=dict)

    def __post_init__(self):
        try:
            self.devices = flat_devices(self.netlist, {**DEVICES, **OFF_STATE})
            text = self.netlist.read_text(errors="replace")
            self.squares = {path: squares(instance_line(
                text, "pqo_top", self.devices.get(path, path).removeprefix("xdut.")))
                for path in OFF_STATE}
        except NetlistError as error:
            raise BenchError(str(error)) from None
        if self.devices:
            print("channels: the netlist of pqo_top is flat (extracted); probes: "
                  + ", ".join(f"{a} is {b}" for a, b in self.devices.items()))
        print(f"channels: off while the gate is at most {INVERSION_V:.2f} V above the lower of source "
              f"and drain and the drain current is below {1e9 * OFF_PER_SQUARE_A:.0f} nA a "
              "square: " + ", ".join(f"{path.split('.')[-1]} {OFF_PER_SQUARE_A * n * 1e6:.1f} uA"
                                     for path, n in self.squares.items()))

    def current_name(self, path):
        """Raw-file name of a device's saved drain current."""
        return f"i({self.probe(f'@n.{path}.nsg13_lv_nmos[ids]')})"

    def currents(self, data, name):
        """Saved drain currents of the off-state devices; a missing one stops the bench."""
        found = {}
        for path in OFF_STATE:
            vector_name = self.current_name(path)
            if vector_name not in data:
                raise BenchError(f"simulation {name} saved no {vector_name}, so the state of "
                                 f"{path} cannot be read")
            found[path] = data[vector_name]
        return found

    def probe(self, text):
        """Rewrite schematic probes of a deck or a noise name for a flat netlist."""
        return probe(text, self.devices)

    # Simulation

    def simulate(self, name, template, fields):
        """Write a deck from a template, run ngspice in batch mode and return its output."""
        text = (ROOT / "benches" / template).read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, **fields}
        try:
            return deck.run(self.folder, name, self.probe(deck.fill(text, fields)))
        except deck.DeckError as error:
            raise BenchError(str(error)) from None

    def transient(self, word, boost, vtune):
        """Run the whole circuit from rest at one setting and measure it (cached)."""
        key = (word, boost, round(float(vtune), 9))
        if key in self.runs:
            return self.runs[key]
        name = f"run_w{word}_b{boost}_v{vtune:.4f}"
        raw = self.folder / f"{name}.raw"
        start = time.monotonic()
        self.simulate(name, "channels_run.sp", {
            "VTUNE": f"{vtune:.9g}", "BAND1": (word >> 1) & 1, "BAND0": word & 1,
            "BOOST": boost, "STOP": f"{WINDOW_STOP * 1e9:g}n", "RAW": raw.name,
            "CURRENTS": " ".join(f"@n.{path}.nsg13_lv_nmos[ids]" for path in OFF_STATE)})
        seconds = time.monotonic() - start
        try:
            data = Vectors(read_raw(raw))
        except RawFileError as error:
            raise BenchError(f"simulation {name} left no usable raw file ({error})") from None
        if data["time"][-1] < WINDOW_STOP * (1 - 1e-9):
            raise BenchError(f"simulation {name} stopped at {data['time'][-1] * 1e9:.3f} ns")
        stress = device_stress(data, self.currents(data, name), self.squares)
        run = measure_run(data, word, boost, float(vtune), seconds, raw, stress)
        self.runs[key] = run
        if not self.keep_raw:
            raw.unlink()
        iq = ""
        if run.iq is not None:
            iq = (f", I {1e3 * run.iq.i_amp:.1f} mV, Q {1e3 * run.iq.q_amp:.1f} mV, "
                  f"I-Q {run.iq.phase_i_minus_q_deg:+.2f} deg")
        print(f"channels: band {word} boost {boost} vtune {vtune:.4f} V: "
              f"{run.freq / 1e6:.4f} MHz, tank {1e3 * run.amplitude:.1f} mV{iq}, "
              f"settled {run.settle * 1e9:.1f} ns, node X tau {run.tau_x * 1e9:.1f} ns, "
              f"drift to go {run.residual_hz / 1e3:+.1f} kHz, "
              f"{seconds:.1f} s", flush=True)
        return run

    def frequency(self, word, boost, vtune):
        run = self.transient(word, boost, vtune)
        if not math.isfinite(run.freq):
            raise BenchError(f"no oscillation at band {word}, boost {boost}, vtune {vtune:.4f} V")
        return run.freq


class Vectors(dict):
    """Raw-file vectors that also answer to their schematic names."""

    def __missing__(self, name):
        return vector(self, name)


def noise_groups(netlist):
    """Map the instance paths of the bias cell's devices to 'limiter' or 'legs'.

    A flat extracted pqo_top carries its nets with the prefix xvco_xbias_; a hierarchical
    one is read from the pqo_bias subcircuit. Other devices belong to no group.
    """
    text = Path(netlist).read_text(errors="replace")
    try:
        cell, prefix = ("pqo_top", "xdut.") if is_flat(text) else ("pqo_bias", "xdut.xvco.xbias.")
        lines = subcircuit(text, cell)
        chains = resistor_chain_ends(lines)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    groups = {}
    for fields in lines:
        if not fields[0].lower().startswith("x"):
            continue
        if len(fields) > 5 and fields[5] in MOS:
            nets, channel = fields[1:4], (fields[1], fields[3])
        elif len(fields) > 4 and fields[4] == "rppd":
            # A folded resistor's inner columns sit on joints, so take the chain's ends
            nets = channel = chains[fields[0].lower()]
        else:
            continue
        local = [net.removeprefix("xvco_xbias_") for net in nets]
        if any(net.startswith(LIMITER_PREFIX) for net in local):
            groups[prefix + fields[0].lower()] = "limiter"
        elif LEG_NETS & {net.removeprefix("xvco_xbias_") for net in channel}:
            groups[prefix + fields[0].lower()] = "legs"
    if "limiter" not in groups.values() or "legs" not in groups.values():
        raise BenchError(f"no limiter or no mirror-leg device found in {cell} of {netlist}")
    return groups


def measure_run(data, word, boost, vtune, seconds, raw, stress):
    """Frequency, amplitude, settling, node X drift, currents and device voltages of a run."""
    t = data["time"]
    tank = data[TANK_P] - data[TANK_N]
    late = (t >= WINDOW_START) & (t <= WINDOW_STOP)

    # Fit the tank over the settled window
    try:
        fit = fit_sine(t, tank, floor=FLOOR_V, t_start=WINDOW_START, t_stop=WINDOW_STOP)
    except NoOscillation as reason:
        print(f"channels: band {word} boost {boost} vtune {vtune:.4f} V: no oscillation ({reason})")
        return Run(word, boost, vtune, math.nan, 0.0, math.nan, math.nan, math.nan, math.nan,
                   math.nan, math.nan, stress, None, seconds, raw)

    # Settling of the amplitude and of node X
    try:
        settle = settling_time(t, tank, fit.freq, T_ENABLE, tol=SETTLE_TOL, t_stop=WINDOW_STOP)
    except NotSettled:
        settle = math.inf
    tau_x = math.nan
    if math.isfinite(settle):
        x_mean = 0.5 * (data[X_P] + data[X_N])
        try:
            times, means = cycle_mean(t, x_mean, fit.freq, T_ENABLE + settle, WINDOW_STOP)
            tau_x, _, step = time_constant(times, means)
            if abs(step) < 0.5e-3 or tau_x > 10 * (WINDOW_STOP - T_ENABLE):
                tau_x = math.nan
        except ValueError:
            tau_x = math.nan

    # Frequency drift left at the window, with node X's time constant or the longest
    # expected one, whichever is longer
    tau = max(tau_x if math.isfinite(tau_x) else 0.0, SETTLING_TAU)
    residual_hz, _ = drift_left(t, tank, EARLY_WINDOW, (WINDOW_START, WINDOW_STOP), tau,
                                floor=FLOOR_V)

    # Output figures where the window allows
    try:
        iq = measure_channel(t, *(data[name] for name in OUTPUTS), floor=IQ_FLOOR_V,
                             t_start=WINDOW_START, t_stop=WINDOW_STOP, freq_guess=fit.freq)
    except NoOscillation:
        iq = None

    # Currents and headroom in the window
    tail_a = -float(np.mean((data[L1] + data[L2])[late]))
    out_min = float(min(np.min(data[OUT_P][late]), np.min(data[OUT_N][late])))
    sink_min = float(min(np.min(data[SINK_P][late]), np.min(data[SINK_N][late])))
    return Run(word, boost, vtune, fit.freq, fit.amplitude, settle, tau_x, residual_hz, tail_a,
               out_min, sink_min, stress, iq, seconds, raw)


def device_stress(data, currents, sizes):
    """Peak magnitudes of the device voltages over the whole run, from rest.

    The gate-to-bulk voltage of the pair and the followers is also taken over the time points at
    which the device is off alone, because while it conducts its oxide sees the channel, which
    VGS and VGD bound.
    """
    def peak(*differences):
        return float(max(np.max(np.abs(value)) for value in differences))

    tank_p, tank_n, tail, vdd = data[TANK_P], data[TANK_N], data[TAIL], data[VDD]
    x_p, x_n, vtune = data[X_P], data[X_N], data[VTUNE]
    out_p, out_n = data[OUT_P], data[OUT_N]
    switch_vgs, switch_vgd, switch_vds, switch_vgb = [], [], [], []
    for one, other, gate in SWITCHES:
        a, b, g = data[one], data[other], data[gate]
        # The switch is symmetrical: either end can act as the source.
        switch_vgs.append(peak(g - b, g - a))
        switch_vgd.append(peak(g - a, g - b))
        switch_vds.append(peak(a - b))
        switch_vgb.append(peak(g))
    off = {}
    for path, gate in OFF_STATE_GATES.items():
        try:
            ends = np.minimum(*(data[name] for name in OFF_STATE_ENDS[path]))
            off[path] = off_state_peak(data[gate], currents[path], sizes[path], data[gate] - ends)[0]
        except DeviceStateError as error:
            raise BenchError(f"the state of {path} cannot be read: {error}") from None
    return {
        # Xpair_p: drain tank_p, gate tank_n, source tail, bulk vss (and the mirror image)
        "pair_vgs_max_v": peak(tank_n - tail, tank_p - tail),
        "pair_vgd_max_v": peak(tank_n - tank_p),
        "pair_vds_max_v": peak(tank_p - tail, tank_n - tail),
        "pair_vgb_max_v": peak(tank_p, tank_n),
        "pair_vgb_off_max_v": worst({path: off[path] for path in OFF_STATE_GROUPS["pair"]})[1],
        # Xvar_p: gate x_p, source and drain on vtune, bulk vss
        "var_vgs_max_v": peak(x_p - vtune, x_n - vtune),
        "var_vgb_max_v": peak(x_p, x_n),
        # Xsw0, Xsw1: between the two bank nodes, gate on the band bit, bulk vss
        "bandsw_vgs_max_v": max(switch_vgs),
        "bandsw_vgd_max_v": max(switch_vgd),
        "bandsw_vds_max_v": max(switch_vds),
        "bandsw_vgb_max_v": max(switch_vgb),
        # Xfollow_p: drain vdd, gate tank_p, source out_p, bulk vss
        "follower_vgs_max_v": peak(tank_p - out_p, tank_n - out_n),
        "follower_vgd_max_v": peak(tank_p - vdd, tank_n - vdd),
        "follower_vds_max_v": peak(vdd - out_p, vdd - out_n),
        "follower_vgb_max_v": peak(tank_p, tank_n),
        "follower_vgb_off_max_v": worst({path: off[path] for path in OFF_STATE_GROUPS["follower"]})[1],
    }


def figure(name, value, digits=4):
    """Print one figure as signoff reads it."""
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {value:.{digits}f}")


# Steps of the bench

def band_ends(bench):
    """Frequencies at both tuning ends of every band word, at both tail steps."""
    ends = {boost: {} for boost in BOOSTS}
    for boost in ends:
        for word in BAND_WORDS:
            low = bench.transient(word, boost, V_TUNE_LO)
            high = bench.transient(word, boost, V_TUNE_HI)
            if math.isfinite(low.freq) and math.isfinite(high.freq):
                ends[boost][word] = (low.freq, high.freq)
                figure(f"band{word}_boost{boost}_vlo_mhz", low.freq / 1e6)
                figure(f"band{word}_boost{boost}_vhi_mhz", high.freq / 1e6)
            else:
                print(f"channels: band {word} at boost {boost} is left out: it does not oscillate "
                      "at both tuning ends")

    # Limited amplitude at the top of band word 0
    for boost in ends:
        top = bench.transient(0, boost, V_TUNE_HI)
        if not math.isfinite(top.freq):
            raise BenchError(f"no oscillation at the top of band word 0 with boost {boost}")
        figure(f"band0_top_boost{boost}_tank_mv", 1e3 * top.amplitude, 1)
    return ends


def search(bench, ends):
    """Band word with the larger margin, then the interpolated run and secant steps."""
    settings = {}
    for tag, target, boost in SETTINGS:
        if not ends[boost]:
            raise BenchError(f"no band word oscillates at both tuning ends with boost {boost}")
        word, margin = tune_margin(ends[boost], target)
        f_lo, f_hi = ends[boost][word]
        print(f"channels: {tag}, {target / 1e6:.0f} MHz: band {word} at boost {boost}, "
              f"margin {margin / 1e6:.3f} MHz")
        setting = find_setting(lambda w, v, boost=boost: bench.frequency(w, boost, v), word, target,
                               V_TUNE_LO, V_TUNE_HI, f_lo, f_hi, steps=SEARCH_STEPS, tol_hz=TOL_HZ)
        settings[tag] = (setting, boost, margin)
    return settings


def report_channels(bench, ends, settings):
    """Row figures and per-setting figures at each setting's final run."""
    rows = {}
    for tag, (setting, boost, margin) in settings.items():
        run = bench.transient(setting.band_word, boost, setting.vtune)
        if run.iq is None:
            raise BenchError(f"no output at the {tag} setting")
        figure(f"{tag}_band", setting.band_word)
        figure(f"{tag}_boost", boost)
        figure(f"{tag}_vtune_v", setting.vtune)
        figure(f"{tag}_freq_mhz", setting.f_reached / 1e6)
        figure(f"{tag}_error_khz", setting.error_hz / 1e3, 1)
        figure(f"{tag}_runs", len(setting.history))
        figure(f"{tag}_margin_mhz", margin / 1e6, 3)
        figure(f"{tag}_tank_amp_mv", 1e3 * run.amplitude, 1)
        figure(f"{tag}_tail_ma", 1e3 * run.tail_a)
        figure(f"{tag}_follower_out_min_v", run.out_min)
        figure(f"{tag}_sink_vds_min_v", run.sink_min)
        figure(f"{tag}_quad_error_deg", run.iq.quad_error_mag_deg, 3)
        figure(f"{tag}_imbalance_db", abs(run.iq.imbalance_db), 3)
        figure(f"{tag}_i_amp_mv", 1e3 * run.iq.i_amp, 1)
        figure(f"{tag}_q_amp_mv", 1e3 * run.iq.q_amp, 1)
        print(f"channels: {tag}: I leads Q by {run.iq.phase_i_minus_q_deg:.3f} deg, "
              f"signed quadrature error {run.iq.quad_error_deg:+.3f} deg, "
              f"signed imbalance {run.iq.imbalance_db:+.4f} dB, search points "
              + ", ".join(f"{v:.4f} V {f / 1e6:.3f} MHz" for v, f in setting.history))
        rows[tag] = (setting, boost, margin, run)

    # Rows of the specification: the worse channel
    channels = list(rows.values())
    figure("tune_margin_mhz", min(margin for _, _, margin, _ in channels) / 1e6, 3)
    figure("quad_error_deg", max(run.iq.quad_error_mag_deg for *_, run in channels), 3)
    figure("imbalance_db", max(abs(run.iq.imbalance_db) for *_, run in channels), 3)
    figure("swing_mv", 1e3 * min(min(run.iq.i_amp, run.iq.q_amp) for *_, run in channels), 1)
    return rows


# Held at 1.65 V. The gate-to-bulk voltage of the pair and the followers is the tank node
# against the substrate, VDD plus half the tank amplitude, and is held only at the time points
# where the device is off; while it conducts, its VGS and VGD bound the oxide.
HELD = ("pair_vgs_max_v", "pair_vgd_max_v", "pair_vds_max_v", "pair_vgb_off_max_v",
        "var_vgs_max_v", "var_vgb_max_v", "bandsw_vgs_max_v", "bandsw_vgd_max_v",
        "bandsw_vds_max_v", "bandsw_vgb_max_v", "follower_vgs_max_v", "follower_vgd_max_v",
        "follower_vds_max_v", "follower_vgb_off_max_v")


def report_stress(bench):
    """Peak device voltages over every run, and which run gave each."""
    names = next(iter(bench.runs.values())).stress.keys()
    for name in names:
        worst = max(bench.runs.values(), key=lambda run: run.stress[name])
        figure(name, worst.stress[name])
        print(f"channels: {name} from band {worst.word} boost {worst.boost} vtune {worst.vtune:.4f} V")
    for boost in BOOSTS:
        mine = [run for run in bench.runs.values() if run.boost == boost and math.isfinite(run.sink_min)]
        if not mine:
            raise BenchError(f"no run with boost {boost} has a sink drain reading")
        least = min(mine, key=lambda run: run.sink_min)
        figure(f"sink_vds_min_boost{boost}_v", least.sink_min)
        print(f"channels: sink_vds_min_boost{boost}_v from band {least.word} vtune {least.vtune:.4f} V")
    held = max(HELD, key=lambda name: max(run.stress[name] for run in bench.runs.values()))
    figure("device_v_max_v", max(run.stress[held] for run in bench.runs.values()))
    print(f"channels: device_v_max_v is {held}")


def window_slack(run):
    """Time left between three node-X time constants after settling and the window start.

    A run whose node X moved by less than 0.5 mV after settling has no time constant to wait for.
    """
    tau = run.tau_x if math.isfinite(run.tau_x) else 0.0
    return WINDOW_START - T_ENABLE - run.settle - 3 * tau


def report_timing(bench):
    """Check every run against the window: settled, then three node-X time constants."""
    oscillating = [run for run in bench.runs.values() if math.isfinite(run.freq)]
    settle = max(run.settle for run in oscillating)
    measured = [run for run in oscillating if math.isfinite(run.tau_x)]
    tau = max((run.tau_x for run in measured), default=0.0)
    slack = min(window_slack(run) for run in oscillating)
    figure("settle_ns_max", settle * 1e9, 1)
    figure("node_x_tau_ns_max", tau * 1e9, 1)
    figure("window_slack_ns_min", slack * 1e9, 1)
    print(f"channels: node X moved by 0.5 mV or more after settling in {len(measured)} of "
          f"{len(oscillating)} runs; its time constant is fitted in those alone")
    drift = max(oscillating, key=lambda run: abs(run.residual_hz))
    figure("freq_drift_left_khz_max", abs(drift.residual_hz) / 1e3, 1)
    print(f"channels: largest frequency drift left at the window, {drift.residual_hz / 1e3:+.1f} kHz, "
          f"at band {drift.word} boost {drift.boost} vtune {drift.vtune:.4f} V")
    for run in oscillating:
        if abs(run.residual_hz) > DRIFT_ALLOWED_HZ:
            print(f"channels: band {run.word} boost {run.boost} vtune {run.vtune:.4f} V has "
                  f"{run.residual_hz / 1e3:+.1f} kHz still to go, more than "
                  f"{DRIFT_ALLOWED_HZ / 1e3:.0f} kHz")
    late = [run for run in oscillating if window_slack(run) < 0]
    for run in late:
        print(f"channels: band {run.word} boost {run.boost} vtune {run.vtune:.4f} V settled at "
              f"{run.settle * 1e9:.1f} ns with node X tau {run.tau_x * 1e9:.1f} ns: its window starts "
              f"{-window_slack(run) * 1e9:.1f} ns too early")
    print(f"channels: fit window {WINDOW_START * 1e9:.0f} ns to {WINDOW_STOP * 1e9:.0f} ns, "
          f"en at {T_ENABLE * 1e9:.0f} ns; allowed {SETTLE_ALLOWED * 1e9:.0f} ns to settle "
          f"within {100 * SETTLE_TOL:.0f} % and 3 x {TAU_X_ALLOWED * 1e9:.0f} ns for node X")
    if not (slack >= 0):
        print("channels: warning: some run starts its fit window less than three node-X time "
              "constants after its amplitude settled (window_slack_ns_min below 0)")


def phase_noise(bench, ends, rows, tag=NOISE_TAG):
    """Leeson's equation with every tail current counted, plus FM of the bias and tail noise.

    The noise factor is Rael and Abidi's 1 + pair + tail, where the tail term takes the
    noise that the mirror legs and the limiter put into the tail node near twice the
    carrier. Near the offset the same currents move the frequency through the tank's
    pushing by tail current, measured as the tuning gain is.
    """
    setting, boost, _, run = rows[tag]
    word, vtune = setting.band_word, setting.vtune
    controls = {"VTUNE": f"{vtune:.9g}", "BAND1": (word >> 1) & 1, "BAND0": word & 1, "BOOST": boost}
    log = bench.simulate(f"noise_{tag}", "channels_noise.sp", {
        **controls, "VDD": f"{bench.vdd:g}", "BOOST_V": f"{boost * bench.vdd:g}",
        "AC_RAW": f"noise_{tag}_ac.raw"})

    # Tail currents with the oscillator enabled, and the boost leg switched on
    values = {match[1]: float(match[2]) for match in
              re.finditer(r"^(tail_\w+|held_\w+|boost_\w+) = (\S+)$", log, re.M)}
    for name in ("tail_main_gm_s", "tail_boost_gm_s", "tail_main_ids_a", "tail_boost_ids_a",
                 "boost_leg_on_a", "held_tank_p_v"):
        if name not in values:
            raise BenchError(f"the noise deck printed no {name}")
    sink_a = abs(values["tail_main_ids_a"]) + abs(values["tail_boost_ids_a"])
    step_a = abs(values["boost_leg_on_a"])

    # Loaded tank, oscillator held off
    ac = read_raw(bench.folder / f"noise_{tag}_ac.raw")
    tank = resonance(ac["frequency"], ac["v(tank_p,tank_n)"])

    # Limiter at its mean oscillating current: what the sinks carry and the pair does not
    inject_a = sink_a - run.tail_a
    if not inject_a > 0:
        raise BenchError(f"the {tag} run takes {1e3 * run.tail_a:.4f} mA through the pair "
                         f"against {1e3 * sink_a:.4f} mA in the sinks, so the limiter carries nothing")
    tail = tail_noise(bench, tag, controls, 2 * run.freq, inject_a)

    # Pushing: the same setting at the other tail step
    other = bench.transient(word, 1 - boost, vtune)
    if not math.isfinite(other.freq):
        raise BenchError(f"no oscillation at the {tag} setting with the other tail step")
    push = abs(other.freq - run.freq) / step_a

    # Noise factor and Leeson terms
    temp_k = bench.temp_c + 273.15
    pair = rael_abidi_noise_factor(run.tail_a, tank.r_peak, run.amplitude, gamma=GAMMA) - 1
    shares = {"tank": 1.0, "pair": pair}
    for group in ("legs", "limiter"):
        shares[group] = tail_noise_term(tail["2f0"][group] ** 2, tank.r_peak, temp_k)
    power = tank_power_w(run.amplitude, tank.r_peak)
    leeson = {name: leeson_share_dbc_hz(run.freq, OFFSET_HZ, tank.q, power, share, temp_k)
              for name, share in shares.items()}

    # Varactor bias noise: the vtune source is common to both sides, the rest is each side's own
    noise = read_noise_print(log)
    totals = device_totals(noise)
    if VTUNE_SOURCE not in totals:
        raise BenchError(f"the noise summary holds no {VTUNE_SOURCE}")
    total = noise["onoise_spectrum"]
    common = totals[VTUNE_SOURCE]
    own = remove_share(total, common)
    rppd = noise.get(f"onoise_{bench.probe(RPPD_CHECKED)}", math.nan)

    # Tuning gain at the setting from the search points and band ends
    f_lo, f_hi = ends[boost][word]
    points = [(V_TUNE_LO, f_lo), (V_TUNE_HI, f_hi), *setting.history]
    kv = abs(tuning_gain(points, vtune))
    fm = {"divider": fm_noise_dbc_hz(kv / 2, own, OFFSET_HZ, sides=2),
          "vtune": fm_noise_dbc_hz(kv, common, OFFSET_HZ, sides=1),
          "legs_push": fm_noise_dbc_hz(push, tail["offset"]["legs"], OFFSET_HZ, sides=1),
          "limiter_push": fm_noise_dbc_hz(push, tail["offset"]["limiter"], OFFSET_HZ, sides=1)}
    total_dbc = combine_dbc(*leeson.values(), *fm.values())

    # Print
    print(f"channels: pn_es_dbc_hz, phase noise at 1 MHz from 1090 MHz at the {tag} setting "
          f"(boost {boost}), is an ESTIMATE, not a simulated "
          "figure: Leeson's equation with Rael and Abidi's noise factor F = 1 + 4 gamma I R / "
          "(pi V0) + (4/9) R S_tail(2 f0) / (4 k T), gamma 1, R and Q from the tank impedance with "
          "the oscillator held off, I and V0 from the run at the setting, S_tail the noise current of the "
          "mirror legs and of the limiter into the tail node from .noise with the detectors held "
          "at their mean oscillating current; plus FM of the varactor bias noise (each side's own "
          "noise at Kv/2 a side, the vtune source common at Kv) and of the tail noise at the "
          "offset through the measured pushing")
    figure("pn_es_dbc_hz", total_dbc, 2)
    for name, level in leeson.items():
        figure(f"pn_{name}_dbc_hz", level, 2)
    for name, level in fm.items():
        figure(f"pn_{name}_dbc_hz", level, 2)
    figure("pn_leeson_dbc_hz", combine_dbc(*leeson.values()), 2)
    figure("pn_noise_factor", sum(shares.values()), 3)
    for name, share in shares.items():
        figure(f"pn_factor_{name}", share, 3)
    figure("pn_loaded_q", tank.q, 3)
    figure("pn_tank_r_ohm", tank.r_peak, 1)
    figure("pn_tank_power_mw", 1e3 * power, 4)
    figure("pn_tail_ma", 1e3 * run.tail_a)
    figure("pn_sink_ma", 1e3 * sink_a)
    gm_legs = values["tail_main_gm_s"] + values["tail_boost_gm_s"]
    figure("pn_legs_gm_ms", 1e3 * gm_legs, 3)
    figure("pn_factor_legs_from_gm", GAMMA * 4 / 9 * gm_legs * tank.r_peak, 3)
    figure("pn_limiter_inject_ma", 1e3 * inject_a)
    figure("pn_limiter_hold_v", tail["hold_v"])
    for where in ("2f0", "offset"):
        for group in ("legs", "limiter"):
            figure(f"pn_{group}_in_{where}_pa_rthz", 1e12 * tail[where][group], 3)
    figure("pn_push_mhz_per_ma", push / 1e9, 4)
    figure("pn_kv_mhz_per_v", kv / 1e6, 3)
    figure("pn_vn_total_nv_rthz", 1e9 * total, 4)
    figure("pn_vn_side_nv_rthz", 1e9 * own, 4)
    figure("pn_vn_vtune_nv_rthz", 1e9 * common, 4)
    figure("pn_rppd_thermal_nv_rthz", 1e9 * rppd, 4)
    print(f"channels: {tag}: tank held off resonates at {tank.freq / 1e6:.2f} MHz; the current-limited "
          f"estimate pi V0 / (4 I) gives R = {math.pi * run.amplitude / (4 * run.tail_a):.1f} ohm "
          f"against {tank.r_peak:.1f} ohm from the impedance")
    print(f"channels: {tag}: pushing from the other tail step, {(other.freq - run.freq) / 1e6:+.4f} MHz "
          f"for {1e3 * step_a:.4f} mA of boost leg")
    if not rppd > 0:
        print("channels: warning: the rppd divider resistor shows no thermal noise in .noise")
    ranked = sorted(totals.items(), key=lambda item: -item[1])
    print("channels: largest shares of the x_p - vtune noise at 1 MHz (nV/rtHz): "
          + ", ".join(f"{name} {1e9 * value:.3f}" for name, value in ranked[:8]))
    with open(bench.folder / f"noise_{tag}_devices.txt", "w") as handle:
        for name, value in ranked:
            handle.write(f"{name}\t{value:.6e}\n")


def tail_noise(bench, tag, controls, f2, inject_a):
    """Noise current of the legs and the limiter into the tail node, at 2 f0 and the offset."""
    log = bench.simulate(f"tail_noise_{tag}", "channels_limiter_noise.sp", {
        **controls, "VDD": f"{bench.vdd:g}", "INJECT_A": f"{inject_a:.9g}", "F2": f"{f2:.9g}",
        "OFFSET": f"{OFFSET_HZ:g}"})
    values = {match[1]: float(match[2]) for match in
              re.finditer(r"^(hold_\w+|tail_z_\w+) = (\S+)$", log, re.M)}
    for name in ("hold_v", "hold_inject_a", "tail_z_2f0_ohm", "tail_z_offset_ohm"):
        if name not in values:
            raise BenchError(f"the tail noise deck printed no {name}")
    if abs(values["hold_inject_a"] / inject_a - 1) > 1e-3:
        raise BenchError(f"the detector hold reached {1e3 * values['hold_inject_a']:.4f} mA, "
                         f"not {1e3 * inject_a:.4f} mA")
    parts = re.split(r"^tail noise at (twice the carrier|the offset)$", log, flags=re.M)
    if len(parts) != 5:
        raise BenchError("the tail noise deck did not print both noise runs")
    groups = noise_groups(bench.netlist)
    found = {"hold_v": values["hold_v"]}
    for label, text in zip(parts[1::2], parts[2::2]):
        where = "2f0" if label.startswith("twice") else "offset"
        by_group = group_totals(device_totals(read_noise_print(text)), groups.get)
        z = values[f"tail_z_{where}_ohm"]
        found[where] = {group: by_group.get(group, 0.0) / z for group in ("legs", "limiter")}
    print(f"channels: detectors held at {values['hold_v']:.4f} V for {1e3 * inject_a:.4f} mA injected "
          f"(mirror diode {1e6 * values.get('hold_mirror_a', math.nan):.3f} uA); tail node "
          f"{values['tail_z_2f0_ohm']:.2f} ohm at 2 f0 and {values['tail_z_offset_ohm']:.2f} ohm at "
          f"the offset")
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"channels: run me through signoff (signoff sim signoff/pqo.toml channels); "
              f"missing or bad {error}")
        return 2
    print(f"channels: corner {os.environ.get('SIGNOFF_CORNER', '?')}, working in {folder}", flush=True)
    try:
        bench = Bench(folder, header, netlist, vdd, temp_c,
                      keep_raw=os.environ.get("CHANNELS_KEEP_RAW", "") not in ("", "0"))
        ends = band_ends(bench)
        settings = search(bench, ends)
        rows = report_channels(bench, ends, settings)
        phase_noise(bench, ends, rows)
        report_stress(bench)
        report_timing(bench)
    except (BenchError, RawFileError, NoOscillation, NetlistError, ValueError) as error:
        print(f"channels: failed: {error}")
        return 1
    minutes = (time.monotonic() - bench.started) / 60
    print(f"channels: {len(bench.runs)} transient runs and 2 noise runs took {minutes:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
