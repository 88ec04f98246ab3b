"""Loops bench: phase margin of the helper follower and the amplitude limiter"""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo import deck  # noqa: E402
from pqo.loopgain import (LoopGain, LoopGainError, NoCrossover, double_injection,  # noqa: E402
                          envelope_tones, injection_loop_gain, least_margin, read_injection)
from pqo.netlist import NetlistError, is_flat, move_terminal, probe  # noqa: E402
from pqo.raw import RawFileError, read_raw, vector  # noqa: E402
from pqo.sinefit import NoOscillation, fit_sine  # noqa: E402

# Helper loop, AC from 10 kHz to 10 GHz
AC_POINTS = 20
AC_START, AC_STOP = 1e4, 1e10
HELPER_BOOSTS = (0, 1)

# Limiter settings: band word, boost, vtune
# The top of band word 0 with boost high is where the limiter takes the most current. Both
# channels run with boost high. The channel settings are those that the channels bench found
# on the extracted circuit with the resistor-string threshold and the tail-gate filter
# (signoff sim signoff/pqo.toml channels, one corner a run, 2026-12-24). A corner missing here
# stops the bench.
BAND0_TOP = (0, 1, 1.05)
CHANNEL_SETTINGS = {
    "typ_1p20V_27C": {978: (2, 1, 0.5719), 1090: (0, 1, 0.5557)},
    "slow_1p14V_m40C": {978: (2, 1, 0.5656), 1090: (0, 1, 0.5152)},
    "fast_1p26V_m40C": {978: (3, 1, 0.6849), 1090: (1, 1, 0.7142)},
    "slow_1p14V_85C": {978: (2, 1, 0.6226), 1090: (0, 1, 0.5682)},
}


@dataclass(frozen=True)
class Tones:
    """Odd multiples of base_hz, fitted over one period of base_hz."""

    name: str
    base_hz: float
    multiples: tuple

    @property
    def freqs(self):
        return np.array(self.multiples, dtype=float) * self.base_hz

    @property
    def window_s(self):
        return 1.0 / self.base_hz


# Tone sets
# Odd multiples of the base keep every second-order product (sums and differences) off the
# tones. The standard set runs first. A setting whose |T| stays below 1 over it runs again
# with the low set, one whose |T| stays above 1 with the high set.
STANDARD = Tones("standard", 5e6, (1, 3, 7, 13, 19, 29, 39))
LOW = Tones("low", 1e6, (1, 3, 7, 13, 35, 65))
HIGH = Tones("high", 10e6, (1, 3, 7, 13, 19, 27, 35))
TONE_A = 0.15e-6
ENVELOPE_LIMIT = 0.02

# A setting whose |T| stays below 1 over both sets is reported as having no crossover only
# while its phase at the lowest tone lies within this much of 0; otherwise the bench stops.
FLAT_PHASE_DEG = 30.0

# Transient timing
# The tank starts from a step held by .ic and reaches its amplitude within about 40 ns; the
# window starts at 50 ns, and the fit carries an exponential term for the slower settling of
# node X. A 10 ps step gives loop gains within 0.05 dB and 0.1 deg of a 5 ps step (typical,
# extracted) in about three quarters of the time.
LEAD_S = 50e-9
TSTEP = "10p"
STEP_V = 0.04
FLOOR_V = 0.05

# Terminals moved in the netlist copies: subcircuit, model, nets that find the device,
# terminal, new net. Flat names are those of the extraction (xvco_xbias_ for pqo_bias nets).
HELPER_SOURCE = {
    False: ("pqo_bias", "sg13_lv_nmos", {1: "vdd", 2: "iref", 3: "nbias"}, 3, "helper_source"),
    True: ("pqo_top", "sg13_lv_nmos", {1: "vdd", 2: "iref", 3: "nbias"}, 3,
           "xvco_xbias_helper_source"),
}
DETECTORS = {
    False: [("pqo_bias", "sg13_lv_nmos", {1: "lim_det", 2: f"lim_gate_{side}"}, 1, f"lim_sense_{side}")
            for side in "pn"],
    True: [("pqo_top", "sg13_lv_nmos", {1: "xvco_xbias_lim_det", 2: f"xvco_xbias_lim_gate_{side}"}, 1,
            f"xvco_xbias_lim_sense_{side}") for side in "pn"],
}

# Vectors as saved by the decks
NBIAS = "v(xdut.nbias)"
HELPER = "v(xdut.xvco.xbias.helper_source)"
SENSES = ("i(vsense_p)", "i(vsense_n)")
INJECTED = "i(vtone)"


class BenchError(RuntimeError):
    """A simulation failed or a figure cannot be measured."""


@dataclass
class Bench:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    keep_raw: bool
    flat: bool = False
    helper_netlist: Path = None
    limiter_netlist: Path = None

    def __post_init__(self):
        text = self.netlist.read_text(errors="replace")
        self.flat = is_flat(text)
        self.helper_netlist = self.copy(text, "loops_helper_netlist.spice", [HELPER_SOURCE[self.flat]])
        self.limiter_netlist = self.copy(text, "loops_limiter_netlist.spice", DETECTORS[self.flat])

    def copy(self, text, name, moves):
        """Write a copy of the netlist with device terminals moved to new nets."""
        for subckt, model, nets, position, net in moves:
            text = move_terminal(text, subckt, model, nets, position, net)
        path = self.folder / name
        path.write_text(f"* {self.netlist} with terminals moved for the loops bench\n" + text)
        return path

    def simulate(self, name, template, netlist, fields):
        """Write a deck from a template, run ngspice in batch mode and return its output."""
        text = (ROOT / "benches" / template).read_text()
        fields = {"HEADER": self.header, "NETLIST": netlist, "ROOT": ROOT, **fields}
        started = time.monotonic()
        try:
            output = deck.run(self.folder, name, probe(deck.fill(text, fields), {}, self.flat))
        except deck.DeckError as error:
            raise BenchError(str(error)) from None
        note(f"{name} took {time.monotonic() - started:.1f} s")
        return output

    def read(self, name):
        try:
            return read_raw(self.folder / name)
        except RawFileError as error:
            raise BenchError(f"{name} is not usable ({error})") from None

    def drop(self, *names):
        if not self.keep_raw:
            for name in names:
                (self.folder / name).unlink(missing_ok=True)


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def note(text):
    print(f"loops: {text}", flush=True)


# Helper-follower loop

def helper_loop(bench, boost):
    """AC loop gain of the helper follower at nbias, by double injection."""
    tag = f"helper_boost{boost}"
    voltage, current = f"{tag}_voltage.raw", f"{tag}_current.raw"
    log = bench.simulate(tag, "loops_helper.sp", bench.helper_netlist, {
        "BOOST": boost, "POINTS": AC_POINTS, "START": f"{AC_START:g}", "STOP": f"{AC_STOP:g}",
        "RAW_VOLTAGE": voltage, "RAW_CURRENT": current})
    (nbias_v, iref_v, helper_a), = deck.records(log, "helper_dc", 3)
    first, second = bench.read(voltage), bench.read(current)
    bench.drop(voltage, current)

    # Combine the two runs
    freq = np.real(first["frequency"])
    if not np.array_equal(freq, np.real(second["frequency"])):
        raise BenchError(f"{tag}: the voltage and current runs have different frequencies")
    try:
        # Vprobe's current flows from nbias into the helper's source, out of the node
        i_return = -vector(second, "i(vprobe)")
        gain = LoopGain(freq, double_injection(vector(first, NBIAS), vector(first, HELPER),
                                               1 + i_return, i_return))
        margin = gain.margin()
    except (LoopGainError, RawFileError) as error:
        raise BenchError(f"{tag}: {error}") from None

    # Print the loop gain by decades
    note(f"helper loop, boost {boost}: nbias {nbias_v:.4f} V, iref {iref_v:.4f} V, "
         f"helper source current {1e6 * helper_a:.1f} uA")
    level, phase = gain.magnitude_db, gain.phase_deg
    for decade in np.arange(np.ceil(np.log10(freq[0])), np.floor(np.log10(freq[-1])) + 1):
        k = int(np.argmin(np.abs(np.log10(freq) - decade)))
        note(f"helper loop, boost {boost}, {freq[k] / 1e6:g} MHz: |T| {level[k]:+.2f} dB, "
             f"phase {phase[k]:+.1f} deg")
    figure(f"{tag}_dc_gain_db", level[0], 2)
    figure(f"{tag}_crossover_mhz", margin.crossover_hz / 1e6)
    figure(f"{tag}_phase_margin_deg", margin.phase_margin_deg, 2)
    return margin


# Amplitude limiter loop

def tone_lines(tones):
    return "\n".join(f"Itone{k} 0 tone sin(0 {TONE_A:g} {freq:.9g})"
                     for k, freq in zip(tones.multiples, tones.freqs))


def limiter_run(bench, tag, setting, tones):
    """One transient with tones into lim_det, read into the loop gain at each tone."""
    word, boost, vtune = setting
    name = f"limiter_{tag}_{tones.name}"
    raw = f"{name}.raw"
    t_start = LEAD_S
    t_stop = LEAD_S + tones.window_s
    bench.simulate(name, "loops_limiter.sp", bench.limiter_netlist, {
        "VTUNE": f"{vtune:g}", "BAND1": (word >> 1) & 1, "BAND0": word & 1, "BOOST": boost,
        "TONES": tone_lines(tones), "STEP": f"{STEP_V:g}", "TSTEP": TSTEP,
        "STOP": f"{t_stop * 1e9:g}n", "RAW": raw})

    # Read the run
    try:
        time_s, injected, returned, tank_p, tank_n = read_injection(
            bench.folder / raw, INJECTED, SENSES, ("v(tank_p)", "v(tank_n)"))
    except RawFileError as error:
        raise BenchError(f"{name} is not usable ({error})") from None
    bench.drop(raw)
    tank = tank_p - tank_n
    if time_s[-1] < t_stop * (1 - 1e-9):
        raise BenchError(f"{name} stopped at {time_s[-1] * 1e9:.3f} ns")
    try:
        carrier = fit_sine(time_s, tank, floor=FLOOR_V, t_start=t_start, t_stop=t_stop)
    except NoOscillation as reason:
        raise BenchError(f"{name}: the tank does not oscillate ({reason})") from None

    # Fit the loop gain and the tank's move
    try:
        gain = injection_loop_gain(time_s, injected, returned, tones.freqs, t_start, t_stop,
                                   carrier_hz=carrier.freq)
        amplitude, move = envelope_tones(time_s, tank, tones.freqs, t_start, t_stop, carrier.freq)
    except LoopGainError as error:
        raise BenchError(f"{name}: {error}") from None
    inside = (time_s >= t_start) & (time_s <= t_stop)
    detectors = -np.trapezoid(returned[inside], time_s[inside]) / (time_s[inside][-1] - time_s[inside][0])
    note(f"limiter loop, {tag}, {tones.name} tones: band {word} boost {boost} vtune {vtune:.4f} V, "
         f"tank {carrier.freq / 1e6:.2f} MHz {1e3 * amplitude:.1f} mV, detectors {1e6 * detectors:.2f} uA, "
         f"the tones move the tank by at most {100 * move / amplitude:.2f} %")
    for freq, level, phase in zip(gain.freq, gain.magnitude_db, gain.phase_deg):
        note(f"limiter loop, {tag}, {freq / 1e6:g} MHz: |T| {level:+.2f} dB, phase {phase:+.1f} deg")
    if move >= ENVELOPE_LIMIT * amplitude:
        raise BenchError(f"{name}: the tones move the tank by {100 * move / amplitude:.2f} %, "
                         f"not below {100 * ENVELOPE_LIMIT:.0f} %")
    return gain, move / amplitude


def limiter_loop(bench, tag, setting):
    """Crossover and margin of the limiter at one setting, with other tones where needed.

    Returns None for a setting whose |T| stays below 1 over both tone sets with its phase near
    0 at the lowest tone, which has no crossover to bound the least margin.
    """
    gain, move = limiter_run(bench, tag, setting, STANDARD)
    try:
        margin = gain.margin()
    except NoCrossover as undecided:
        tones = HIGH if undecided.above else LOW
        note(f"limiter loop, {tag}: {undecided}; running again with the {tones.name} tones, "
             f"{tones.freqs[0] / 1e6:g} MHz to {tones.freqs[-1] / 1e6:g} MHz")
        first, first_move = gain, move
        gain, move = limiter_run(bench, tag, setting, tones)
        move = max(move, first_move)
        try:
            margin = gain.margin()
        except NoCrossover as still:
            if still.above or abs(gain.phase_deg[0]) > FLAT_PHASE_DEG:
                raise BenchError(f"limiter loop, {tag}: {still}") from None
            return below_unity(tag, first, gain, move)
        except LoopGainError as error:
            raise BenchError(f"limiter loop, {tag}: {error}") from None
    except LoopGainError as error:
        raise BenchError(f"limiter loop, {tag}: {error}") from None
    figure(f"limiter_{tag}_crossover_mhz", margin.crossover_hz / 1e6)
    figure(f"limiter_{tag}_phase_margin_deg", margin.phase_margin_deg, 2)
    figure(f"limiter_{tag}_tank_move_pct", 100 * move, 2)
    return margin


def below_unity(tag, standard, low, move):
    """Report a setting whose |T| stays below 1 from the lowest tone up."""
    peak = max(standard.magnitude_db.max(), low.magnitude_db.max())
    note(f"limiter loop, {tag}: |T| stays below 1 from {low.freq[0] / 1e6:g} MHz to "
         f"{standard.freq[-1] / 1e6:g} MHz, at most {peak:+.2f} dB, with a phase of "
         f"{low.phase_deg[0]:+.1f} deg at {low.freq[0] / 1e6:g} MHz. It has no crossover over the "
         f"tones and is left out of phase_margin_deg; below {low.freq[0] / 1e6:g} MHz nothing is "
         "measured")
    figure(f"limiter_{tag}_crossings", 0, 0)
    figure(f"limiter_{tag}_peak_gain_db", peak, 2)
    figure(f"limiter_{tag}_tank_move_pct", 100 * move, 2)
    return None


def main():
    started = time.monotonic()
    try:
        signoff = deck.signoff_run()
    except deck.DeckError as error:
        print(f"loops: {error}; run this bench through signoff (signoff sim signoff/pqo.toml loops)")
        return 2
    folder, corner = signoff.folder, signoff.corner
    try:
        if corner not in CHANNEL_SETTINGS:
            raise BenchError(f"no channel settings are listed for corner {corner}")
        bench = Bench(folder, signoff.header, signoff.netlist, corner,
                      keep_raw=os.environ.get("LOOPS_KEEP_RAW", "") not in ("", "0"))
        note(f"corner {corner}, {'extracted (flat)' if bench.flat else 'schematic'} pqo_top, "
             f"working in {folder}")

        # Run both loops at every setting
        margins = {}
        for boost in HELPER_BOOSTS:
            margins[f"helper loop at boost {boost}"] = helper_loop(bench, boost)
        settings = {"band0_top": BAND0_TOP}
        for channel, setting in CHANNEL_SETTINGS[corner].items():
            settings[f"ch{channel}"] = setting
        for tag, setting in settings.items():
            word, boost, vtune = setting
            margin = limiter_loop(bench, tag, setting)
            if margin is not None:
                margins[f"limiter loop at {tag} (band {word}, boost {boost}, vtune {vtune:.4f} V)"] = margin

        # Pick the least margin
        which, least = least_margin(margins)
        figure("phase_margin_deg", least.phase_margin_deg, 2)
        note(f"phase_margin_deg is the {which}, crossover {least.crossover_hz / 1e6:.2f} MHz")
    except (BenchError, LoopGainError, NetlistError, OSError) as error:
        print(f"loops: failed: {error}", flush=True)
        return 1

    # Report the run time
    wall, cpu = deck.run_time(started)
    figure("run_seconds", wall, 1)
    figure("cpu_seconds", cpu, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
