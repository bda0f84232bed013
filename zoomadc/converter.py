import os
import sys
from pathlib import Path

import numpy as np

LSB = 1.68 / 32
COLUMNS = ("vin", "ptop", "kval", "valid", "bitval", "y1", "y2", "integ")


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
        # read the code a little after the strobe, once the output buffers have settled
        value = float(np.interp(strobe + 5e-9, table["time"], table["kval"]))
        code = round(value)
        if abs(value - code) > 0.25 or not 0 <= code <= 31:
            raise MeasurementError(f"code {value:.3f} at {strobe:.4e} s is not a whole code")
        codes.append(code)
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


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    arguments = argv if argv is not None else sys.argv[1:]
    start = float(arguments[0]) if arguments else 1e-6
    cycles = int(arguments[1]) if len(arguments) > 1 else 100
    try:
        table = read_table(folder / "converter.dat")
        report = coarse_report(table, supply, start, cycles)
    except MeasurementError as error:
        print(f"converter post: {error}", file=sys.stderr)
        return 1
    print(f"coarse_error_lsb = {report['coarse_error_lsb']:.4f}")
    print(f"coarse_samples = {report['samples']}")
    print(f"coarse_worst_sample = {report['worst_sample']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
