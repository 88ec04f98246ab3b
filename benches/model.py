"""Model bench: block runs, the Verilog-A model and the circuit"""

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo import deck  # noqa: E402
from pqo.modelfit import (FIELDS, FitError, GateCurve, fit_gate, fit_limiter, fit_pair,  # noqa: E402
                          fit_quadratic, quadratic, series, softplus)
from pqo.netlist import NetlistError, spice_number  # noqa: E402
from pqo.raw import RawFileError, read_raw  # noqa: E402
from pqo.search import V_TUNE_HI, V_TUNE_LO, tune_margin  # noqa: E402
from pqo.settle import SETTLING_TAU, drift_left  # noqa: E402
from pqo.sinefit import NoOscillation, fit_sine  # noqa: E402

OSDI = ROOT / "build" / "model" / "pqo_vco.osdi"

# Block runs
FREQ_AC = 1e9
GATE_VTUNES = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05)
GATES = tuple(round(0.25 + 0.05 * k, 2) for k in range(30))
TANK_VTUNES = (0.15, 0.45, 0.75, 1.05)
PAIR_SPAN, PAIR_STEP, PAIR_FIT_SPAN = 1.2, 0.02, 0.8
LIMITER_AMPLITUDES = (0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
LIMITER_STOP, LIMITER_FROM = 50e-9, 35e-9

# Comparison runs
# The tank starts from a step held by .ic, and the circuit and the model are fitted over the
# same window of 35 cycles or more, well after node X has settled; the drift still to go is
# estimated from an earlier window.
# Every band word is compared with boost high, the tail step of both channels
BOOST_OF = {0: 1, 1: 1, 2: 1, 3: 1}
COMPARE_VTUNES = (V_TUNE_LO, 0.6, V_TUNE_HI)
STEP_V = 0.04
WINDOW = (120e-9, 160e-9)
EARLY_WINDOW = (90e-9, 110e-9)
MODEL_STOP = 400e-9
MODEL_LATE = (360e-9, 400e-9)
FLOOR_V = 0.05
DRIFT_ALLOWED_HZ = 100e3
CHANNELS = {978e6: 1, 1090e6: 1}

# Long records (make curves)
CURVE_VTUNES = tuple(round(V_TUNE_LO + 0.05 * k, 2) for k in range(19))
# Channel settings that the channels bench found at typ_1p20V_27C on the extracted circuit
TYPICAL_SETTINGS = {978e6: (2, 1, 0.5719), 1090e6: (0, 1, 0.5557)}


class BenchError(RuntimeError):
    """A simulation failed or a figure cannot be measured."""


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    x_p: str
    x_n: str
    out_p: str

    def simulate(self, name, template, **fields):
        text = (ROOT / "benches" / template).read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, "FREQ": f"{FREQ_AC:g}",
                  "X_P": self.x_p, "X_N": self.x_n, "OUT_P": self.out_p, "VDD": f"{self.vdd:g}",
                  **fields}
        try:
            return deck.run(self.folder, name, deck.fill(text, fields))
        except deck.DeckError as error:
            raise BenchError(str(error)) from None


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def note(text):
    print(f"model: {text}", flush=True)


# Netlist reading

def subcircuit(text, name):
    body = re.search(rf"^\.subckt\s+{name}\b.*?\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"the netlist defines no {name}")
    return [line.split() for line in body.group(1).splitlines()
            if line.strip() and not line.startswith("*")]


def inner_nodes(netlist):
    """Probe names of the varactor gates and a follower output in pqo_top, flat or not."""
    lines = subcircuit(Path(netlist).read_text(errors="replace"), "pqo_top")
    if any(fields[0].lower() == "xvco" for fields in lines):
        return "xdut.xvco.xcore.x_p", "xdut.xvco.xcore.x_n", "xdut.out_p"
    nets = {net for fields in lines for net in fields[1:4]}
    for net in ("xvco_xcore_x_p", "xvco_xcore_x_n", "out_p"):
        if net not in nets:
            raise BenchError(f"the flat pqo_top has no net {net}")
    return "xdut.xvco_xcore_x_p", "xdut.xvco_xcore_x_n", "xdut.out_p"


def hybrid_sizes(netlist):
    """Width and length of one resistor and one capacitor of each hybrid stage."""
    lines = subcircuit(Path(netlist).read_text(errors="replace"), "pqo_hybrid")
    sizes = {}
    for label, name in (("R1", "xr1a"), ("C1", "xc1a"), ("R2", "xr2a"), ("C2", "xc2a")):
        found = [fields for fields in lines if fields[0].lower() == name]
        if len(found) != 1:
            raise BenchError(f"pqo_hybrid holds {len(found)} instances named {name}, not one")
        values = dict(item.split("=", 1) for item in found[0] if "=" in item)
        sizes[f"{label}_W"], sizes[f"{label}_L"] = values["w"], values["l"]
    return sizes


def inductor_values():
    """Half inductance and series resistance of the bench inductor."""
    lines = subcircuit((ROOT / "ip" / "tank_inductor.spice").read_text(), "tank_inductor")
    try:
        values = {fields[0].lower(): spice_number(fields[3]) for fields in lines}
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if values.get("l1") != values.get("l2") or values.get("r1") != values.get("r2"):
        raise BenchError("the inductor halves differ; the model holds one value for both")
    return values["l1"], values["r1"]


# Block runs

def varactor(setup):
    """Coupling cap, divider and the gate C(V) surface."""
    output = setup.simulate("block_varactor", "model_varactor.sp",
                            VTUNES=" ".join(f"{v:g}" for v in GATE_VTUNES),
                            GATES=" ".join(f"{v:g}" for v in GATES))
    (c_p, c_n), = deck.records(output, "coupling", 2)
    c_couple = 0.5 * (c_p + c_n)
    (v1, i1p, i1n), (v2, i2p, i2n) = deck.records(output, "divider", 3)
    i1, i2 = 0.5 * (i1p + i1n), 0.5 * (i2p + i2n)
    r_divider = (v2 - v1) / (i2 - i1)
    k_divider = (v1 - i1 * r_divider) / setup.vdd
    note(f"coupling cap {c_couple * 1e12:.4f} pF (sides {c_p * 1e12:.4f}, {c_n * 1e12:.4f}), "
         f"divider {r_divider / 1e3:.3f} kOhm to {k_divider:.4f} vdd")

    rows = np.array(deck.records(output, "gate", 4))
    sweeps, curves = {}, {}
    for vt in GATE_VTUNES:
        mine = rows[np.isclose(rows[:, 0], vt)]
        if len(mine) != len(GATES):
            raise BenchError(f"{len(mine)} gate points at vtune {vt}, not {len(GATES)}")
        sweeps[vt] = (mine[:, 1] - vt, 0.5 * (mine[:, 2] + mine[:, 3]) - c_couple)
        try:
            curves[vt] = fit_gate(*sweeps[vt], c_couple)
        except FitError as error:
            raise BenchError(f"varactor fit at vtune {vt}: {error}") from None
    terms = {field: fit_quadratic(list(curves), [getattr(curves[vt], field) for vt in curves])
             for field in FIELDS}

    # Check the surface against every point, on the branch as the tank sees it
    worst = 0.0
    for vt, (v, gate_c) in sweeps.items():
        error = np.abs(series(c_couple, surface(terms, v, vt)) / series(c_couple, gate_c) - 1)
        worst = max(worst, float(np.max(error)))
        note(f"gate C(V) at vtune {vt:.2f} V: {gate_c.min() * 1e12:.3f} pF to "
             f"{gate_c.max() * 1e12:.3f} pF, " + ", ".join(
                 f"{field} {getattr(curves[vt], field):.5g}" for field in FIELDS))
    note(f"surface fit within {100 * worst:.3f} % of the branch capacitance at every point")
    figure("varactor_fit_error_pct", 100 * worst, 3)
    return {"c_couple": c_couple, "r_divider": r_divider, "k_divider": k_divider,
            **{f"{CARD_NAMES[field]}{k}": terms[field][k] for field in FIELDS for k in range(3)}}


# Names of the gate-curve terms in the model card
CARD_NAMES = {"low": "c_low", "high": "c_high", "mid": "v_mid", "width": "v_width",
              "kappa": "kappa", "slope": "c_slope"}


def surface(terms, v, vt):
    return GateCurve(*(quadratic(terms[field], vt) for field in FIELDS))(v)


def pair(setup):
    """Peak current and v_sat at each tail step."""
    setup.simulate("block_pair", "model_pair.sp", SPAN=f"{PAIR_SPAN:g}", STEP=f"{PAIR_STEP:g}")
    found = {}
    for boost in (0, 1):
        rows = table(setup.folder / f"pair_boost{boost}.txt", 4)
        near = np.abs(rows[:, 0]) <= PAIR_FIT_SPAN + 1e-9
        v, diff = rows[near, 0], rows[near, 3]
        try:
            peak, v_sat = fit_pair(v, diff)
        except FitError as error:
            raise BenchError(f"pair fit at boost {boost}: {error}") from None
        error = float(np.max(np.abs(-0.5 * peak * np.tanh(v / v_sat) - diff))) / (0.5 * peak)
        found[boost] = (peak, v_sat)
        note(f"pair at boost {boost}: peak {peak * 1e3:.4f} mA, v_sat {v_sat * 1e3:.2f} mV, "
             f"fit within {100 * error:.2f} % of the half current over +-{PAIR_FIT_SPAN} V")
    return found


def table(path, columns):
    """Columns that ngspice's wrdata wrote, each vector after its scale."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name} ({error})") from None
    if rows.shape[1] != columns or len(rows) < 2:
        raise BenchError(f"{path.name} holds {rows.shape[1]} columns and {len(rows)} rows")
    return rows


def limiter(setup, pair_fit):
    """Pair current after the limiter, net of the circuit's losses, against the amplitude.

    The in-phase fundamental b of the differential current (I_p - I_n) / 2 under a drive of
    amplitude A is matched to the model's pair, -0.5 i_pair F(A / v_sat), where F is the
    fundamental of tanh(x sin(theta)).
    """
    setup.simulate("block_limiter", "model_limiter.sp",
                   AMPLITUDES=" ".join(f"{a:g}" for a in LIMITER_AMPLITUDES),
                   STOP=f"{LIMITER_STOP * 1e9:g}n", FROM=f"{LIMITER_FROM * 1e9:g}n")
    amplitude = np.array(LIMITER_AMPLITUDES)
    currents = {}
    for boost in (0, 1):
        found = []
        for a in LIMITER_AMPLITUDES:
            rows = table(setup.folder / f"drive_b{boost}_a{a:g}.txt", 4)
            t, i_p, i_n = rows[:, 0], -rows[:, 1], -rows[:, 3]
            if t[0] > LIMITER_FROM + 10e-12 or t[-1] < LIMITER_STOP - 10e-12:
                raise BenchError(f"the drive run at {a:g} V spans {t[0] * 1e9:.3f} ns to "
                                 f"{t[-1] * 1e9:.3f} ns")
            span = t[-1] - t[0]
            inphase = 2 / span * np.trapezoid(0.5 * (i_p - i_n) * np.sin(2 * np.pi * FREQ_AC * t), t)
            found.append(-2 * inphase / tanh_fundamental(a / pair_fit[boost][1]))
            note(f"drive at boost {boost}, {a:.2f} V: tail {1e3 * np.trapezoid(i_p + i_n, t) / span:.3f} mA, "
                 f"in-phase {1e3 * inphase:+.4f} mA, pair current for the model {1e3 * found[-1]:.4f} mA")
        currents[boost] = np.array(found)
    try:
        i_low, i_high, g, a_on, soft = fit_limiter(amplitude, currents[0], currents[1])
    except FitError as error:
        raise BenchError(f"limiter fit: {error}") from None
    worst = max(float(np.max(np.abs(i0 - g * softplus(amplitude - a_on, soft) - currents[boost])
                             / currents[boost])) for boost, i0 in ((0, i_low), (1, i_high)))
    note(f"limiter: {g * 1e3:.3f} mA/V above {a_on:.4f} V (knee {soft * 1e3:.1f} mV), "
         f"pair current {i_low * 1e3:.4f} mA and {i_high * 1e3:.4f} mA, fit within {100 * worst:.2f} %")
    return {"i_tail_low": i_low, "i_tail_high": i_high, "g_limit": g, "a_on": a_on, "a_soft": soft}


def tanh_fundamental(x, points=2001):
    """(2 / pi) times the integral of tanh(x sin(theta)) sin(theta) over 0 to pi."""
    theta = np.linspace(0, np.pi, points)
    return 2 / np.pi * np.trapezoid(np.tanh(x * np.sin(theta)) * np.sin(theta), theta)


def tank(setup, gate):
    """Differential capacitance outside the varactor branches per band word, and its loss
    against band word 0 at the same tail step."""
    settings = sorted(set(BOOST_OF.items()) | {(0, boost) for boost in BOOST_OF.values()})
    points = " ".join(f"{(word >> 1) & 1}{word & 1}{boost}" for word, boost in settings)
    output = setup.simulate("block_tank", "model_tank.sp", POINTS=points,
                            VTUNES=" ".join(f"{v:g}" for v in TANK_VTUNES))
    rows = np.array(deck.records(output, "tank", 4))
    (level,), = deck.records(output, "follower_level", 1)
    (gain,), = deck.records(output, "follower_gain", 1)
    (r_out,), = deck.records(output, "follower_rout", 1)
    terms = {field: tuple(gate[f"{CARD_NAMES[field]}{k}"] for k in range(3)) for field in FIELDS}
    found = {"a_follow": gain, "v_shift": setup.vdd - level, "r_follow": r_out}
    loss = {}
    for word, boost in settings:
        code = 100 * ((word >> 1) & 1) + 10 * (word & 1) + boost
        mine = rows[rows[:, 0] == code]
        if len(mine) != len(TANK_VTUNES):
            raise BenchError(f"{len(mine)} tank points for band {word} at boost {boost}")
        loss[word, boost] = float(np.mean(mine[:, 2]))
        if BOOST_OF[word] != boost:
            continue
        rest = []
        for _, vt, _, c_d in mine:
            v0 = gate["k_divider"] * setup.vdd - vt
            rest.append(c_d - 0.5 * series(gate["c_couple"], float(surface(terms, v0, vt))))
        found[f"c_word{word}"] = float(np.mean(rest))
        note(f"band {word}: fixed and band capacitance {np.mean(rest) * 1e12:.4f} pF differential "
             f"(spread {1e15 * (max(rest) - min(rest)):.2f} fF over vtune)")
    for word, boost in BOOST_OF.items():
        found[f"g_word{word}"] = loss[word, boost] - loss[0, boost]
        note(f"band {word}: loss {1e3 * found[f'g_word{word}']:+.4f} mS against band 0 at boost {boost}")
    note(f"followers: gain {gain:.4f}, output {level:.4f} V, {r_out:.2f} Ohm")
    return found


def hybrid(setup):
    """Resistor and capacitor of each stage, sized as in the hybrid's netlist."""
    sizes = hybrid_sizes(setup.netlist)
    output = setup.simulate("block_hybrid", "model_parts.sp", **sizes)
    (r1, r2), = deck.records(output, "resistor", 2)
    (c1, c2), = deck.records(output, "capacitor", 2)
    note(f"hybrid: stage 1 {r1:.2f} Ohm {c1 * 1e15:.2f} fF, stage 2 {r2:.2f} Ohm {c2 * 1e15:.2f} fF")
    return {"r_stage1": r1, "c_stage1": c1, "r_stage2": r2, "c_stage2": c2}


# Model card

def write_card(folder, parameters):
    lines = [f"* Model card of pqo_vco at {os.environ.get('SIGNOFF_CORNER', '?')}, "
             "written by benches/model.py from the block runs", ".model pqo_vco_card pqo_vco"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    path = folder / "pqo_vco_card.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


# Comparison runs

def run_circuit(setup, word, boost, vtune):
    name = f"circuit_w{word}_v{vtune:.2f}"
    raw = setup.folder / f"{name}.raw"
    setup.simulate(name, "model_circuit.sp", VTUNE=f"{vtune:g}", BAND1=(word >> 1) & 1,
                   BAND0=word & 1, BOOST=boost, STEP=f"{STEP_V:g}",
                   STOP=f"{WINDOW[1] * 1e9:g}n", RAW=raw.name)
    found = measure(raw, name, WINDOW, drift=True)
    raw.unlink()
    return found


def run_model(setup, card, word, boost, vtune, name=None):
    """Model frequency and amplitude in the comparison window and in a late one; a named run
    keeps its raw file."""
    keep = name is not None
    name = name or f"model_w{word}_b{boost}_v{vtune:.2f}"
    raw = setup.folder / f"{name}.raw"
    setup.simulate(name, "model_va.sp", OSDI=OSDI, MODEL_CARD=card, VTUNE=f"{vtune:g}",
                   BAND1=(word >> 1) & 1, BAND0=word & 1, BOOST=boost, STEP=f"{STEP_V:g}",
                   STOP=f"{MODEL_STOP * 1e9:g}n", RAW=raw.name)
    found = measure(raw, name, WINDOW), measure(raw, name, MODEL_LATE)
    if not keep:
        raw.unlink()
    return found


def measure(raw, name, window, drift=False):
    """Frequency and amplitude of the tank over a window, and with drift the frequency
    drift still to go after the window's middle."""
    try:
        data = read_raw(raw)
    except RawFileError as error:
        raise BenchError(f"{name} left no usable raw file ({error})") from None
    if data["time"][-1] < window[1] * (1 - 1e-9):
        raise BenchError(f"{name} stopped at {data['time'][-1] * 1e9:.3f} ns")
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    try:
        fit = fit_sine(data["time"], tank, floor=FLOOR_V, t_start=window[0], t_stop=window[1])
    except NoOscillation as reason:
        raise BenchError(f"{name}: no oscillation in the window ({reason})") from None
    if not drift:
        return fit.freq, fit.amplitude
    residual, _ = drift_left(data["time"], tank, EARLY_WINDOW, window, SETTLING_TAU, floor=FLOOR_V)
    return fit.freq, fit.amplitude, residual


def block_runs(setup):
    """Every block run and fit, written to the corner's model card."""
    started = time.monotonic()
    l_half, r_half = inductor_values()
    gate = varactor(setup)
    pair_fit = pair(setup)
    limit = limiter(setup, pair_fit)
    parameters = {"l_half": l_half, "r_half": r_half, **gate, **tank(setup, gate),
                  "v_sat_low": pair_fit[0][1], "v_sat_high": pair_fit[1][1], **limit,
                  **hybrid(setup)}
    card = write_card(setup.folder, parameters)
    note(f"block runs took {time.monotonic() - started:.1f} s; model card {card.name}")
    return card


def model_margin(setup, card):
    """Model band ends at both tail steps, and the margin of both channels."""
    ends = {0: {}, 1: {}}
    for boost in ends:
        for word in BOOST_OF:
            low = run_model(setup, card.name, word, boost, V_TUNE_LO)[1][0]
            high = run_model(setup, card.name, word, boost, V_TUNE_HI)[1][0]
            ends[boost][word] = (low, high)
            note(f"model band {word} boost {boost}: {low / 1e6:.3f} MHz to {high / 1e6:.3f} MHz")
    margins = []
    for target, boost in CHANNELS.items():
        word, margin = tune_margin(ends[boost], target)
        margins.append(margin)
        note(f"model {target / 1e6:.0f} MHz: band {word} at boost {boost}, margin {margin / 1e6:.3f} MHz")
    figure("tune_margin_mhz", min(margins) / 1e6, 3)


def agreement(setup, card):
    """Circuit against model at three tuning voltages in each band word."""
    errors, amplitude_errors, drifts = [], [], []
    for word, boost in BOOST_OF.items():
        for vtune in COMPARE_VTUNES:
            tick = time.monotonic()
            f_circuit, a_circuit, residual = run_circuit(setup, word, boost, vtune)
            seconds = time.monotonic() - tick
            (f_model, a_model), (f_late, _) = run_model(setup, card.name, word, boost, vtune)
            error = 100 * (f_model / f_circuit - 1)
            errors.append(error)
            amplitude_errors.append(100 * (a_model / a_circuit - 1))
            drifts += [("circuit", word, vtune, residual), ("model", word, vtune, f_late - f_model)]
            note(f"band {word} boost {boost} vtune {vtune:.2f} V: circuit {f_circuit / 1e6:.3f} MHz "
                 f"{1e3 * a_circuit:.1f} mV, model {f_model / 1e6:.3f} MHz {1e3 * a_model:.1f} mV, "
                 f"error {error:+.3f} %; circuit drift to go {residual / 1e3:+.1f} kHz, model moves "
                 f"{(f_late - f_model) / 1e3:+.1f} kHz by {MODEL_LATE[1] * 1e9:.0f} ns; circuit run "
                 f"{seconds:.1f} s")
    figure("freq_error_pct", max(abs(e) for e in errors), 3)
    figure("amp_error_pct", max(abs(e) for e in amplitude_errors), 2)

    # Settled readings: the circuit's drift still to go (estimated from the slope across the
    # window) and the model's own move to the late window (measured)
    worst = max(drifts, key=lambda item: abs(item[3]))
    figure("freq_drift_left_khz_max", abs(worst[3]) / 1e3, 1)
    note(f"largest drift after the window: {worst[0]} at band {worst[1]} vtune {worst[2]:.2f} V, "
         f"{worst[3] / 1e3:+.1f} kHz")
    for kind, word, vtune, residual in drifts:
        if abs(residual) > DRIFT_ALLOWED_HZ:
            note(f"{kind} at band {word} vtune {vtune:.2f} V moves {residual / 1e3:+.1f} kHz after "
                 f"the window, more than {DRIFT_ALLOWED_HZ / 1e3:.0f} kHz")


def curves(setup, card):
    """Whole tuning curve of each band word, and the typical channel settings, on the model."""
    rows = []
    for word, boost in BOOST_OF.items():
        for vtune in CURVE_VTUNES:
            f_late, a_late = run_model(setup, card.name, word, boost, vtune)[1]
            rows.append((word, boost, vtune, f_late, a_late))
        span = [f for w, _, _, f, _ in rows if w == word]
        note(f"model band {word} boost {boost}: {min(span) / 1e6:.3f} MHz to {max(span) / 1e6:.3f} MHz")
    for target, (word, boost, vtune) in TYPICAL_SETTINGS.items():
        name = f"setting{target / 1e6:.0f}"
        f_late, a_late = run_model(setup, card.name, word, boost, vtune, name=name)[1]
        rows.append((word, boost, vtune, f_late, a_late))
        figure(f"{name}_mhz", f_late / 1e6, 3)
    with open(setup.folder / "curves.csv", "w") as handle:
        handle.write("band,boost,vtune_v,freq_hz,amplitude_v\n")
        for word, boost, vtune, freq, amplitude in rows:
            handle.write(f"{word},{boost},{vtune:.4f},{freq:.1f},{amplitude:.5f}\n")
    note(f"wrote {len(rows)} points to curves.csv")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "--agreement"
    if mode not in ("--agreement", "--margin", "--curves"):
        print(f"model: unknown mode {mode}; use --agreement, --margin or --curves", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        setup = Setup(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                      float(os.environ["SIGNOFF_VDD"]), *inner_nodes(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; build it with 'make model'")
        note(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, working in {folder}")
        card = block_runs(setup)
        if mode == "--curves":
            curves(setup, card)
        elif mode == "--margin":
            model_margin(setup, card)
        else:
            agreement(setup, card)
        figure("seconds", time.monotonic() - started, 1)
    except (BenchError, deck.DeckError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
