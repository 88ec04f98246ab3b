"""Tests of the drawn rppd check"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import primitives  # noqa: E402
import resistor_values  # noqa: E402
import rppd  # noqa: E402
from pqo.netlist import NetlistError  # noqa: E402

SCHEMATIC = """* two levels
.subckt pqo_top a z vss
Xleaf a z vss leaf
.ends pqo_top
.subckt leaf a z vss
Xlong a mid vss rppd w=0.5u l=94u $ folded in the layout
Xshort mid z vss rppd w=2u l=2.82u
Xcap mid vss cap_cmim w=10u l=10u
.ends leaf
"""


def drawn(column, short="2.82u"):
    """A flat extraction with Xlong drawn as four columns of the given length."""
    return f"""* flat
.subckt pqo_top a z vss
X1 a net_1 vss rppd l={column} w=0.5u b=0
X2 net_1 net_2 vss rppd l={column} w=0.5u b=0
X3 net_3 net_2 vss rppd l={column} w=0.5u b=0
X4 net_3 xleaf_mid vss rppd l={column} w=0.5u b=0
X5 xleaf_mid z vss rppd l={short} w=2u b=0
X6 xleaf_mid vss cap_cmim w=10u l=10u
.ends pqo_top
"""


def test_model_gives_the_kit_value():
    # ngspice op at 1 mV on the kit's rppd, res_typ, 27 C
    print("checking rppd values against ngspice")
    assert rppd.ohms(0.5, 94.0) == pytest.approx(47874.38, abs=0.05)
    assert rppd.ohms(2.0, 2.82) == pytest.approx(399.414, abs=0.005)


def test_column_length_restores_the_value():
    print("checking folded column lengths")
    for w, l, count in ((0.5, 94.0, 4), (0.5, 96.0, 4), (0.5, 17.0, 1)):
        column = primitives.column_length(w, l, count)
        assert count * rppd.ohms(w, column) == pytest.approx(rppd.ohms(w, l), rel=5e-4)
    with pytest.raises(ValueError):
        primitives.column_length(0.5, 94.0, 8)


def test_known_answer():
    print("comparing a folded drawing with its schematic")
    column = primitives.column_length(0.5, 94.0, 4)
    rows = {row[0]: row for row in resistor_values.compare(SCHEMATIC, drawn(f"{column}u"))}
    path, count, wanted, value, error = rows["xleaf.xlong"]
    assert count == 4 and wanted == pytest.approx(47874.38, abs=0.05)
    assert abs(error) < 0.05
    assert rows["xleaf.xshort"][1:] == pytest.approx((1, 399.414, 399.414, 0.0), abs=1e-3)


def test_plain_split_is_caught():
    print("checking that l / columns is reported about 0.9 percent high")
    rows = {row[0]: row for row in resistor_values.compare(SCHEMATIC, drawn("23.5u"))}
    assert rows["xleaf.xlong"][4] == pytest.approx(0.877, abs=0.01)
    assert rows["xleaf.xlong"][4] > resistor_values.LIMIT


def test_wrong_length_fails_main(tmp_path):
    print("running the check on a drawing 2 percent long")
    folder = tmp_path / "ip"
    folder.mkdir()
    (folder / "top.spice").write_text(SCHEMATIC)
    bad = tmp_path / "bad.spice"
    bad.write_text(drawn("23.97u"))
    assert resistor_values.main(folder, bad) == 1
    good = tmp_path / "good.spice"
    good.write_text(drawn(f"{primitives.column_length(0.5, 94.0, 4)}u"))
    assert resistor_values.main(folder, good) == 0


def test_missing_or_garbled_netlist_fails(tmp_path):
    print("checking missing and garbled netlists")
    folder = tmp_path / "ip"
    folder.mkdir()
    (folder / "top.spice").write_text(SCHEMATIC)
    assert resistor_values.main(folder, tmp_path / "absent.spice") == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(drawn("abcu"))
    assert resistor_values.main(folder, garbled) == 1
    garbled.write_text(drawn("23.3u").replace(".subckt pqo_top", ".subckt other"))
    assert resistor_values.main(folder, garbled) == 1
    with pytest.raises(NetlistError):
        resistor_values.compare(SCHEMATIC, drawn("23.3u").replace("X3 net_3", "X3 net_9"))
    with pytest.raises(NetlistError):
        resistor_values.compare(SCHEMATIC, drawn("23.3u").replace("b=0", "b=1", 1))
    extra = drawn("23.3u").replace(".ends", "X7 a z vss rppd l=5u w=0.5u b=0\n.ends")
    with pytest.raises(NetlistError):
        resistor_values.compare(SCHEMATIC, extra)
