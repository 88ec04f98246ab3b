"""Tests of the extracted-netlist reduction"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import reduce_extraction  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"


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


def test_a_netlist_without_fingers_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nCw0 a vss 2e-15\n.ends cell\n")
    assert reduce_extraction.main(source, tmp_path / "out.spice") == 1


def test_a_garbled_number_fails():
    with pytest.raises(ValueError):
        reduce_extraction.value("2q")
