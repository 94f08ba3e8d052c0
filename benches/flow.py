"""Flow bench: aaric_logic through the kit's stock OpenROAD flow, routed and timed.

The flow runs in the bench's own folder from the RTL to its final report, with
the slow and fast Liberty and the SDC's 5% derate. The worst setup and hold
slack over both corners and the router's violations are read from the flow's
own metrics and DRC report. flow/timing.tcl then reads each domain's slack on
the routed design and its extracted parasitics, one Liberty at a time.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import flow, ngspice  # noqa: E402

# signoff starts the flow after the rows' first 22 runs, as their ring decks
# end, so it takes up to four threads. On one thread it ended the rows 8
# minutes after their last ngspice run.
CORES = min(4, os.cpu_count() or 1)


class FlowFailed(Exception):
    pass


def log(text):
    print(text, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowFailed(f"{name} not set")
    return value


def tail(path, lines=30):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])


def flow_make(work, flow_home, *targets):
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", *targets]


def run_flow(work, flow_home):
    output = work / "flow.log"
    with open(output, "w") as stream:
        status = subprocess.run(flow_make(work, flow_home, f"NUM_CORES={CORES}", "finish"), cwd=work,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowFailed(f"the stock flow exited {status}:\n{tail(output)}")


def flow_corners(work, flow_home):
    """{corner: Liberty} as flow/config.mk gives them to the flow, one file a corner."""
    def printed(*names):
        result = subprocess.run(flow_make(work, flow_home, "-s", *(f"print-{name}" for name in names)), cwd=work,
                                capture_output=True, text=True)
        values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
        if result.returncode != 0 or set(values) != set(names):
            raise FlowFailed(f"the flow did not print {', '.join(names)}:\n{result.stderr.strip()}")
        return values

    corners = printed("CORNERS")["CORNERS"].split()
    files = printed(*(f"{corner.upper()}_LIB_FILES" for corner in corners))
    liberty = {corner: files[f"{corner.upper()}_LIB_FILES"].split() for corner in corners}
    if not corners or any(len(paths) != 1 for paths in liberty.values()):
        raise FlowFailed(f"the flow's corners are {liberty}, not one Liberty file each")
    return {corner: paths[0] for corner, paths in liberty.items()}


def domain_slacks(work, flow_home):
    results = work / "results" / flow.PLATFORM / flow.DESIGN / "base"
    spef = results / "6_final.spef"
    if not spef.is_file():
        raise FlowFailed(f"{spef}: the flow wrote no parasitics")
    lines = []
    for corner, liberty in flow_corners(work, flow_home).items():
        env = dict(os.environ, CORNER=corner, LIBERTY=liberty,
                   ODB=str(results / "6_final.odb"), SDC=str(results / "6_final.sdc"), SPEF=str(spef),
                   RC=f"{flow_home}/platforms/sky130hd/setRC.tcl")
        result = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "timing.tcl")], cwd=work,
                                env=env, capture_output=True, text=True)
        (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowFailed(f"timing at the {corner} corner exited {result.returncode}:\n"
                             + (result.stderr.strip() or result.stdout[-2000:]))
        lines += [line for line in result.stdout.splitlines() if line.startswith("slack ")]
    return lines


def main():
    work = Path(environment("SIGNOFF_DIR")).resolve()
    flow_home = environment("FLOW_HOME")

    run_flow(work, flow_home)
    figures = flow.read(work)
    for line in domain_slacks(work, flow_home):
        log(line)
    log(f"die {figures.die_area:.0f} um2, core {figures.core_area:.0f} um2, standard cells {figures.cell_area:.0f} um2")

    print(f"setup_slack_ns = {figures.setup_slack:.3f}")
    print(f"hold_slack_ns = {figures.hold_slack:.3f}")
    print(f"drc_violations = {figures.violations}")
    print(f"die_area_um2 = {figures.die_area:.0f}")
    print(f"cell_area_um2 = {figures.cell_area:.0f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (FlowFailed, flow.ReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
