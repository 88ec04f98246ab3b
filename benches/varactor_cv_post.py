"""Varactor C(V) figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.raw import RawFileError, read_raw
from pqo.sinefit import NoOscillation, fit_pair, fit_sine, phase_difference_deg

SMALL_POINTS = 10
TUNING_ENDS = 2
AMPLITUDES = 5
X_SWING_V = 0.5
TANK_SWING_V = 0.5
NEEDED_SPAN_PF = 1.06


def tag(volts):
    return f"{volts:.2f}".replace(".", "p")


def current(plot):
    for name in ("i(vtank_p)", "vtank_p#branch"):
        if name in plot:
            return -plot[name]
    raise RawFileError("no current of vtank_p in the raw file")


def small_signal(path):
    """Capacitance per side against vtune from the single-point AC runs."""
    points = []
    for index in range(SMALL_POINTS):
        bias = read_raw(path, plot=2 * index)
        ac = read_raw(path, plot=2 * index + 1)
        omega = 2 * np.pi * float(np.real(ac["frequency"][0]))
        admittance = current(ac)[0] / ac["v(tank_p)"][0]
        capacitance = admittance.imag / omega
        points.append((float(bias["v(vtune)"][0]), float(bias["v(x_p)"][0]), capacitance))
        print(f"varactor_cv: vtune {points[-1][0]:.3f} V, X {points[-1][1]:.4f} V, "
              f"small-signal {1e12 * capacitance:.4f} pF")
    return points


def large_signal(path):
    """Effective capacitance of the fundamental for each driven run."""
    runs = []
    for index in range(TUNING_ENDS * AMPLITUDES):
        plot = read_raw(path, plot=index)
        t = plot["time"]
        tank, drive = fit_pair(t, plot["v(tank_p)"], current(plot), floor=1e-4)
        node_x = fit_sine(t, plot["v(x_p)"], freq_guess=tank.freq, floor=1e-3)
        omega = 2 * np.pi * tank.freq
        angle = np.radians(phase_difference_deg(drive, tank))
        capacitance = drive.amplitude * np.sin(angle) / (omega * tank.amplitude)
        runs.append((float(np.mean(plot["v(vtune)"])), tank.amplitude, node_x.amplitude,
                     node_x.offset, capacitance))
        print(f"varactor_cv: vtune {runs[-1][0]:.3f} V, tank {tank.amplitude:.3f} V, "
              f"X {node_x.amplitude:.3f} V about {node_x.offset:.4f} V, "
              f"effective {1e12 * capacitance:.4f} pF")
    return runs


def at_amplitude(runs, column, target):
    """Interpolate the effective capacitance at one amplitude of tank or X."""
    amplitudes = np.array([run[column] for run in runs])
    values = np.array([run[4] for run in runs])
    if np.any(np.diff(amplitudes) <= 0):
        raise NoOscillation("amplitudes do not rise through the runs")
    if not amplitudes[0] <= target <= amplitudes[-1]:
        raise NoOscillation(f"{target} V lies outside the driven range "
                            f"{amplitudes[0]:.3f} V to {amplitudes[-1]:.3f} V")
    return float(np.interp(target, amplitudes, values))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        # Sweep small-signal capacitance
        points = small_signal(os.path.join(folder, "varactor_ac.raw"))
        for vtune, _, capacitance in points:
            print(f"c_small_{tag(vtune)}_pf = {1e12 * capacitance:.4f}")
        print(f"span_small_pf = {1e12 * (points[0][2] - points[-1][2]):.4f}")

        # Interpolate large-signal capacitance at each tuning end
        runs = large_signal(os.path.join(folder, "varactor_tran.raw"))
        ends = [runs[k * AMPLITUDES:(k + 1) * AMPLITUDES] for k in range(TUNING_ENDS)]
        at_x = [at_amplitude(end, 2, X_SWING_V) for end in ends]
        at_tank = [at_amplitude(end, 1, TANK_SWING_V) for end in ends]
    except (RawFileError, NoOscillation, KeyError) as reason:
        print("varactor_cv: cannot measure,", reason)
        return 1

    # Report span against the frequency plan
    for end, capacitance in zip(ends, at_x):
        print(f"c_large_{tag(end[0][0])}_pf = {1e12 * capacitance:.4f}")
    span = at_x[0] - at_x[-1]
    print(f"span_large_pf = {1e12 * span:.4f}")
    print(f"span_large_margin_pf = {1e12 * span - NEEDED_SPAN_PF:.4f}")
    print(f"span_large_tank_0p5_pf = {1e12 * (at_tank[0] - at_tank[-1]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
