import json
import os
import resource
import statistics
import sys
import zlib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import model  # noqa: E402

RECORDS = 10
SOURCES = ("sampling", "white", "flicker")
COLUMNS = tuple(f"{source}_noise" for source in SOURCES)
ESTIMATE = "(ngspice has no periodic noise analysis)"


def noise_seeds(corner, sample, count=RECORDS):
    """Seeds of the model's noise records, fixed by the corner and the mismatch sample.

    crc32 rather than hash(), whose value for a string changes from one Python process to the next.
    """
    return [zlib.crc32(f"{corner} {sample} {record}".encode()) for record in range(count)]


def cpu_seconds():
    """Processor time of this bench and every program it ran, characterisation included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spread(folder, groups):
    """dr_db of single records and of groups of RECORDS, on the characterisation that a model_dr run saved."""
    folder = Path(folder)
    characterised = json.loads((folder / "characterised.json").read_text())
    settings = model.settings_from(characterised)
    seeds = noise_seeds("spread", folder.name, groups * RECORDS)
    figures = model.dynamic_range(folder / "spread", settings, seeds, name="spread")
    singles = figures["record_dr_db"]
    noise = [model.FULL_SCALE_POWER / 10 ** (value / 10) for value in singles]
    grouped = [model.decibels(model.FULL_SCALE_POWER, statistics.fmean(noise[index:index + RECORDS]))
               for index in range(0, len(noise), RECORDS)]
    print(f"folder: {folder}")
    print(f"single records: {len(singles)}, dr_db {min(singles):.2f} to {max(singles):.2f}, "
          f"standard deviation {statistics.stdev(singles):.2f} dB")
    print(f"groups of {RECORDS}: {len(grouped)}, dr_db {min(grouped):.2f} to {max(grouped):.2f}, "
          f"standard deviation {statistics.stdev(grouped):.2f} dB")
    print(f"all {len(singles)} records: dr_db {figures['dr_db']:.2f}, tone {figures['tone_dbfs']:.2f} dBFS")
    print("group dr_db: " + " ".join(f"{value:.2f}" for value in grouped))
    return 0


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    sample = os.environ.get("SIGNOFF_SEED", "").strip() or "nominal"
    if not corner:
        print("model_dr: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    seeds = noise_seeds(corner, sample)
    try:
        folder, characterised = model.characterise_run()
        (folder / "characterised.json").write_text(json.dumps(characterised, indent=1) + "\n")
        settings = model.settings_from(characterised)
        figures = model.dynamic_range(folder, settings, seeds, columns=COLUMNS)
        quiet = model.dynamic_range(folder, model.settings_from(characterised, noise=()), seeds[:1], name="quiet")
    except model.ModelError as error:
        print(f"model_dr: {error}", file=sys.stderr)
        return 1

    print(f"dr_db = {figures['dr_db']:.2f}")
    print(f"tone_dbfs = {figures['tone_dbfs']:.2f}")
    print(f"tone_hz = {figures['frequency_hz']:.2f}")
    print(f"inband_noise_v2 = {figures['noise_v2']:.4g}")
    print(f"noise_quiet_v2 = {quiet['noise_v2']:.4g}")
    for source, column in zip(SOURCES, COLUMNS):
        print(f"noise_{source}_v2 = {figures[column]:.4g}")
    print(f"record_dr_db_low = {min(figures['record_dr_db']):.2f}")
    print(f"record_dr_db_high = {max(figures['record_dr_db']):.2f}")
    print(f"ota1_white_nv_rthz = {characterised['ota1_white_v_rthz'] * 1e9:.4g}")
    print(f"ota1_flicker_nv_rthz_10k = {characterised['ota1_flicker_v_rthz_10k'] * 1e9:.4g}")
    print(f"y1_peak_mv = {figures['y1_peak_v'] * 1e3:.4g}")
    print(f"y2_peak_mv = {figures['y2_peak_v'] * 1e3:.4g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"note: {len(seeds)} records of {model.RECORD_CYCLES} cycles, noise seeds {', '.join(map(str, seeds))} "
          f"from corner {corner} and sample {sample}")
    print(f"note: dr_db, inband_noise_v2, noise_sampling_v2, noise_white_v2, noise_flicker_v2 and the ota1 densities "
          f"are .noise estimates {ESTIMATE}; noise_quiet_v2 is the model with every noise source off")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["spread"]:
        if len(sys.argv) != 4 or not sys.argv[3].isdigit() or int(sys.argv[3]) < 2:
            sys.exit("usage: model_dr.py spread MODEL_DR_RUN_FOLDER GROUPS (at least 2)")
        sys.exit(spread(sys.argv[2], int(sys.argv[3])))
    sys.exit(main())
