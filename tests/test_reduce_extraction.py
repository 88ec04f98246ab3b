"""Tests of the extracted-netlist reduction"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import reduce_extraction  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"
START_CASE = ROOT / "tests" / "cases" / "extracted_start.spice"


def reduced():
    lines = CASE.read_text().splitlines(keepends=True)
    merged, count = reduce_extraction.merge(lines)
    return reduce_extraction.lump(merged), count


def test_parallel_fingers_become_one_device():
    (lines, _, _, _), count = reduced()
    devices = [line.split() for line in lines if line.startswith("Xm")]
    assert count == 1 and len(devices) == 1
    fields = devices[0]
    params = dict(f.split("=", 1) for f in fields[6:])
    assert fields[1:5] == ["d", "g", "s", "vss"]
    assert params["w"] == "5.0000u" and params["ng"] == "3"
    # The flipped finger's source area counts as drain area
    assert params["ad"] == "1.74000p" and params["as"] == "1.14000p"


def test_small_caps_go_to_ground_and_large_ones_stay():
    (lines, total, grounded, dropped), _ = reduced()
    text = "".join(lines)
    assert "Cw1 d s 2e-15" in text
    assert "Cw0" not in text and "Cw2" not in text and "Cw3" not in text
    ground = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cl")}
    assert ground == pytest.approx({"d": 5e-16, "g": 5e-16 + 3e-16 + 4e-16})
    assert dropped == pytest.approx(3e-16)
    assert total == pytest.approx(3.2e-15)


def test_resistors_pass_through():
    (lines, _, _, _), _ = reduced()
    assert any(line.startswith("X3 d vss vss rppd") for line in lines)


def test_starting_values_go_inside_the_cell():
    (lines, _, _, _), _ = reduced()
    started = reduce_extraction.start(lines, {"s": 0.2, "d": 0.9})
    assert started[-2] == ".nodeset v(s)=0.2 v(d)=0.9\n"
    assert started[-1].startswith(".ends") and len(started) == len(lines) + 1


def test_a_starting_value_on_a_missing_net_fails():
    (lines, _, _, _), _ = reduced()
    with pytest.raises(ValueError, match="net_9_9"):
        reduce_extraction.start(lines, {"s": 0.2, "net_9_9": 0.5})


def test_the_drawn_nets_get_their_starting_values(tmp_path):
    target = tmp_path / "out.spice"
    assert reduce_extraction.main(START_CASE, target) == 0
    line = [line for line in target.read_text().splitlines() if line.startswith(".nodeset")]
    assert line == [".nodeset v(iref)=0.9 v(xvco_xbias_lim_det)=0.93 "
                    "v(xbuffer_cascode_src_p)=0.22 v(xbuffer_cascode_src_n)=0.22"]


def test_a_netlist_without_the_started_nets_fails(tmp_path):
    with pytest.raises(ValueError, match="xvco_xbias_lim_det"):
        reduce_extraction.main(CASE, tmp_path / "out.spice")


def test_a_netlist_without_fingers_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nCw0 a vss 2e-15\n.ends cell\n")
    assert reduce_extraction.main(source, tmp_path / "out.spice") == 1


def test_a_garbled_number_fails():
    with pytest.raises(ValueError):
        reduce_extraction.value("2q")
