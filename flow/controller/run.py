import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from zoomadc import controller  # noqa: E402

FLOW = ROOT / "flow" / "controller"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def run(command, log, env, cwd):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status:
        sys.exit(f"{command[0]} failed with status {status}, see {log}")


def main():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / "ihp-sg13g2"
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller_flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ, PROJECT_ROOT=str(ROOT), NUM_CORES=os.environ.get("NUM_CORES", "2"))
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    run(make + ["finish"], work / "flow.log", env, ROOT)

    nickname = "zoom_controller"
    results = work / "results" / "ihp-sg13g2" / nickname / "base"
    reports = work / "reports" / "ihp-sg13g2" / nickname / "base"

    # each corner in a session of its own
    for corner, liberty in LIBERTY.items():
        log = work / f"timing_{corner}.log"
        corner_env = dict(env, FLOW_RESULTS=str(results), TIMING_LIBERTY=str(platform / "lib" / liberty),
                          TIMING_SDC=str(FLOW / "constraint.sdc"), RCX_RULES=str(platform / "rcx_patterns.rules"))
        run(["openroad", "-no_init", "-exit", "-threads", env["NUM_CORES"], str(FLOW / "timing.tcl")],
            log, corner_env, work)

    try:
        slacks = {corner: controller.parse_timing((work / f"timing_{corner}.log").read_text()) for corner in LIBERTY}
        violations = controller.read_route_violations(reports / "5_route_drc.rpt")
    except controller.ReportError as error:
        sys.exit(str(error))

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {controller.worst(slack[0] for slack in slacks.values()):.4f}")
    print(f"hold_slack_ns = {controller.worst(slack[1] for slack in slacks.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
