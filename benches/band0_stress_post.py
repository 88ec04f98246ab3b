"""Band word 0 stress figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.raw import RawFileError, read_raw
from pqo.sinefit import NoOscillation, fit_sine

ENABLE_S = 5e-9
WINDOW_S = 50e-9
FLOOR_V = 0.05
CORE = "xdut.xvco.xcore."


def peaks(run, keep):
    """Peak device voltages over the samples selected by keep."""
    v = {name: run[f"v({node})"][keep] for name, node in (
        ("tank_p", "tank_p"), ("tank_n", "tank_n"), ("vdd", "vdd"), ("vtune", "vtune"),
        ("b0", "b0"), ("b1", "b1"), ("out_p", "xdut.out_p"), ("out_n", "xdut.out_n"),
        ("tail", "xdut.xvco.tail"), ("x_p", CORE + "x_p"), ("x_n", CORE + "x_n"),
        ("s0_p", CORE + "s0_p"), ("s0_n", CORE + "s0_n"),
        ("s1_p", CORE + "s1_p"), ("s1_n", CORE + "s1_n"))}
    sides = (("p", "n"), ("n", "p"))
    switches = ((v["b0"], v["s0_p"], v["s0_n"]), (v["b1"], v["s1_p"], v["s1_n"]))
    return {
        "tank_peak_mv": 1e3 * np.max(np.abs(v["tank_p"] - v["tank_n"])),
        "tank_node_max_v": max(np.max(v["tank_p"]), np.max(v["tank_n"])),
        "pair_vgs_max_v": max(np.max(v[f"tank_{gate}"] - v["tail"]) for _, gate in sides),
        "pair_vds_max_v": max(np.max(v[f"tank_{drain}"] - v["tail"]) for drain, _ in sides),
        "pair_vgd_max_v": max(np.max(np.abs(v[f"tank_{gate}"] - v[f"tank_{drain}"]))
                              for drain, gate in sides),
        "follower_vgs_max_v": max(np.max(v[f"tank_{side}"] - v[f"out_{side}"]) for side, _ in sides),
        "follower_vds_max_v": max(np.max(v["vdd"] - v[f"out_{side}"]) for side, _ in sides),
        "follower_vgd_max_v": max(np.max(np.abs(v[f"tank_{side}"] - v["vdd"])) for side, _ in sides),
        "follower_out_min_v": min(np.min(v[f"out_{side}"]) for side, _ in sides),
        "x_max_v": max(np.max(v["x_p"]), np.max(v["x_n"])),
        "x_min_v": min(np.min(v["x_p"]), np.min(v["x_n"])),
        "varactor_vgs_max_v": max(np.max(np.abs(v[f"x_{side}"] - v["vtune"])) for side, _ in sides),
        "switch_oxide_max_v": max(np.max(np.abs(gate - node))
                                  for gate, drain, source in switches for node in (drain, source)),
        "switch_vds_max_v": max(np.max(np.abs(drain - source)) for _, drain, source in switches),
        "switch_junction_min_v": min(min(np.min(drain), np.min(source))
                                     for _, drain, source in switches),
    }


def main():
    # Read waveforms
    try:
        run = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "band0_stress.raw"))
        t = run["time"]
        tank = run["v(tank_p)"] - run["v(tank_n)"]
        stop = t[-1]
        print("band0_stress: read", len(t), "points")

        # Fit final amplitude and frequency
        fit = fit_sine(t, tank, floor=FLOOR_V, t_start=stop - WINDOW_S)
        after = peaks(run, t > ENABLE_S)
        settled = peaks(run, t > stop - WINDOW_S)
    except (RawFileError, NoOscillation, KeyError) as reason:
        print("band0_stress: cannot measure,", reason)
        return 1
    print(f"osc_amp_mv = {1e3 * fit.amplitude:.3f}")
    print(f"freq_mhz = {fit.freq / 1e6:.4f}")

    # Report peaks after enable and in the settled window
    for name, value in after.items():
        print(f"{name} = {value:.4f}")
    for name, value in settled.items():
        print(f"settled_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
