"""Tests of device lookup and terminal moves in pqo_top netlists"""

from pathlib import Path

import pytest

from pqo.netlist import (NetlistError, flat_devices, instance_line, is_flat, move_terminal, probe,
                         resistor_chain_ends, spice_number, squares, subcircuit)

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "pqo_top_flat_small.spice"
HIERARCHY = CASES / "pqo_top_hierarchy_small.spice"
DEVICES = {
    "xdut.xvco.xbias.xtail_main": ("sg13_lv_nmos", "nbias", ("xvco_xbias_main_drain", "vss")),
    "xdut.xvco.xbias.xhelper": ("sg13_lv_nmos", "iref", ("vdd", "nbias")),
    "xdut.xvco.xbias.xlim_mirror": ("sg13_lv_pmos", "xvco_xbias_lim_det", ("xvco_xbias_lim_det", "vdd")),
    "xdut.xvco.xbias.xlim_inject": ("sg13_lv_pmos", "xvco_xbias_lim_det", ("xvco_tail", "vdd")),
    "xdut.xvco.xcore.xdt_p": ("rppd", None, ("vdd", "xvco_xcore_x_p")),
}


def test_flat_and_hierarchical_told_apart():
    assert is_flat(FLAT.read_text())
    assert not is_flat(HIERARCHY.read_text())
    with pytest.raises(NetlistError, match="no pqo_top"):
        is_flat(".subckt cell a b\nR1 a b 1k\n.ends cell\n")


def test_subcircuit_skips_comments_and_joins_continuations():
    text = ".subckt cell a b\n* note\nR1 a\n+ b 1k\n\nC1 a 0 1p\n.ends cell\n"
    assert subcircuit(text, "cell") == [["R1", "a", "b", "1k"], ["C1", "a", "0", "1p"]]


def test_flat_devices_found_by_their_nets():
    # The mirror diode and the injection device share gate and source; their drains tell them apart.
    found = flat_devices(FLAT, DEVICES)
    assert found == {"xdut.xvco.xbias.xtail_main": "xdut.xm5", "xdut.xvco.xbias.xhelper": "xdut.xm17",
                     "xdut.xvco.xbias.xlim_mirror": "xdut.xm22", "xdut.xvco.xbias.xlim_inject": "xdut.xm19",
                     "xdut.xvco.xcore.xdt_p": "xdut.x1569"}
    assert flat_devices(HIERARCHY, DEVICES) == {}


def test_flat_device_matched_with_drain_and_source_swapped():
    swapped = {"xdut.xvco.xbias.xtail_main": ("sg13_lv_nmos", "nbias", ("vss", "xvco_xbias_main_drain"))}
    assert flat_devices(FLAT, swapped) == {"xdut.xvco.xbias.xtail_main": "xdut.xm5"}


def test_flat_device_found_twice_or_never_raises(tmp_path):
    doubled = tmp_path / "doubled.spice"
    text = FLAT.read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xm5 "))
    doubled.write_text(text.replace(line, line + "\n" + line.replace("Xm5 ", "Xm55 ")))
    with pytest.raises(NetlistError, match="2 sg13_lv_nmos"):
        flat_devices(doubled, DEVICES)
    with pytest.raises(NetlistError, match="0 sg13_lv_pmos"):
        flat_devices(FLAT, {"xdut.xvco.xbias.xhelper": ("sg13_lv_pmos", "iref", ("vdd", "nbias"))})


def test_probe_rewrites_devices_and_nodes_for_a_flat_netlist():
    deck = ("Vsense xdut.xvco.xbias.lim_det xdut.xvco.xbias.lim_sense_p 0\n"
            ".save @m.xdut.xvco.xbias.xtail_main.m1[gm] v(xdut.xvco.tail) v(tank_p)\n")
    devices = {"xdut.xvco.xbias.xtail_main": "xdut.xm5"}
    assert probe(deck, devices) == (
        "Vsense xdut.xvco_xbias_lim_det xdut.xvco_xbias_lim_sense_p 0\n"
        ".save @m.xdut.xm5.m1[gm] v(xdut.xvco_tail) v(tank_p)\n")
    assert probe(deck, {}, flat=True).startswith("Vsense xdut.xvco_xbias_lim_det ")
    assert probe(deck, {}) == deck


def test_move_terminal_in_the_flat_netlist():
    text = FLAT.read_text()
    moved = move_terminal(text, "pqo_top", "sg13_lv_nmos", {1: "vdd", 2: "iref", 3: "nbias"}, 3,
                          "xvco_xbias_helper_source")
    changed = [(a, b) for a, b in zip(text.splitlines(), moved.splitlines()) if a != b]
    assert len(changed) == 1
    assert changed[0][1].split()[:5] == ["Xm17", "vdd", "iref", "xvco_xbias_helper_source", "vss"]
    assert changed[0][1].split()[5:] == changed[0][0].split()[5:]


def test_move_terminal_finds_a_device_written_source_first():
    text = FLAT.read_text()
    line = next(l for l in text.splitlines() if l.split()[:4] == ["Xm17", "vdd", "iref", "nbias"])
    fields = line.split()
    swapped = text.replace(line, " ".join([fields[0], fields[3], fields[2], fields[1]] + fields[4:]))
    moved = move_terminal(swapped, "pqo_top", "sg13_lv_nmos", {1: "vdd", 2: "iref", 3: "nbias"}, 3,
                          "xvco_xbias_helper_source")
    changed = [(a, b) for a, b in zip(swapped.splitlines(), moved.splitlines()) if a != b]
    assert len(changed) == 1
    assert changed[0][1].split()[:5] == ["Xm17", "xvco_xbias_helper_source", "iref", "vdd", "vss"]
    # A resistor's ends are not swapped
    with pytest.raises(NetlistError, match="0 rppd"):
        move_terminal(text, "pqo_top", "rppd", {1: "xvco_xcore_x_p", 2: "vdd"}, 1, "other")


def test_move_terminal_in_the_hierarchy():
    text = HIERARCHY.read_text()
    moved = move_terminal(text, "pqo_bias", "sg13_lv_nmos", {1: "lim_det", 2: "lim_gate_n"}, 1,
                          "lim_sense_n")
    assert "Xlim_det_n lim_sense_n lim_gate_n lim_src vss sg13_lv_nmos w=4u l=0.13u ng=1\n" in moved
    assert "Xlim_det_p lim_det lim_gate_p" in moved
    assert moved.count("\n") == text.count("\n")


def test_move_terminal_needs_exactly_one_device():
    text = HIERARCHY.read_text()
    with pytest.raises(NetlistError, match="2 sg13_lv_nmos"):
        move_terminal(text, "pqo_bias", "sg13_lv_nmos", {1: "lim_det"}, 1, "lim_sense")
    with pytest.raises(NetlistError, match="0 sg13_lv_nmos"):
        move_terminal(text, "pqo_bias", "sg13_lv_nmos", {1: "vdd", 2: "nbias"}, 3, "other")
    with pytest.raises(NetlistError, match="no pqo_core"):
        move_terminal(text, "pqo_core", "sg13_lv_nmos", {1: "vdd"}, 3, "other")


def test_move_terminal_changes_every_definition():
    text = HIERARCHY.read_text()
    bias = text[text.index(".subckt pqo_bias"):text.index(".ends pqo_bias") + len(".ends pqo_bias\n")]
    moved = move_terminal(text + "\n" + bias, "pqo_bias", "sg13_lv_nmos", {1: "vdd", 3: "nbias"}, 3,
                          "helper_source")
    assert moved.count("Xhelper vdd iref helper_source vss") == 2
    assert "Xhelper vdd iref nbias" not in moved


def test_instance_size_flat_and_hierarchical():
    flat = instance_line(FLAT.read_text(), "pqo_top", "xm5")
    nested = instance_line(HIERARCHY.read_text(), "pqo_top", "xvco.xbias.xtail_main")
    assert squares(flat) == pytest.approx(3480 / 0.5)
    assert squares(nested) == pytest.approx(3480 / 0.5)
    assert squares(instance_line(FLAT.read_text(), "pqo_top", "xm17")) == pytest.approx(20 / 0.3)


def test_instance_missing_or_unsized_fails():
    with pytest.raises(NetlistError, match="0 instances"):
        instance_line(HIERARCHY.read_text(), "pqo_top", "xvco.xbias.xpair_p")
    with pytest.raises(NetlistError, match="no w and l"):
        squares(["xm1", "d", "g", "s", "b", "sg13_lv_nmos", "w=1u"])
    with pytest.raises(NetlistError, match="not a SPICE number"):
        squares(["xm1", "d", "g", "s", "b", "sg13_lv_nmos", "w=1u", "l=abc"])


def test_spice_numbers():
    assert spice_number("60.0000u") == pytest.approx(60e-6)
    assert spice_number("0.13u") == pytest.approx(0.13e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("4") == 4.0
    assert spice_number("1.5e-3") == pytest.approx(1.5e-3)


def chain_lines(text):
    return subcircuit(".subckt pqo_top a b c vss\n" + text + ".ends pqo_top\n", "pqo_top")


def test_folded_resistor_takes_its_chain_ends():
    lines = chain_lines("X1 nbias net_1 vss rppd l=10u w=0.5u\n"
                        "X2 net_2 net_1 vss rppd l=10u w=0.5u\n"
                        "X3 net_2 tail_gate vss rppd l=10u w=0.5u\n"
                        "Cw1 net_1 vss 2f\n"
                        "X4 vdd ref vss rppd l=5u w=0.5u\n")
    ends = resistor_chain_ends(lines)
    assert ends["x1"] == ends["x2"] == ends["x3"] == ("nbias", "tail_gate")
    assert ends["x4"] == ("ref", "vdd")


def test_a_device_on_a_joint_ends_the_chain():
    lines = chain_lines("X1 a mid vss rppd l=10u w=0.5u\n"
                        "X2 mid b vss rppd l=10u w=0.5u\n"
                        "Xm1 mid g vss vss sg13_lv_nmos w=1u l=0.13u\n")
    ends = resistor_chain_ends(lines)
    assert ends["x1"] == ("a", "mid")
    assert ends["x2"] == ("b", "mid")


def test_three_resistors_on_one_net_are_not_a_chain():
    lines = chain_lines("X1 a mid vss rppd l=1u w=0.5u\nX2 mid b vss rppd l=1u w=0.5u\n"
                        "X3 mid c vss rppd l=1u w=0.5u\n")
    assert resistor_chain_ends(lines)["x2"] == ("b", "mid")


def test_a_closed_loop_of_joints_fails():
    lines = chain_lines("X1 n1 n2 vss rppd l=1u w=0.5u\nX2 n2 n1 vss rppd l=1u w=0.5u\n")
    with pytest.raises(NetlistError, match="loop"):
        resistor_chain_ends(lines)
