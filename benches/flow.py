"""Flow bench: the band-select logic through the stock OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from pqo.flowreport import (FlowReportError, read_sta_figures, read_text,  # noqa: E402
                            route_violations, worst_corner)

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
FLOW_SUBDIR = "ihp-sg13g2/pqo_bandsel/base"

# Timing is judged at the flow's two corners; power is read at typical.
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
STA_MINUTES = 5


class FlowFailed(RuntimeError):
    """Raised when the flow or an OpenROAD session does not finish cleanly."""


def log_tail(path, lines=30):
    text = path.read_text(errors="replace") if path.is_file() else ""
    return "\n".join(text.splitlines()[-lines:])


def run_flow(work):
    """Run flow/run.sh in work, with its output in work/flow.log."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    print(f"flow: running {FLOW_SCRIPT.relative_to(ROOT)} in {work}", flush=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as stream:
        result = subprocess.run(["bash", str(FLOW_SCRIPT), str(work)], stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise FlowFailed(f"the flow stopped with exit code {result.returncode}:\n{log_tail(log)}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", flush=True)


def corner_figures(work, corner):
    """Run benches/flow_sta.tcl at one corner and read its figures."""
    figures = work / f"sta_{corner}.txt"
    log = work / f"sta_{corner}.log"
    figures.unlink(missing_ok=True)
    env = dict(os.environ, FLOW_RESULTS=str(work / "results" / FLOW_SUBDIR), STA_CORNER=corner,
               STA_LIBERTY=str(LIBERTY / CORNERS[corner]), STA_SDC=str(SDC), STA_FIGURES=str(figures))
    print(f"flow: timing at {corner}", flush=True)
    with log.open("w") as stream:
        try:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                    stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=env, timeout=STA_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowFailed(f"OpenROAD at {corner} ran over {STA_MINUTES} minutes") from None
    if result.returncode != 0:
        raise FlowFailed(f"OpenROAD at {corner} stopped with exit code {result.returncode}:\n{log_tail(log)}")
    values = read_sta_figures(read_text(figures))
    if values["corner"] != corner:
        raise FlowReportError(f"{figures} holds corner {values['corner']!r}, not {corner!r}")
    print(f"flow: {corner}: setup {values['setup_slack_ns']:.4f} ns, hold {values['hold_slack_ns']:.4f} ns, "
          f"antenna {values['antenna_violations']}", flush=True)
    return values


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowFailed("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)

    # Routing violations
    routed = route_violations(read_text(work / "reports" / FLOW_SUBDIR / "5_route_drc.rpt"),
                              read_text(work / "logs" / FLOW_SUBDIR / "5_2_route.log"))
    print(f"flow: {routed} detailed-routing violations", flush=True)

    # Timing one corner a session
    corners = {corner: corner_figures(work, corner) for corner in CORNERS}
    timing = {corner: corners[corner] for corner in TIMING_CORNERS}
    setup_corner, setup = worst_corner(timing, "setup_slack_ns")
    hold_corner, hold = worst_corner(timing, "hold_slack_ns")
    antenna = max(values["antenna_violations"] for values in corners.values())
    design = corners[POWER_CORNER]
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print("flow: power from the typical Liberty (typ_1p20V_25C) with the default activity")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routed + antenna}")
    print(f"cells = {design['cells']}")
    print(f"area_um2 = {design['area_um2']:.1f}")
    print(f"power_uw = {design['power_uw']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowFailed, FlowReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
