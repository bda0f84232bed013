import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import converter, model, swing  # noqa: E402
from zoomadc.characterise import CharacteriseError, characterise  # noqa: E402

CYCLES = 100
ROOT = Path(__file__).resolve().parent.parent
STEP_FIGURES = ("step_y1_error_pct", "step_y2_error_pct", "step_sign_mismatches")
SHOWN = ("step_y1_error_pct", "step_y2_error_pct", "step_sign_mismatches", "free_code_mismatches", "swing_error_pct",
         "y2_error_pct", "sign_mismatches")


def halved_cs2(characterised):
    return dict(characterised, cs2_f=characterised["cs2_f"] / 2)


def quantiser_on_y1(characterised):
    return dict(characterised, weight_y2=0.0)


# name, folder and change to the characterisation of each model compared
SLIPS = {"as characterised": ("characterised", dict), "Cs2 halved": ("cs2_halved", halved_cs2),
         "w = y1": ("quantiser_on_y1", quantiser_on_y1)}


def corner_conditions(header):
    """Temperature and supply of a run, from the .temp and vdd lines of its signoff header."""
    text = Path(header).read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not temp or not vdd:
        raise converter.MeasurementError(f"{header} gives no .temp or no vdd")
    return float(temp[1]), float(vdd[1])


def step_limits(config=ROOT / "signoff" / "zoom_adc.toml"):
    """The upper limit of each step figure, from the project rows that hold it."""
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    limits = {row["figure"].split(".", 1)[1]: row["max"] for row in rows
              if row["figure"].split(".", 1)[1] in STEP_FIGURES and row["figure"].startswith("converter.")}
    if set(limits) != set(STEP_FIGURES):
        raise converter.MeasurementError(f"{config} holds no converter row with a max for "
                                         f"{', '.join(sorted(set(STEP_FIGURES) - set(limits)))}")
    return limits


def failed_rows(figures, limits):
    return [name for name, limit in limits.items() if figures[name] > limit]


def main(arguments):
    if len(arguments) != 2:
        print("usage: model_slips.py CONVERTER_RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = Path(arguments[0]).resolve(), Path(arguments[1]).resolve()
    try:
        limits = step_limits()
        data = run / "converter.dat"
        temp, supply = corner_conditions(run / "header.spice")
        records = swing.cycle_records(converter.read_table(data, swing.COLUMNS), supply, converter.FIRST_SAMPLE, CYCLES)

        # characterised again from the run's own header and netlist, so the keys are those of this tree
        os.environ.update(SIGNOFF_TEMP=str(temp), SIGNOFF_VDD=str(supply))
        characterised = characterise(output / "characterise", str(run / "header.spice"), str(run / "cells.spice"))
        results = {name: swing.compare(output / folder, records, slip(characterised))
                   for name, (folder, slip) in SLIPS.items()}
    except (CharacteriseError, converter.MeasurementError, model.ModelError, OSError) as error:
        print(f"model_slips: {error}", file=sys.stderr)
        return 1

    print(f"records: {data}, {CYCLES} cycles from {converter.FIRST_SAMPLE * 1e6:g} us, {temp:g} C, {supply:g} V")
    for name, figures in results.items():
        for figure in SHOWN:
            print(f"{name}: {figure} = {figures[figure]:.4g}")
        failed = failed_rows(figures, limits)
        print(f"{name}: step rows failed: {', '.join(failed) if failed else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
