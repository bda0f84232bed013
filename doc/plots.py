"""Datasheet curves from signoff run folders.

    python3 doc/plots.py loop RUN_FOLDER...   ota1 loop gain in INTEG from ota1_loop run folders
                                             (ota1_loop_integ.txt), written to doc/ota1_loop_gain.png
    python3 doc/plots.py swing [FOLDER]      first integrator peak swing per corner from the logs of
                                             every converter and converter_negative run under FOLDER
                                             (default build/signoff/zoom_adc), written to doc/int1_swing.png
    python3 doc/plots.py model RUN_FOLDER    the model's output spectra and signal-to-noise against level
                                             from a model_curves run folder, written to doc/model_spectrum.png
                                             and doc/model_levels.png

Needs matplotlib (doc/requirements.txt).
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zoomadc import reading  # noqa: E402

SWING_LIMIT_MV = 300.0
CORNER_ORDER = ("tt", "slow", "fast")


class PlotError(Exception):
    pass


def read_loop(folder):
    """Frequency, loop gain in dB and phase in degrees from an ota1_loop run folder."""
    return read_columns(Path(folder) / "ota1_loop_integ.txt", ("frequency", "loop_db", "loop_deg"), 10)


def read_peak(run_log):
    """The int1_peak_mv figure printed once in a converter run's log."""
    values = re.findall(r"(?m)^int1_peak_mv = (\S+)\s*$", Path(run_log).read_text())
    if len(values) != 1:
        raise PlotError(f"{run_log} prints int1_peak_mv {len(values)} times")
    value = reading.number(values[0], f"{run_log} int1_peak_mv", PlotError)
    if value <= 0:
        raise PlotError(f"{run_log} prints int1_peak_mv = {values[0]!r}")
    return value


def read_swings(folder):
    """{bench: {corner: peak mV}} from the converter run folders under a signoff folder."""
    swings = {}
    # converter is a command bench, whose printed figures are in command.log
    for bench, log in (("converter", "command.log"), ("converter_negative", "run.log")):
        for run_log in sorted((Path(folder) / "spec" / bench).glob(f"*/{log}")):
            swings.setdefault(bench, {})[run_log.parent.name] = read_peak(run_log)
    if not swings:
        raise PlotError(f"no converter log under {folder}/spec")
    return swings


def read_columns(path, names, least_rows):
    """Columns of a whitespace table whose first line names them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise PlotError(f"{path} does not start with the columns {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        row = [reading.number(word, f"{path}:{number}", PlotError) for word in line.split()]
        if len(row) != len(names):
            raise PlotError(f"{path}:{number} is not {len(names)} finite numbers")
        rows.append(row)
    if len(rows) < least_rows:
        raise PlotError(f"{path} holds {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def plot_loop(folders, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for folder in folders:
        frequency, gain, phase = read_loop(folder)
        label = Path(folder).name
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_swing(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    swings = read_swings(folder)
    corners = sorted({corner for runs in swings.values() for corner in runs}, key=corner_key)
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    width = 0.8 / len(swings)
    for index, (bench, runs) in enumerate(sorted(swings.items())):
        positions = [corners.index(corner) + (index - (len(swings) - 1) / 2) * width for corner in runs]
        axis.bar(positions, list(runs.values()), width, label=bench)
    axis.axhline(SWING_LIMIT_MV, color="red", linewidth=1, label="limit")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("peak |y1| (mV)")
    axis.set_ylim(0, SWING_LIMIT_MV * 1.15)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def plot_model(folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for level in (60, 0):
        frequency, density = read_columns(Path(folder) / f"model_spectrum_{level}dbfs.txt",
                                          ("frequency", "density_dbfs_hz"), 50)
        axis.semilogx(frequency, density, linewidth=0.8, label=f"{-level} dBFS")
    axis.axvspan(9950, 10050, color="grey", alpha=0.3, label="band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density (dBFS/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    spectrum_png = ROOT / "doc" / "model_spectrum.png"
    figure.savefig(spectrum_png)

    level, snr = read_columns(Path(folder) / "model_levels.txt", ("level_dbfs", "snr_db"), 5)
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    axis.plot(level, snr, marker="o", markersize=3)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("signal-to-noise in band (dB)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    levels_png = ROOT / "doc" / "model_levels.png"
    figure.savefig(levels_png)
    return levels_png


def main(arguments):
    if not arguments or arguments[0] not in ("loop", "swing", "model"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if arguments[0] == "loop":
            if len(arguments) < 2:
                raise PlotError("loop needs at least one ota1_loop run folder")
            png = ROOT / "doc" / "ota1_loop_gain.png"
            plot_loop(arguments[1:], png)
        elif arguments[0] == "model":
            if len(arguments) != 2:
                raise PlotError("model needs one model_curves run folder")
            png = plot_model(arguments[1])
        else:
            png = ROOT / "doc" / "int1_swing.png"
            plot_swing(arguments[1] if len(arguments) > 1 else ROOT / "build" / "signoff" / "zoom_adc", png)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"written {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
