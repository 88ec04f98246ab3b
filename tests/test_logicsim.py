"""Tests of the Icarus run helpers"""

import sys

import pytest

from pqo.logicsim import LogicRunError, bench_summary, icarus_cell_models, read_count, reset_summary, run_tool

BENCH_OUTPUT = """band-select bench: power-up reset
FAIL 1725.000 ns, 40 MHz, window 0: word 1 counted 52, model 49.31 +- 1.01 (target 49)
  1850.000 ns, reference cycle: band 0x busy 1 done 0 fault 0
FAIL 3250.000 ns, 40 MHz, window 0: band 01, model's nearest word 2
FAIL 4775.000 ns, dead oscillator: fault 0 done 1, expected a fault at word 0
checks = 120
failures = 3
"""

RESET_OUTPUT = """reset test: clocks running, rst_n high, flip-flops unknown
unknown output 0 of instance 1 at 120.000 ns, clock edge
unknown band
unknown fault
unknown_before_reset = 12
unknown_outputs = 2
"""

CELL_MODEL = """module sg13g2_a21o_1 (X, A1, A2, B1);
\tspecify
\t\tif (B1 == 1'b0)
\t\t\t(posedge A1 => (X : A1)) = (0.0,0.0);
\t\tifnone 
\t\t\t(posedge A1 => (X : A1)) = (0.0,0.0);
\tendspecify
endmodule
"""


def test_bench_summary_reads_both_counts():
    print("bench summary with three failures of 120 checks")
    assert bench_summary(BENCH_OUTPUT) == (3, 120)


def test_bench_summary_passing_run():
    assert bench_summary("checks = 2003\nfailures = 0\n") == (0, 2003)


@pytest.mark.parametrize("text", [
    "",
    "checks = 120\n",
    "failures = 0\n",
    "checks = 120\nfailures = three\n",
    "checks = 120\nfailures =\n",
    "checks = 120\nfailures = -1\n",
    "checks = 120\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    BENCH_OUTPUT.replace("failures = 3", "failures = 2"),
    BENCH_OUTPUT.replace("failures = 3", "failures = 0"),
])
def test_bench_summary_rejects_bad_output(text):
    with pytest.raises(LogicRunError):
        bench_summary(text)


def test_read_count_ignores_longer_names():
    assert read_count("unknown_outputs_rtl = 4\nunknown_outputs = 1\n", "unknown_outputs") == 1


def test_reset_summary_counts_named_outputs():
    print("reset summary with band and fault unknown")
    assert reset_summary(RESET_OUTPUT) == 2


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("unknown_outputs = 2", "unknown_outputs = 1"),
    RESET_OUTPUT.replace("unknown_before_reset = 12", "unknown_before_reset = 0"),
    RESET_OUTPUT.replace("unknown_before_reset = 12\n", ""),
    RESET_OUTPUT.replace("unknown fault", "unknown clock"),
    RESET_OUTPUT.replace("unknown_outputs = 2", "unknown_outputs = 2.0"),
])
def test_reset_summary_rejects_bad_output(text):
    with pytest.raises(LogicRunError):
        reset_summary(text)


def test_cell_models_lose_ifnone_only():
    print("ifnone dropped from a cell model")
    text = icarus_cell_models(CELL_MODEL)
    assert "ifnone" not in text
    assert text.count("(posedge A1 => (X : A1))") == 2
    assert len(text.splitlines()) == len(CELL_MODEL.splitlines()) - 1


def test_cell_models_reject_inline_ifnone():
    with pytest.raises(LogicRunError):
        icarus_cell_models("\t\tifnone (posedge A1 => (X : A1)) = (0.0,0.0);\n")


def test_run_tool_returns_output(tmp_path):
    log = tmp_path / "tool.log"
    assert run_tool([sys.executable, "-c", "print('failures = 0')"], log) == "failures = 0\n"
    assert "failures = 0" in log.read_text()


@pytest.mark.parametrize("code", ["import sys; sys.exit(3)", "import os; os.abort()"])
def test_run_tool_raises_on_failure(tmp_path, code):
    with pytest.raises(LogicRunError):
        run_tool([sys.executable, "-c", code], tmp_path / "tool.log")


def test_run_tool_raises_on_missing_tool(tmp_path):
    with pytest.raises(LogicRunError):
        run_tool(["no-such-simulator-here"], tmp_path / "tool.log")
