import os
import sys
from pathlib import Path

import numpy as np

LSB = 1.68 / 32
SLOT = 62.5e-9
COLUMNS = ("vin", "ptop", "kval", "valid", "bitval", "y1", "y2", "integ", "rst")

# the converter decks release RST_N 2 ns after the clock edge at 1 us, and the controller takes its
# first sample two cycles later
FIRST_SAMPLE = 2e-6


class MeasurementError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = lines[0].split()
    if len(header) != len(columns) + 1:
        raise MeasurementError(f"{path}: header has {len(header)} columns, expected {len(columns) + 1}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns, start=1):
        table[name] = data[:, index]
    return table


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[edges], signal[edges + 1]
    fraction = (level - first) / (second - first)
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def sample_at(time, signal, instants):
    """Signal at the last record point at or before each instant.

    The array holds its sample from the instant on, while the pins dip as the
    bootstrap switches turn off; interpolating towards the next point would
    read part of that dip.
    """
    points = np.searchsorted(time, instants, side="right") - 1
    if np.any(points < 0):
        raise MeasurementError("sampling instant before the first record point")
    return signal[points]


def code_at(table, strobe):
    """The code on K a little after a strobe, once the output buffers have settled."""
    value = float(np.interp(strobe + 5e-9, table["time"], table["kval"]))
    code = round(value)
    if abs(value - code) > 0.25 or not 0 <= code <= 31:
        raise MeasurementError(f"code {value:.3f} at {strobe:.4e} s is not a whole code")
    return code


def codes_for_samples(table, supply, start, stop):
    """Pair each sampling instant in [start, stop) with the code strobed after it.

    The code of a sample is read at the first VALID rise after its sampling
    instant, and that rise must come before the next sampling instant.
    """
    half = supply / 2
    instants = crossings(table["time"], table["ptop"], half, rising=False)
    strobes = crossings(table["time"], table["valid"], half, rising=True)
    chosen = instants[(instants >= start) & (instants < stop)]
    if len(chosen) == 0:
        raise MeasurementError("no sampling instant in the window")

    codes = []
    for index, instant in enumerate(chosen):
        later = strobes[strobes > instant]
        if len(later) == 0:
            raise MeasurementError(f"sample at {instant:.4e} s has no code strobe")
        strobe = later[0]
        following = instants[instants > instant]
        if len(following) and following[0] < strobe:
            raise MeasurementError(f"sample at {instant:.4e} s has no strobe before the next sample")
        codes.append(code_at(table, strobe))
    return chosen, np.array(codes)


def coarse_errors(vin, codes, lsb=LSB):
    """Distance of each sampled input from the centre of its code, in LSB."""
    centres = (np.asarray(codes) - 15.5) * lsb
    return np.abs(np.asarray(vin) - centres) / lsb


def coarse_report(table, supply, start, cycles, period=500e-9):
    stop = start + cycles * period
    instants, codes = codes_for_samples(table, supply, start - period / 4, stop - period / 4)
    if len(instants) != cycles:
        raise MeasurementError(f"{len(instants)} samples in the window, expected {cycles}")
    vin = sample_at(table["time"], table["vin"], instants)
    errors = coarse_errors(vin, codes)
    return {"coarse_error_lsb": float(errors.max()), "samples": len(errors),
            "worst_sample": int(errors.argmax())}


def release_instant(table, supply):
    """The last rise of RST_N, which must stay high to the end of the record."""
    rises = crossings(table["time"], table["rst"], supply / 2, rising=True)
    falls = crossings(table["time"], table["rst"], supply / 2, rising=False)
    if len(rises) == 0:
        raise MeasurementError("RST_N never rises")
    if len(falls) and falls[-1] > rises[-1]:
        raise MeasurementError("RST_N is low at the end of the record")
    return float(rises[-1])


def release_report(table, supply):
    """Coarse error of every word strobed after the release of RST_N.

    A word belongs to the last sampling instant between the strobe before it (or the release) and its
    own strobe. A word with no such instant was converted from no tracked sample: it is counted, and
    read against the input at the s0 edge five slots before its strobe.
    """
    release = release_instant(table, supply)
    half = supply / 2
    instants = crossings(table["time"], table["ptop"], half, rising=False)
    strobes = crossings(table["time"], table["valid"], half, rising=True)
    strobes = strobes[strobes > release]
    if len(strobes) == 0:
        raise MeasurementError("no code strobe after the release")

    points = []
    untracked = 0
    previous = release
    for strobe in strobes:
        inside = instants[(instants > previous) & (instants < strobe)]
        if len(inside):
            points.append(inside[-1])
        else:
            points.append(strobe - 5 * SLOT)
            untracked += 1
        previous = strobe
    codes = [code_at(table, strobe) for strobe in strobes]
    errors = coarse_errors(sample_at(table["time"], table["vin"], np.array(points)), codes)
    return {"release_coarse_error_lsb": float(errors.max()), "release_words": len(errors),
            "release_untracked_words": untracked, "release_worst_word": int(errors.argmax())}


def print_reports(coarse, release):
    print(f"coarse_error_lsb = {coarse['coarse_error_lsb']:.4f}")
    print(f"coarse_samples = {coarse['samples']}")
    print(f"coarse_worst_sample = {coarse['worst_sample']}")
    print(f"release_coarse_error_lsb = {release['release_coarse_error_lsb']:.4f}")
    print(f"release_words = {release['release_words']}")
    print(f"release_untracked_words = {release['release_untracked_words']}")
    print(f"release_worst_word = {release['release_worst_word']}")


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    arguments = argv if argv is not None else sys.argv[1:]
    start = float(arguments[0]) if arguments else FIRST_SAMPLE
    cycles = int(arguments[1]) if len(arguments) > 1 else 100
    try:
        table = read_table(folder / "converter.dat")
        coarse = coarse_report(table, supply, start, cycles)
        release = release_report(table, supply)
    except MeasurementError as error:
        print(f"converter post: {error}", file=sys.stderr)
        return 1
    print_reports(coarse, release)
    return 0


if __name__ == "__main__":
    sys.exit(main())
