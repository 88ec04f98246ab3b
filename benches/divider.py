"""Divider bench: division range, top frequency, input load, duty and power"""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo import deck  # noqa: E402
from pqo.divider import (ClockError, division, duty_cycles, duty_range, input_load,  # noqa: E402
                         largest_load, least_resistance, top_frequency)
from pqo.raw import RawFileError, read_raw  # noqa: E402

# Drive
# 0.375 V peak a side is the smallest band-end amplitude, 0.75 V peak differential.
SWEEP_HZ = (0.80e9, 0.90e9, 1.00e9, 1.10e9, 1.20e9, 1.25e9, 1.30e9, 1.35e9)
POWER_HZ = 1.25e9
AMPLITUDE_V = 0.375
INDUCTOR_H = 4e-9
INDUCTOR_OHM = 2.6
FACTOR = 4

# Search above the sweep
# Steps of 0.4 GHz up to 4.15 GHz, then three halvings down to 50 MHz.
SEARCH_STEP_HZ = 0.4e9
SEARCH_STEPS = 7
SEARCH_HALVINGS = 3

# Transient timing
# en_div rises at 1 ns. Division is regular within 8 ns of enable at every CI corner
# (slowest at slow_1p14V_m40C and 0.8 GHz), so the window starts at 15 ns. 36 input cycles
# hold at least 8 whole output periods whatever the phase, and 80 points a cycle place
# the edges within about 0.1 percent of a period.
WINDOW_START_S = 15e-9
WINDOW_CYCLES = 36
POINTS_PER_CYCLE = 80
OFF_STOP_S = 30e-9

# Clock levels as shares of vdd
LOW, HIGH = 0.2, 0.8

# Vectors as saved by the deck
TANK = ("v(tank_p)", "v(tank_n)")
SENSES = ("i(vsense_p)", "i(vsense_n)")
CLOCK = "v(div_clk)"
SUPPLY = "i(vsupply)"


class BenchError(RuntimeError):
    """A simulation failed or a figure cannot be measured."""


@dataclass
class Point:
    freq: float
    exact: bool
    ratio: float
    duties: np.ndarray
    loads: dict
    amplitude: float
    power: float


def tank_resistance(freq):
    """Parallel resistance of one inductor half at freq, R (1 + Q^2)."""
    quality = 2 * np.pi * freq * INDUCTOR_H / INDUCTOR_OHM
    return INDUCTOR_OHM * (1 + quality ** 2)


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def note(text):
    print(f"divider: {text}", flush=True)


@dataclass
class Bench:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    keep_raw: bool

    def simulate(self, name, freq, enable, stop):
        """Run one copy of the deck and return its vectors."""
        raw = f"{name}.raw"
        text = deck.fill((ROOT / "benches" / "divider.sp").read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "ENABLE": enable,
            "AMPLITUDE": f"{AMPLITUDE_V:g}", "FREQ": f"{freq:.9g}",
            "RTANK": f"{tank_resistance(freq):.4g}",
            "TSTEP": f"{1 / (POINTS_PER_CYCLE * freq):.4g}", "STOP": f"{stop:.12g}", "RAW": raw})
        try:
            deck.run(self.folder, name, text)
            run = read_raw(self.folder / raw)
        except (deck.DeckError, RawFileError) as error:
            raise BenchError(f"{name}: {error}") from None
        finally:
            if not self.keep_raw:
                (self.folder / raw).unlink(missing_ok=True)
        missing = [name for name in ("time", *TANK, *SENSES, CLOCK, SUPPLY) if name not in run]
        if missing:
            raise BenchError(f"{name}: the raw file lacks {' '.join(missing)}")
        if run["time"][-1] < stop * (1 - 1e-9):
            raise BenchError(f"{name} stopped at {run['time'][-1] * 1e9:.3f} ns")
        return run

    def average_power(self, run, t_start, t_stop):
        t = run["time"]
        inside = (t >= t_start) & (t <= t_stop)
        current = np.trapezoid(run[SUPPLY][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        return -current * self.vdd

    def point(self, freq, measure_all=True):
        """Drive the cell at freq and measure its output over the settled window."""
        t_stop = WINDOW_START_S + WINDOW_CYCLES / freq
        name = f"f{freq / 1e6:.0f}mhz"
        started = time.monotonic()
        run = self.simulate(name, freq, 1, t_stop)
        t = run["time"]
        t_stop = min(t_stop, t[-1])
        low, high = LOW * self.vdd, HIGH * self.vdd
        try:
            result = division(t, run[CLOCK], freq, FACTOR, WINDOW_START_S, t_stop, low, high)
            duties = np.empty(0)
            loads = {}
            amplitude = power = float("nan")
            if measure_all:
                try:
                    duties = duty_cycles(t, run[CLOCK], WINDOW_START_S, t_stop, low, high)
                except ClockError as reason:
                    note(f"{freq / 1e9:.3f} GHz: no duty cycle ({reason})")
                for node, sense in zip(TANK, SENSES):
                    loads[node] = input_load(t, run[node], run[sense], freq, WINDOW_START_S, t_stop)
                inside = t >= WINDOW_START_S
                amplitude = 0.5 * float(np.ptp(run[TANK[0]][inside] - run[TANK[1]][inside]))
                power = self.average_power(run, WINDOW_START_S, t_stop)
        except ClockError as error:
            raise BenchError(f"{name}: {error}") from None
        note(f"{freq / 1e9:.3f} GHz: {result.edges} rising edges for {result.expected:.2f} expected, "
             f"ratio {result.ratio:.4f}, {'exact' if result.exact else 'MISSED'} "
             f"({time.monotonic() - started:.1f} s)")
        return Point(freq, result.exact, result.ratio, duties, loads, amplitude, power)

    def off_power(self):
        """Supply power and div_clk levels with en_div held low and the tank running."""
        run = self.simulate("off", POWER_HZ, 0, OFF_STOP_S)
        t = run["time"]
        inside = t >= OFF_STOP_S / 2
        clock = run[CLOCK][inside]
        return self.average_power(run, OFF_STOP_S / 2, OFF_STOP_S), float(clock.min()), float(clock.max())


def sweep(bench):
    """The band's frequencies, then the search above them."""
    points = [bench.point(freq) for freq in SWEEP_HZ]
    for point in points:
        sides = ", ".join(f"{node} {1e15 * load.capacitance:.2f} fF {load.resistance / 1e3:.1f} kOhm"
                          for node, load in point.loads.items())
        duty = (f"duty {100 * point.duties.min():.2f} % to {100 * point.duties.max():.2f} %"
                if point.duties.size else "no duty")
        note(f"{point.freq / 1e9:.3f} GHz: tank {point.amplitude:.3f} V peak differential at the "
             f"cell, {sides}, {duty}, {1e3 * point.power:.3f} mW")
    return points


def search(bench, points):
    """Highest exact frequency from 1.35 GHz upward; below it when 1.35 GHz misses."""
    top = points[-1]
    if not top.exact:
        passing = [point.freq for point in points if point.exact]
        note(f"{top.freq / 1e9:.3f} GHz misses, so there is no search above it")
        return max(passing, default=0.0)
    found, bounded = top_frequency(lambda freq: bench.point(freq, measure_all=False).exact,
                                   top.freq, SEARCH_STEP_HZ, SEARCH_STEPS, SEARCH_HALVINGS)
    if not bounded:
        note(f"the cell still divides at {found / 1e9:.3f} GHz, the top of the search, "
             "so fmax_ghz is a lower bound")
    return found


def report(points, fmax, off):
    misses = [point.freq for point in points if not point.exact]
    figure("ratio_misses", len(misses), 0)
    if misses:
        note("missed at " + ", ".join(f"{freq / 1e9:.2f} GHz" for freq in misses))
    figure("fmax_ghz", fmax / 1e9)

    # Input load, larger side at any frequency
    loads = {(point.freq, node): load for point in points for node, load in point.loads.items()}
    (freq, node), load = largest_load(loads)
    figure("load_ff", 1e15 * load.capacitance, 2)
    note(f"load_ff is {node[2:-1]} at {freq / 1e9:.2f} GHz")
    (freq, node), load = least_resistance(loads)
    figure("load_kohm", load.resistance / 1e3, 2)
    note(f"load_kohm, the lowest parallel resistance, is {node[2:-1]} at {freq / 1e9:.2f} GHz")

    # Duty over every whole period of the sweep
    # A sweep point without a whole period has no duty, so the range is printed as 0 to 100
    # percent and both duty rows fail.
    dead = [point.freq for point in points if not point.duties.size]
    if dead:
        note("no whole div_clk period at " + ", ".join(f"{freq / 1e9:.2f} GHz" for freq in dead))
        figure("duty_pct_min", 0.0, 2)
        figure("duty_pct_max", 100.0, 2)
    else:
        (low_freq, low), (high_freq, high) = duty_range({point.freq: point.duties for point in points})
        figure("duty_pct_min", 100 * low, 2)
        figure("duty_pct_max", 100 * high, 2)
        note(f"lowest duty at {low_freq / 1e9:.2f} GHz, highest at {high_freq / 1e9:.2f} GHz")

    # Power
    power = next(point.power for point in points if point.freq == POWER_HZ)
    figure("power_mw", 1e3 * power)
    off_power, clock_low, clock_high = off
    figure("off_power_uw", 1e6 * off_power, 4)
    figure("off_clk_max_v", clock_high, 4)
    note(f"with en_div low div_clk stays between {clock_low:.4f} V and {clock_high:.4f} V")


def main():
    started = time.monotonic()
    try:
        signoff = deck.signoff_run()
    except deck.DeckError as error:
        print(f"divider: {error}; run this bench through signoff (signoff sim signoff/pqo.toml divider)")
        return 2
    try:
        bench = Bench(signoff.folder, signoff.header, signoff.netlist, signoff.vdd,
                      keep_raw=os.environ.get("DIVIDER_KEEP_RAW", "") not in ("", "0"))
        note(f"corner {signoff.corner}, vdd {signoff.vdd:.3f} V, working in {signoff.folder}")

        # Run the sweep, the search and the disabled cell
        points = sweep(bench)
        fmax = search(bench, points)
        off = bench.off_power()
        report(points, fmax, off)
    except (BenchError, ClockError, OSError) as error:
        print(f"divider: failed: {error}", flush=True)
        return 1

    # Report the run time
    wall, cpu = deck.run_time(started)
    figure("run_seconds", wall, 1)
    figure("cpu_seconds", cpu, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
