"""Tests of the raw file reader"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pqo import raw
from pqo.raw import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
GENERATED = CASES / "generated" / "raw"

RESISTANCE = 1e3
LOAD = 3e3
CAPACITANCE = 1e-12
DC_LEVEL = 0.2
SINE_AMPLITUDE = 0.5
SINE_FREQ = 100e6

DECK = f"""* raw file reader check
V1 in 0 dc {DC_LEVEL} sin({DC_LEVEL} {SINE_AMPLITUDE} {SINE_FREQ:g}) ac 1
R1 in out {RESISTANCE:g}
R2 out 0 {LOAD:g}
C1 out 0 {CAPACITANCE:g}
.control
set filetype=binary
tran 0.05n 20n
write rc_tran_binary.raw
ac dec 10 1e6 1e10
write rc_ac_binary.raw
set filetype=ascii
tran 0.05n 20n
write rc_tran_ascii.raw
ac dec 10 1e6 1e10
write rc_ac_ascii.raw
op
write rc_two_plots.raw
set appendwrite
tran 0.05n 20n
write rc_two_plots.raw
.endc
.end
"""


def write_raw(path, plots, binary):
    """Write plots [(plotname, {name: array})] in ngspice layout."""
    with open(path, "wb") as handle:
        for plotname, vectors in plots:
            names = list(vectors)
            columns = np.column_stack([np.asarray(vectors[name]) for name in names])
            is_complex = np.iscomplexobj(columns)

            # Write header
            lines = ["Title: synthetic case", "Date: none", f"Plotname: {plotname}",
                     f"Flags: {'complex' if is_complex else 'real'}",
                     f"No. Variables: {len(names)}", f"No. Points: {columns.shape[0]}",
                     "Variables:"]
            lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
            lines.append("Binary:" if binary else "Values:")
            handle.write(("\n".join(lines) + "\n").encode())

            # Write values point by point
            if binary:
                if is_complex:
                    pairs = np.stack([columns.real, columns.imag], axis=-1)
                    handle.write(pairs.astype("<f8").tobytes())
                else:
                    handle.write(columns.astype("<f8").tobytes())
                continue
            for point, row in enumerate(columns):
                fields = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                          for value in row]
                handle.write(f" {point}\t{fields[0]}\n".encode())
                handle.write("".join(f"\t{field}\n" for field in fields[1:]).encode())
                handle.write(b"\n")


@pytest.fixture(scope="module")
def ngspice_files():
    # Run the deck once
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the reader cannot be checked against it")
    GENERATED.mkdir(parents=True, exist_ok=True)
    for old in GENERATED.glob("*.raw"):
        old.unlink()
    (GENERATED / "rc.cir").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=GENERATED,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return GENERATED


@pytest.fixture()
def scratch():
    folder = CASES / "generated" / "synthetic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_transient(vectors):
    assert list(vectors)[:4] == ["time", "v(in)", "v(out)", "i(v1)"]
    time = vectors["time"]
    assert time[0] == 0.0 and np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(20e-9)

    # Compare source node with its expression
    expected = DC_LEVEL + SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_FREQ * time)
    np.testing.assert_allclose(vectors["v(in)"], expected, rtol=0, atol=1e-9)

    # Check source current from the resistor
    current = -(vectors["v(in)"] - vectors["v(out)"]) / RESISTANCE
    np.testing.assert_allclose(vectors["i(v1)"], current, rtol=0, atol=1e-10)
    assert np.ptp(vectors["v(out)"]) < np.ptp(vectors["v(in)"])


def check_ac(vectors):
    freq = vectors["frequency"]
    assert freq.dtype == np.float64
    assert freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(1e10)
    assert vectors["v(out)"].dtype == np.complex128

    # Compare with the divider response
    admittance = 1 / RESISTANCE + 1 / LOAD + 2j * np.pi * freq * CAPACITANCE
    expected = (1 / RESISTANCE) / admittance
    np.testing.assert_allclose(vectors["v(in)"], 1.0, rtol=1e-12)
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-9)


def test_ngspice_binary_transient(ngspice_files):
    check_transient(read_raw(ngspice_files / "rc_tran_binary.raw"))


def test_ngspice_ascii_transient(ngspice_files):
    check_transient(read_raw(ngspice_files / "rc_tran_ascii.raw"))


def test_ngspice_binary_ac(ngspice_files):
    check_ac(read_raw(ngspice_files / "rc_ac_binary.raw"))


def test_ngspice_ascii_ac(ngspice_files):
    check_ac(read_raw(ngspice_files / "rc_ac_ascii.raw"))


def test_ngspice_formats_agree(ngspice_files):
    binary = read_raw(ngspice_files / "rc_tran_binary.raw")
    ascii_ = read_raw(ngspice_files / "rc_tran_ascii.raw")
    assert list(binary) == list(ascii_)
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-13, atol=1e-25)


def test_ngspice_plot_selection(ngspice_files):
    path = ngspice_files / "rc_two_plots.raw"

    # Check operating point first
    point = read_raw(path)
    assert "time" not in point
    assert point["v(in)"] == pytest.approx([DC_LEVEL])
    assert point["v(out)"] == pytest.approx([DC_LEVEL * LOAD / (RESISTANCE + LOAD)])
    assert point["i(v1)"] == pytest.approx([-DC_LEVEL / (RESISTANCE + LOAD)])

    # Check transient second
    check_transient(read_raw(path, plot=1))
    with pytest.raises(RawFileError, match="plot 2"):
        read_raw(path, plot=2)


def test_ngspice_truncated_binary(ngspice_files, scratch):
    data = (ngspice_files / "rc_tran_binary.raw").read_bytes()
    for cut in (1, 8, 100):
        path = scratch / f"truncated_{cut}.raw"
        path.write_bytes(data[:-cut])
        with pytest.raises(RawFileError, match="truncated"):
            read_raw(path)


def test_ngspice_truncated_ascii(ngspice_files, scratch):
    lines = (ngspice_files / "rc_tran_ascii.raw").read_text().splitlines(keepends=True)
    path = scratch / "truncated_ascii.raw"
    path.write_text("".join(lines[:-7]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_synthetic_order_real(scratch):
    time = np.arange(6) * 1e-9
    vectors = {"time": time, "v(a)": 10 + np.arange(6), "v(b)": -np.arange(6) * 0.5}
    for binary in (True, False):
        path = scratch / f"order_real_{binary}.raw"
        write_raw(path, [("Transient Analysis", vectors)], binary)
        result = read_raw(path)
        assert list(result) == ["time", "v(a)", "v(b)"]
        # Allow for 16 significant digits in ASCII
        for name, expected in vectors.items():
            np.testing.assert_allclose(result[name], expected, rtol=0 if binary else 1e-15)


def test_synthetic_order_complex_and_second_plot(scratch):
    freq = np.array([1e6, 1e7, 1e8]) + 0j
    first = {"frequency": freq, "v(a)": np.array([1 + 2j, 3 - 4j, -5 + 6j])}
    second = {"time": np.array([0.0, 1.0]), "V(Upper)": np.array([7.0, 8.0])}
    for binary in (True, False):
        path = scratch / f"order_complex_{binary}.raw"
        write_raw(path, [("AC Analysis", first), ("Transient Analysis", second)], binary)

        # Check complex plot
        result = read_raw(path)
        assert result["frequency"].dtype == np.float64
        np.testing.assert_allclose(result["frequency"], freq.real, rtol=1e-15)
        np.testing.assert_allclose(result["v(a)"], first["v(a)"], rtol=1e-15)

        # Check lower-case keys of the second plot
        result = read_raw(path, plot=1)
        np.testing.assert_array_equal(result["v(upper)"], [7.0, 8.0])


def test_missing_file():
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(CASES / "no_such_file.raw")


def test_garbled_header_file():
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(CASES / "garbled_header.raw")


def test_truncated_values_file():
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(CASES / "truncated_values.raw")


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 4", "No. Points: lots", "No. Points"),
    ("No. Points: 4", "No. Points: 0", "at least 1"),
    ("No. Points: 4\n", "", "lacks No. Points"),
    ("Flags: real", "Flags: real sideways", "unsupported flags"),
    ("Flags: real", "Flags: real unpadded", "unsupported flags"),
    ("\t1\tv(a)\tvoltage", "\t1\tv(a)", "bad variable line"),
    ("\t1\tv(a)\tvoltage", "\t1\tv(time)\tvoltage\n\t2\tv(x)\tvoltage", "garbled"),
    ("Variables:", "Variable list:", "unknown header field"),
])
def test_bad_headers(scratch, old, new, message):
    vectors = {"time": np.arange(4.0), "v(a)": np.ones(4)}
    path = scratch / "header_base.raw"
    write_raw(path, [("Transient Analysis", vectors)], binary=False)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_empty_file(scratch):
    path = scratch / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_non_finite_values(scratch):
    vectors = {"time": np.arange(4.0), "v(a)": np.array([0.0, np.nan, 1.0, 2.0])}
    for binary in (True, False):
        path = scratch / f"non_finite_{binary}.raw"
        write_raw(path, [("Transient Analysis", vectors)], binary)
        with pytest.raises(RawFileError, match="non-finite"):
            read_raw(path)


def test_extra_ascii_fields(scratch):
    vectors = {"time": np.arange(3.0), "v(a)": np.ones(3)}
    path = scratch / "extra.raw"
    write_raw(path, [("Transient Analysis", vectors)], binary=False)
    path.write_text(path.read_text() + " 3\t3.0\n\t1.0\n")
    with pytest.raises(RawFileError, match="more fields"):
        read_raw(path)


def test_bad_plot_index(scratch):
    with pytest.raises(ValueError):
        read_raw(CASES / "truncated_values.raw", plot=-1)


def test_flat_name_joins_the_inner_path():
    assert raw.flat_name("v(xdut.xvco.xcore.x_p)") == "v(xdut.xvco_xcore_x_p)"
    assert raw.flat_name("v(xdut.out_p)") == "v(xdut.out_p)"
    assert raw.flat_name("v(tank_p)") == "v(tank_p)"


def test_vector_takes_either_name():
    run = {"v(xdut.xvco_tail)": np.array([0.5]), "v(xdut.out_p)": np.array([0.6])}
    assert raw.vector(run, "v(xdut.xvco.tail)")[0] == 0.5
    assert raw.vector(run, "v(xdut.out_p)")[0] == 0.6


def test_vector_missing_fails():
    with pytest.raises(raw.RawFileError):
        raw.vector({"v(tank_p)": np.array([1.0])}, "v(xdut.xvco.tail)")
