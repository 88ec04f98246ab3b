"""Datasheet plots from make curves"""

import csv
import sys
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pqo.raw import read_raw  # noqa: E402
from pqo.sinefit import fit_sine  # noqa: E402

SPEC_CORNERS = ("typ_1p20V_27C", "slow_1p14V_85C", "slow_1p14V_m40C", "fast_1p26V_m40C")
SUPPLIES = (1.14, 1.20, 1.26)
TEMPERATURES = (-40, 27, 85)
CHANNELS_MHZ = (978, 1090)
WORD_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
CORNER_STYLES = ("-", "--", ":", "-.")


def corner_name(vdd, temp):
    return f"typ_{vdd:.2f}".replace(".", "p") + f"V_{'m40' if temp < 0 else temp}C"


def corner_folders(base):
    """Run folder of each corner, found by the corner's name."""
    folders = {}
    for path in base.rglob("curves.csv"):
        folders[path.parent.name] = path.parent
    return folders


def read_curves(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_curves: {path} holds no points")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def stamp(figure, source):
    figure.text(0.01, 0.01, f"{source}; benches/plot_curves.py, {date.today().isoformat()}",
                fontsize=6, color="0.4")


def save(figure, path, source):
    figure.savefig(path, dpi=110, metadata={
        "Software": "benches/plot_curves.py (make curves)", "Description": source})
    plt.close(figure)
    print(f"plot_curves: wrote {path}")


def finish(figure, axis, labels, path, source):
    """Label one axis, then stamp and save its figure."""
    xlabel, ylabel, title = labels
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    stamp(figure, source)
    save(figure, path, source)


def tuning(folders, out):
    """Tuning curves at the four corners, and the channel settings over supply and temperature."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.8))
    for style, corner in zip(CORNER_STYLES, SPEC_CORNERS):
        rows = read_curves(folders[corner] / "curves.csv")
        for word, colour in enumerate(WORD_COLOURS):
            # The channel-setting runs lie off the 50 mV grid of the curve
            mine = sorted((r["vtune_v"], r["freq_hz"]) for r in rows if r["band"] == word
                          and abs(20 * r["vtune_v"] - round(20 * r["vtune_v"])) < 1e-6)
            v, f = np.array(mine).T
            left.plot(v, f / 1e6, style, color=colour, lw=1.0,
                      label=f"band {word}" if corner == SPEC_CORNERS[0] else None)
        left.plot([], [], style, color="0.3", lw=1.0, label=corner)
    for channel in CHANNELS_MHZ:
        left.axhline(channel, color="0.6", lw=0.6)
    left.set_xlabel("vtune (V)")
    left.set_ylabel("frequency (MHz)")
    left.set_title("Tuning curves, model", fontsize=9)
    left.legend(fontsize=6, ncol=2)
    left.grid(alpha=0.3)

    settings = {978: (2, 1, 0.5709), 1090: (0, 0, 0.5545)}
    for channel, marker in zip(CHANNELS_MHZ, ("o", "s")):
        word, boost, vtune = settings[channel]
        for vdd, colour in zip(SUPPLIES, ("tab:blue", "tab:green", "tab:red")):
            points = []
            for temp in TEMPERATURES:
                rows = read_curves(folders[corner_name(vdd, temp)] / "curves.csv")
                hits = [r["freq_hz"] for r in rows if r["band"] == word
                        and abs(r["vtune_v"] - vtune) < 1e-4]
                points.append(hits[-1] - channel * 1e6)
            right.plot(TEMPERATURES, np.array(points) / 1e6, "-" + marker, color=colour, lw=1.0,
                       label=f"{channel} MHz setting, {vdd:.2f} V")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("offset from channel (MHz)")
    right.set_title("Typical channel settings held, typical process, model", fontsize=9)
    right.legend(fontsize=6)
    right.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    source = "Verilog-A model, parameters from block runs of the extracted circuit at each corner"
    stamp(figure, source)
    save(figure, out / "tuning.png", source)


def quadrature(folders, out):
    """I and Q at the 1090 MHz setting, typical, model."""
    run = read_raw(folders["typ_1p20V_27C"] / "setting1090.raw")
    t = run["time"]
    i_diff = run["v(i_p)"] - run["v(i_n)"]
    q_diff = run["v(q_p)"] - run["v(q_n)"]
    fit = fit_sine(t, i_diff, floor=0.01, t_start=360e-9, t_stop=400e-9)
    shown = (t >= 396e-9) & (t <= 400e-9)
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    axis.plot((t[shown] - 396e-9) * 1e9, 1e3 * i_diff[shown], label="I (i_p - i_n)")
    axis.plot((t[shown] - 396e-9) * 1e9, 1e3 * q_diff[shown], label="Q (q_p - q_n)")
    finish(figure, axis, ("time (ns)", "differential output (mV)",
                          f"I and Q at the 1090 MHz setting ({fit.freq / 1e6:.1f} MHz), typical, model"),
           out / "iq.png",
           "Verilog-A model at typ_1p20V_27C, band 0, boost low, vtune 0.5545 V, 0.5 pF loads")


def startup(base, out):
    """Start-up of the extracted circuit at typical."""
    raws = list(base.rglob("startup.raw"))
    if len(raws) != 1:
        raise SystemExit(f"plot_curves: {len(raws)} startup.raw files under {base}, not one")
    run = read_raw(raws[0])
    t = run["time"]
    tank = run["v(tank_p)"] - run["v(tank_n)"]
    shown = t <= 80e-9
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    axis.plot(t[shown] * 1e9, tank[shown], lw=0.5)
    axis.axvline(5.0, color="0.6", lw=0.6)
    finish(figure, axis, ("time (ns), en rises at 5 ns", "tank_p - tank_n (V)",
                          "Start-up at typ_1p20V_27C, band 3, vtune 0.15 V, extracted"),
           out / "startup.png", "extracted netlist, signoff sim signoff/pqo.toml startup")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_curves.py BUILD_FOLDER OUT_FOLDER")
    base, out = Path(sys.argv[1]), Path(sys.argv[2])
    folders = corner_folders(base / "curves")
    wanted = set(SPEC_CORNERS) | {corner_name(v, t) for v in SUPPLIES for t in TEMPERATURES}
    missing = sorted(wanted - set(folders))
    if missing:
        raise SystemExit(f"plot_curves: no curves.csv for {', '.join(missing)}")
    tuning(folders, out)
    quadrature(folders, out)
    startup(base / "startup", out)


if __name__ == "__main__":
    main()
