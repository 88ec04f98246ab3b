#!/usr/bin/env python3
"""PassiveQuadOsc bandsel: the band-select search on the whole circuit, both channels in one run"""

import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pqo import deck  # noqa: E402
from pqo.bandsel import (BandselError, level_at, mean_power, reach_margin, target_count,  # noqa: E402
                         windows)
from pqo.raw import RawFileError, read_raw, vector  # noqa: E402
from pqo.sinefit import fit_sine  # noqa: E402

# Reference clock and window (8 cycles at 40 MHz)
REF_HZ = 40e6
WINDOW = 0
WINDOW_CYCLES = 8 << WINDOW

# Schedule in reference cycles, all changes on the falling edge of clk_ref
FIRST_START = 4
SEARCH = 60
DWELL = 5
RETURN = 3
FIT_NS = 50.0
RESET_NS = 37.5

VTUNE_MID = 0.6
VTUNE_LOW = 0.15
VTUNE_HIGH = 1.05

# Channels in the order they are searched: (name, channel pin, frequency)
CHANNELS = [("978", 0, 978e6), ("1090", 1, 1090e6)]

# Logic input pin and wire on div_clk, as on the divider bench: pin A of sg13g2_buf_1 (2.26 fF in
# the kit's typical Liberty) and 40 fF of wire
DIV_CLK_LOAD = "42.26f"


class BenchError(RuntimeError):
    """A simulation failed or a figure cannot be measured."""


@dataclass
class Search:
    name: str
    channel: int
    freq: float
    target: int
    start_ns: float

    @property
    def check_ns(self):
        return self.start_ns + SEARCH * period_ns() - 5.0

    @property
    def low_ns(self):
        return self.start_ns + SEARCH * period_ns()

    @property
    def high_ns(self):
        return self.low_ns + DWELL * period_ns()

    @property
    def back_ns(self):
        return self.high_ns + DWELL * period_ns()


def period_ns():
    return 1e9 / REF_HZ


def schedule():
    """Both searches, each followed by its two tuning ends."""
    searches = []
    start = (FIRST_START + 0.5) * period_ns()
    for name, channel, freq in CHANNELS:
        searches.append(Search(name, channel, freq, target_count(freq, REF_HZ, WINDOW_CYCLES), start))
        start += (SEARCH + 2 * DWELL + RETURN) * period_ns()
    return searches


def pwl(points):
    return " ".join(f"{t:.4f}n {v}" for t, v in points)


def step_points(initial, changes, edge=0.1):
    """PWL points of a level that steps to new values at given times (ns)."""
    points = [(0.0, initial)]
    level = initial
    for at, value in changes:
        points += [(at, level), (at + edge, value)]
        level = value
    return points


def deck_fields(searches, vdd_expr="{vdd}"):
    stop = searches[-1].back_ns + 1.0
    vtune = [(0.0, VTUNE_MID)]
    start_changes = []
    channel_changes = []
    target_changes = []
    for index, search in enumerate(searches):
        vtune += [(search.low_ns, VTUNE_MID), (search.low_ns + 1, VTUNE_LOW),
                  (search.high_ns, VTUNE_LOW), (search.high_ns + 1, VTUNE_HIGH),
                  (search.back_ns, VTUNE_HIGH), (search.back_ns + 1, VTUNE_MID)]
        start_changes += [(search.start_ns, vdd_expr), (search.start_ns + 2 * period_ns(), 0)]
        if index > 0:
            previous = searches[index - 1]
            channel_changes.append((previous.back_ns, vdd_expr if search.channel else 0))
            target_changes.append((previous.back_ns, search.target))

    # Target bits follow the channel
    first = searches[0]
    sources = []
    for bit in range(16):
        changes = [(at, vdd_expr if (value >> bit) & 1 else 0) for at, value in target_changes]
        level = vdd_expr if (first.target >> bit) & 1 else 0
        sources.append(f"Vtarget{bit} target{bit} 0 pwl({pwl(step_points(level, changes))})")

    # Vector order: the first net is the top bit
    nets = (["div_clk"] + [f"target{bit}" for bit in reversed(range(16))]
            + ["logic_low"] * 3 + ["channel", "start", "rst_n", "clk_ref"])
    digital_in = [f"logic_in{bit}" for bit in reversed(range(24))]
    digital_out = [f"logic_out{bit}" for bit in reversed(range(5))]
    return {
        "VTUNE_PWL": pwl(vtune),
        "REF_HIGH": f"{period_ns() / 2 - 0.1:.4f}n",
        "REF_PERIOD": f"{period_ns():.4f}n",
        "RESET_END": f"{RESET_NS}n",
        "RESET_RISE": f"{RESET_NS + 0.1}n",
        "START_PWL": pwl(step_points(0, start_changes)),
        "CHANNEL_PWL": pwl(step_points(vdd_expr if first.channel else 0, channel_changes)),
        "TARGET_SOURCES": "\n".join(sources),
        "LOGIC_INPUTS": " ".join(nets),
        "DIGITAL_INPUTS": " ".join(digital_in),
        "DIGITAL_OUTPUTS": " ".join(digital_out),
        "STOP": f"{stop:.4f}n",
    }


def frequency(t, diff, start_ns, stop_ns, guess):
    try:
        fit = fit_sine(t, diff, freq_guess=guess, floor=0.05, min_cycles=20,
                       t_start=start_ns * 1e-9, t_stop=stop_ns * 1e-9)
    except ValueError as error:
        raise BenchError(f"no tone from {start_ns:.1f} ns to {stop_ns:.1f} ns ({error})") from None
    return fit.freq


def figure(name, value, digits=3):
    if isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.{digits}f}", flush=True)


def note(text):
    print(f"bandsel: {text}", flush=True)


def compile_logic(folder):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on PATH")
    sources = [ROOT / "benches" / "bandsel_cosim.sv", ROOT / "rtl" / "pqo_bandsel.sv"]
    done = subprocess.run([iverilog, "-g2012", "-o", "bandsel.vvp"] + [str(s) for s in sources],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")


def measure(run, output, searches, vdd):
    t = vector(run, "time")
    diff = vector(run, "v(tank_p)") - vector(run, "v(tank_n)")
    reported = windows(output)

    margins = {}
    count_errors = []
    powers = []
    for search in searches:
        tag = f"ch{search.name}"

        # Logic outputs and the boost level after the search
        states = {name: level_at(t, vector(run, f"v({name})"), search.check_ns * 1e-9, vdd)
                  for name in ("done", "fault", "busy", "b1", "b0", "boost")}
        for name in ("done", "fault", "busy", "boost"):
            figure(f"{tag}_{name}", states[name])
        figure(f"{tag}_band", 2 * states["b1"] + states["b0"])
        figure(f"{tag}_target", search.target)

        # Each window's count beside the tank frequency over its enable
        ours = [w for w in reported if search.start_ns < w.start_ns < search.low_ns]
        if len(ours) != 4:
            raise BenchError(f"{len(ours)} windows fall inside the {search.name} MHz search, not 4")
        for window in ours:
            if window.target != search.target:
                raise BenchError(f"the logic saw target {window.target} in the {search.name} MHz search")
            freq = frequency(t, diff, window.start_ns, window.stop_ns, search.freq)
            expected = freq / 4 * (window.stop_ns - window.start_ns) * 1e-9
            count_errors.append(window.count - expected)
            word = f"{tag}_word{window.word}"
            figure(f"{word}_count", window.count)
            figure(f"{word}_count_expected", expected, 2)
            figure(f"{word}_freq_mhz", freq / 1e6)

        # Tuning ends in the chosen word
        low = frequency(t, diff, search.high_ns - FIT_NS, search.high_ns, search.freq)
        high = frequency(t, diff, search.back_ns - FIT_NS, search.back_ns, search.freq)
        margin = reach_margin(search.freq, low, high) / 1e6
        figure(f"{tag}_vlo_mhz", low / 1e6)
        figure(f"{tag}_vhi_mhz", high / 1e6)
        figure(f"{tag}_reach_margin_mhz", margin)
        if not states["done"] or states["fault"] or states["busy"]:
            note(f"the {search.name} MHz search had not ended with a band word by "
                 f"{search.check_ns:.1f} ns, so its margin counts as minus the channel")
            margin = -search.freq / 1e6
        margins[search.name] = margin

        # Supply power of pqo_top and the divider over the search
        span = ((search.start_ns + 50) * 1e-9, search.check_ns * 1e-9)
        total = mean_power(t, -vector(run, "i(vsupply)"), vdd, *span)
        divider = mean_power(t, vector(run, "i(vdivider_meter)"), vdd, *span)
        figure(f"{tag}_divider_power_mw", divider * 1e3)
        figure(f"{tag}_analog_power_mw", total * 1e3)
        powers.append(total)

    worst = min(margins, key=margins.get)
    figure("count_error_max", float(np.max(np.abs(count_errors))), 2)
    figure("analog_power_mw", max(powers) * 1e3)
    figure("reach_margin_mhz", margins[worst])
    note(f"reach_margin_mhz is the {worst} MHz channel")


def main():
    started = time.monotonic()
    try:
        signoff = deck.signoff_run()
    except deck.DeckError as error:
        print(f"bandsel: {error}; run this bench through signoff (signoff sim signoff/pqo.toml bandsel)")
        return 2
    folder = signoff.folder
    try:
        note(f"corner {signoff.corner}, working in {folder}")
        compile_logic(folder)
        searches = schedule()
        fields = {"HEADER": signoff.header, "NETLIST": signoff.netlist, "ROOT": ROOT,
                  "DIV_CLK_LOAD": DIV_CLK_LOAD, **deck_fields(searches)}
        text = deck.fill((ROOT / "benches" / "bandsel.sp").read_text(), fields)
        note(f"running {searches[-1].back_ns:.0f} ns of the whole circuit")
        output = deck.run(folder, "bandsel", text)
        run = read_raw(folder / "bandsel.raw")
        measure(run, output, searches, signoff.vdd)
        if os.environ.get("BANDSEL_KEEP_RAW", "") in ("", "0"):
            (folder / "bandsel.raw").unlink(missing_ok=True)
    except (BenchError, BandselError, deck.DeckError, RawFileError, OSError) as error:
        print(f"bandsel: failed: {error}", flush=True)
        return 1
    note(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
