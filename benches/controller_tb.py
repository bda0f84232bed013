import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zoomadc import controller  # noqa: E402

SOURCES = ["rtl/zoom_clock_gate.sv", "rtl/zoom_controller.sv", "benches/controller_tb.sv"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller_tb")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "controller_tb.vvp"
    log = work / "controller_tb.log"

    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "controller_tb"]
    compiled = subprocess.run(compile_command + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True, cwd=work)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        sys.exit(f"iverilog failed with status {compiled.returncode}")

    with open(log, "w") as out:
        status = subprocess.run(["vvp", "-n", str(image)], stdout=out, stderr=subprocess.STDOUT, cwd=work).returncode
    text = log.read_text()
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if line.startswith(("FAIL", "reset:"))))
    if status:
        sys.exit(f"vvp failed with status {status}")

    try:
        figures = controller.parse_bench_log(text)
    except controller.ReportError as error:
        sys.exit(f"{log}: {error}")
    for name in controller.BENCH_FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
