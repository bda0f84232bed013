import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import model  # noqa: E402

CYCLES = 2 ** 20
AMPLITUDE = 0.8e-3
SOURCES = ("sampling", "white", "flicker")
ESTIMATE = "(ngspice has no periodic noise analysis)"


def run(folder, characterised, frequency, seed, noise):
    settings = model.settings_from(characterised, noise=noise)
    name = "_".join(noise) or "quiet"
    return model.run_model(folder, settings, CYCLES, amplitude=AMPLITUDE, frequency=frequency, seed=seed, name=name)


def output_noise(table, frequency):
    return model.inband_noise(model.output_voltage(table), frequency)


def main():
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    frequency = model.coherent_frequency(10e3, CYCLES)
    try:
        folder, characterised = model.characterise_run()
        table = run(folder, characterised, frequency, seed, SOURCES)
        total = output_noise(table, frequency)
        quiet = output_noise(run(folder, characterised, frequency, seed, ()), frequency)
        # each source is added to the sampled input, so its in-band share is read on its own column
        alone = {source: model.inband_noise(table[f"{source}_noise"], frequency) for source in SOURCES}
    except model.ModelError as error:
        print(f"model_dr: {error}", file=sys.stderr)
        return 1

    print(f"dr_db = {model.dynamic_range_db(total):.2f}")
    print(f"tone_hz = {frequency:.2f}")
    print(f"inband_noise_v2 = {total:.4g}")
    print(f"noise_quiet_v2 = {quiet:.4g}")
    for source, power in alone.items():
        print(f"noise_{source}_v2 = {power:.4g}")
    print(f"ota1_white_nv_rthz = {characterised['ota1_white_v_rthz'] * 1e9:.4g}")
    print(f"ota1_flicker_nv_rthz_10k = {characterised['ota1_flicker_v_rthz_10k'] * 1e9:.4g}")
    print(f"y1_peak_mv = {np.max(np.abs(table['y1'])) * 1e3:.4g}")
    print(f"y2_peak_mv = {np.max(np.abs(table['y2'])) * 1e3:.4g}")
    print(f"note: dr_db, inband_noise_v2, noise_sampling_v2, noise_white_v2, noise_flicker_v2 and the ota1 densities "
          f"are .noise estimates {ESTIMATE}; noise_quiet_v2 is the model with every noise source off")
    return 0


if __name__ == "__main__":
    sys.exit(main())
