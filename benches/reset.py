"""Band-select logic reset test"""

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo.logicsim import LogicRunError, icarus_cell_models, reset_summary, run_tool  # noqa: E402

RTL = "rtl/pqo_bandsel.sv"
BENCH = "rtl/pqo_bandsel_reset_tb.sv"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = STDCELL / "verilog/sg13g2_stdcell.v"
PRIMITIVES = STDCELL / "verilog/sg13g2_udp.v"


def synthesise(work):
    """Gate netlist of pqo_bandsel from Yosys with the kit's cells."""
    netlist = work / "pqo_bandsel_netlist.v"
    script = "; ".join([
        f"read_slang {ROOT / RTL}",
        "synth -top pqo_bandsel",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"write_verilog -noattr {netlist}",
    ])

    # abc writes its scratch files under TMPDIR
    os.environ["TMPDIR"] = "/tmp"
    run_tool(["yosys", "-q", "-p", script], work / "yosys.log", cwd=work)
    text = netlist.read_text()
    if "module pqo_bandsel" not in text or "sg13g2_dfrbp" not in text:
        raise LogicRunError(f"{netlist} holds no pqo_bandsel with the kit's flip-flops")
    return netlist


def run(work, name, sources):
    """Outputs still unknown after reset for one design."""
    image = work / f"reset_{name}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], work / f"iverilog_{name}.log")
    output = run_tool(["vvp", "-n", image.name], work / f"vvp_{name}.log", cwd=work)
    unknown = reset_summary(output)
    for line in output.splitlines():
        if line.startswith("unknown "):
            print(f"reset: {name}: {line}")
    print(f"reset: {name}: {unknown} outputs unknown after reset", flush=True)
    return unknown


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    # RTL
    print("reset: RTL in Icarus", flush=True)
    total = run(work, "rtl", [ROOT / BENCH, ROOT / RTL])

    # Synthesised netlist with the kit's cell models
    print("reset: synthesising pqo_bandsel with Yosys", flush=True)
    netlist = synthesise(work)
    cells = work / "sg13g2_stdcell_icarus.v"
    cells.write_text(icarus_cell_models(CELL_MODELS.read_text()))
    print("reset: netlist in Icarus", flush=True)
    total += run(work, "netlist", [ROOT / BENCH, netlist, cells, PRIMITIVES])

    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    try:
        main()
    except (LogicRunError, KeyError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
