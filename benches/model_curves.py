import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import model, spectrum  # noqa: E402

CYCLES = 2 ** 20
FULL_SCALE = 0.8
LEVELS_DBFS = (-120, -110, -100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0)
SPECTRUM_LEVELS_DBFS = (-60, 0)
PLOT_BINS = 300


def tone_snr_db(values, frequency):
    noise, tone = model.inband_powers(values, frequency)
    return model.decibels(tone, noise)


def log_binned(freqs, power, low=100.0, high=1e6):
    """Mean density in dBFS/Hz over log-spaced bins, for plotting."""
    step = freqs[1] - freqs[0]
    edges = np.geomspace(low, high, PLOT_BINS + 1)
    rows = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (freqs >= start) & (freqs < stop)
        if np.any(inside):
            density = np.mean(power[inside]) / step
            rows.append((math.sqrt(start * stop), 10 * math.log10(density / model.FULL_SCALE_POWER)))
    return rows


def main():
    frequency = model.coherent_frequency(10e3, CYCLES)
    try:
        folder, characterised = model.characterise_run()
        settings = model.settings_from(characterised)

        # signal-to-noise against input level
        with (folder / "model_levels.txt").open("w") as levels:
            levels.write("level_dbfs snr_db\n")
            for level in LEVELS_DBFS:
                amplitude = FULL_SCALE * 10 ** (level / 20)
                table = model.run_model(folder, settings, CYCLES, amplitude=amplitude, frequency=frequency, name="level")
                snr = tone_snr_db(model.output_voltage(table), frequency)
                levels.write(f"{level} {snr:.3f}\n")
                print(f"snr_db_m{-level}_dbfs = {snr:.2f}")

        # output spectra, log-binned
        for level in SPECTRUM_LEVELS_DBFS:
            amplitude = FULL_SCALE * 10 ** (level / 20)
            table = model.run_model(folder, settings, CYCLES, amplitude=amplitude, frequency=frequency, name="spectrum")
            freqs, power = spectrum.spectrum(model.output_voltage(table), model.SAMPLE_RATE)
            with (folder / f"model_spectrum_{-level}dbfs.txt").open("w") as curve:
                curve.write("frequency density_dbfs_hz\n")
                for centre, density in log_binned(freqs, power):
                    curve.write(f"{centre:.6g} {density:.3f}\n")
            noise, _ = model.inband_powers(model.output_voltage(table), frequency)
            print(f"dr_db_m{-level}_dbfs = {model.decibels(model.FULL_SCALE_POWER, noise):.2f}")
    except (model.ModelError, spectrum.SpectrumError) as error:
        print(f"model_curves: {error}", file=sys.stderr)
        return 1
    print("note: the noise in these curves rests on kT/C and ota1 noise densities that are .noise estimates "
          "(ngspice has no periodic noise analysis)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
