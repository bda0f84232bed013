import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import model  # noqa: E402

CYCLES = 2 ** 20
SWING_CYCLES = 2 ** 14
SMALL = 0.8e-3
FULL_SCALE = 0.8
OVER_RANGE = 0.85
RANGE = 0.84

# ten records a point, as model_dr takes, because one record's in-band noise spreads by about 1.3 dB
SEEDS = tuple(range(1, 11))


def dynamic_range(folder, settings, m=1, name="dr"):
    return model.dynamic_range(folder, settings, SEEDS, cycles=CYCLES, amplitude=SMALL, m=m, name=name)["dr_db"]


def full_scale_peaks(folder, settings, m, amplitude=FULL_SCALE, name="swing"):
    table = model.run_model(folder, settings, SWING_CYCLES, m=m, amplitude=amplitude, frequency=10e3, name=name)
    return table, np.max(np.abs(table["y1"])), np.max(np.abs(table["y2"]))


def main():
    try:
        folder, characterised = model.characterise_run()
        settings = model.settings_from(characterised)

        # zoom over-range pins
        peaks = {}
        for m in (1, 2, 3):
            print(f"dr_db_m{m} = {dynamic_range(folder, settings, m=m):.2f}")
            _, peak_y1, peak_y2 = full_scale_peaks(folder, settings, m)
            peaks[m] = peak_y1
            print(f"y1_peak_full_scale_mv_m{m} = {peak_y1 * 1e3:.1f}")
            print(f"y2_peak_full_scale_mv_m{m} = {peak_y2 * 1e3:.1f}")

        # over-range sine
        table, _, _ = full_scale_peaks(folder, settings, 1, amplitude=OVER_RANGE, name="over_range")
        events = model.over_range_events(table, RANGE, peaks[1])
        for name, value in events.items():
            print(f"{name} = {value}")

        # sampling capacitor, a1 kept
        for size in (0.5, 1, 2, 4):
            scaled = model.settings_from(characterised, sampling_scale=size / 2)
            print(f"dr_db_cs_{size:g}p = {dynamic_range(folder, scaled, name='cs'):.2f}")

        # loop order
        for order in (1, 2, 3):
            ordered = model.settings_from(characterised, order=order)
            print(f"dr_db_order_{order} = {dynamic_range(folder, ordered, name='order'):.2f}")
            _, peak_y1, _ = full_scale_peaks(folder, ordered, 1, name="order_swing")
            print(f"y1_peak_full_scale_mv_order_{order} = {peak_y1 * 1e3:.1f}")
    except model.ModelError as error:
        print(f"model_modes: {error}", file=sys.stderr)
        return 1
    print("note: every dr_db rests on kT/C and ota1 noise densities that are .noise estimates "
          "(ngspice has no periodic noise analysis)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
