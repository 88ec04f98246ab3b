"""Band-select logic bench"""

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo.logicsim import LogicRunError, bench_summary, run_tool  # noqa: E402

SOURCES = ("rtl/pqo_osc_model.sv", "rtl/pqo_bandsel.sv", "rtl/pqo_bandsel_tb.sv")
SEED = 1


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    # Compile
    print("logic: compiling the testbench with Icarus", flush=True)
    sources = [str(ROOT / source) for source in SOURCES]
    run_tool(["iverilog", "-g2012", "-o", str(work / "logic.vvp"), *sources], work / "iverilog.log")

    # Simulate
    print(f"logic: running the testbench, seed {SEED}", flush=True)
    output = run_tool(["vvp", "-n", "logic.vvp", f"+seed={SEED}"], work / "vvp.log", cwd=work)
    failures, checks = bench_summary(output)

    # Report
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"logic: {line}")
    print(f"logic: {checks} checks")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (LogicRunError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
