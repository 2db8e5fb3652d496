import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bpsdm.flow import antenna_violations, cell_count, drc_violations, worst_slack  # noqa: E402
from bpsdm.records import RecordError  # noqa: E402

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "notch_cal", "base"
THREADS = "2"
CORNERS = ("slow", "fast")


def make_args():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RecordError("FLOW_HOME does not name an ORFS flow folder")
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"FLOW_HOME={flow_home}",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"FLOW_VARIANT={VARIANT}",
        f"LOG_DIR={WORK / 'logs' / tail}",
        f"OBJECTS_DIR={WORK / 'objects' / tail}",
        f"REPORTS_DIR={WORK / 'reports' / tail}",
        f"RESULTS_DIR={WORK / 'results' / tail}",
        f"NUM_CORES={THREADS}",
    ]


def run(command, log, env=None):
    # the tools' own output goes to a log, so that only the figures reach stdout; KLayout keeps its
    # settings in build/flow too, not in the home folder
    env = dict(env or os.environ, KLAYOUT_HOME=str(WORK / "klayout"))
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise RecordError(f"{' '.join(command[:3])} ... failed with exit {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def lib_files(args, corner):
    key = f"{corner.upper()}_LIB_FILES"
    text = run(args + [f"print-{key}"], WORK / f"print_{corner}.log")
    for line in text.splitlines():
        if line.startswith(f"{key}:"):
            files = line.split(":", 1)[1].split()
            if files and all(Path(f).is_file() for f in files):
                return files
    raise RecordError(f"the flow names no {key}")


def main(reuse=False):
    start = time.time()
    args = make_args()
    if not reuse:
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        run(args + ["finish"], WORK / "flow.log")

    tail = Path(PLATFORM) / DESIGN / VARIANT
    results, reports, logs = (WORK / kind / tail for kind in ("results", "reports", "logs"))
    figures = {}
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise RecordError(f"{drc_report} is missing")
    figures["drc_violations"] = drc_violations(drc_report.read_text(), (logs / "5_2_route.log").read_text())

    cells = None
    for corner in CORNERS:
        env = dict(os.environ,
                   LIB=" ".join(lib_files(args, corner)),
                   ODB=str(results / "6_final.odb"),
                   SPEF=str(results / "6_final.spef"),
                   SDC=str(FLOW / "constraint.sdc"),
                   ANTENNA=str(WORK / "antennas.rpt") if corner == CORNERS[0] else "")
        for name in ("ODB", "SPEF"):
            if not Path(env[name]).is_file():
                raise RecordError(f"{env[name]} is missing")
        log = run(["openroad", "-no_init", "-exit", "-threads", THREADS, str(FLOW / "sta.tcl")],
                  WORK / f"sta_{corner}.log", env)
        where = f"sta_{corner}.log"
        if corner == CORNERS[0]:
            # a net that breaks the rule counts once, however many of its gates it breaks it at
            nets, _pins = antenna_violations(log, where)
            figures["antenna_violations"] = nets
            cells = cell_count(log, where)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(log, "setup", where)
        figures[f"hold_slack_{corner}_ns"] = worst_slack(log, "hold", where)

    for name in ("drc_violations", "antenna_violations"):
        print(f"{name} = {figures[name]}")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"cells = {cells}")
    print(f"flow_minutes = {(time.time() - start) / 60:.1f}")


if __name__ == "__main__":
    try:
        # --reuse reads the last run's layout again, without running the flow
        main(reuse="--reuse" in sys.argv[1:])
    except (RecordError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
