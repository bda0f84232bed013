import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import comparator_trim  # noqa: E402
from zoomadc import converter, model, swing  # noqa: E402
from zoomadc.characterise import CharacteriseError, characterise, ngspice, parse_results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 100

# figures that the deck's control block prints
DECK_FIGURES = ("analog_power_uw", "int1_peak_mv", "boot_stress_v", "sample_margin_ns", "array_order_ns",
                "trial_order_ns")


def run_deck(folder, header, netlist):
    deck = comparator_trim.converter_deck(ROOT / "benches" / "converter.sp", header, netlist, folder)
    log = ngspice(folder, "converter", deck)
    return parse_results(log, DECK_FIGURES, prefix="")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"converter: {error} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2

    try:
        figures = run_deck(folder, header, netlist)
        table = converter.read_table(folder / "converter.dat")
        coarse = converter.coarse_report(table, supply, converter.FIRST_SAMPLE, CYCLES)
        release = converter.release_report(table, supply)
        records = swing.cycle_records(table, supply, converter.FIRST_SAMPLE, CYCLES)
    except (CharacteriseError, converter.MeasurementError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    converter.print_reports(coarse, release)

    # the model replays this run with the blocks characterised at the same corner and sample
    try:
        characterised = characterise(folder / "characterise", header, netlist)
        replayed = swing.compare(folder / "model", records, characterised)
    except (CharacteriseError, converter.MeasurementError, model.ModelError) as error:
        print(f"converter: model replay: {error}", file=sys.stderr)
        return 1
    for name, value in replayed.items():
        print(f"{name} = {value:.4g}")
    print(f"sign dead band: {swing.DEAD_BAND * 1e3:.0f} mV about the quantiser's trip point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
