import numpy as np

from zoomadc.converter import MeasurementError, crossings, sample_at

COLUMNS = ("vin", "ptop", "kval", "valid", "bitval", "y1", "y2", "integ")
PERIOD = 500e-9
DEAD_BAND = 5e-3


def cycle_records(table, supply, start, cycles, period=PERIOD):
    """Per-cycle input, code, bit, and y1 and y2 at the end of INTEG, from a converter run.

    Each sample's code and bit are read just after the first VALID rise that follows its sampling
    instant, and y1 and y2 at the last record point before the first INTEG fall after that strobe.
    Also returns y1 and y2 at the end of the INTEG before the first sample.
    """
    half = supply / 2
    time = table["time"]
    instants = crossings(time, table["ptop"], half, rising=False)
    strobes = crossings(time, table["valid"], half, rising=True)
    ends = crossings(time, table["integ"], half, rising=False)
    chosen = instants[(instants >= start - period / 4) & (instants < start + (cycles - 0.25) * period)]
    if len(chosen) != cycles:
        raise MeasurementError(f"{len(chosen)} samples in the window, expected {cycles}")

    codes, bits, integ_ends = [], [], []
    for instant in chosen:
        later = strobes[strobes > instant]
        if len(later) == 0 or later[0] > instant + period:
            raise MeasurementError(f"sample at {instant:.4e} s has no strobe within the cycle")
        strobe = later[0]
        code = float(np.interp(strobe + 5e-9, time, table["kval"]))
        bit = float(np.interp(strobe + 5e-9, time, table["bitval"])) / supply
        if abs(code - round(code)) > 0.25 or not 0 <= round(code) <= 31:
            raise MeasurementError(f"code {code:.3f} at {strobe:.4e} s is not a whole code")
        if 0.25 < bit < 0.75:
            raise MeasurementError(f"bit {bit:.3f} of the supply at {strobe:.4e} s is not a logic level")
        following = ends[ends > strobe]
        if len(following) == 0 or following[0] > instant + period:
            raise MeasurementError(f"sample at {instant:.4e} s has no end of INTEG within the cycle")
        codes.append(round(code))
        bits.append(int(bit > 0.5))
        integ_ends.append(following[0])

    before = ends[ends < chosen[0]]
    if len(before) == 0:
        raise MeasurementError("no INTEG before the first sample")
    points = np.array([before[-1]] + integ_ends)
    y1 = sample_at(time, table["y1"], points)
    y2 = sample_at(time, table["y2"], points)
    return {"input": sample_at(time, table["vin"], chosen), "code": np.array(codes), "bit": np.array(bits),
            "y1": y1[1:], "y2": y2[1:], "start": (float(y1[0]), float(y2[0]))}


def swing_error_pct(model_values, transistor_values):
    transistor = float(np.ptp(transistor_values))
    if not transistor > 0:
        raise MeasurementError("the transistors' swing is zero")
    return abs(float(np.ptp(model_values)) - transistor) / transistor * 100


def sign_mismatches(w, bits, quantizer_offset, dead_band=DEAD_BAND):
    """Cycles whose bit disagrees with the sign of w outside the dead band about the trip point."""
    margin = np.asarray(w) - quantizer_offset
    bits = np.asarray(bits)
    return int(np.sum((margin > dead_band) & (bits == 0)) + np.sum((margin < -dead_band) & (bits == 1)))


def offset_alignment(model_y1, transistor_y1, a1):
    """Input-referred offset that removes the steady drift of the replayed y1 from the transistors'.

    With the bits held, a constant input difference e moves y1 by a1 e every cycle, so the drift is
    fitted as a line through zero at the replay's start.
    """
    difference = np.asarray(model_y1) - np.asarray(transistor_y1)
    cycles = np.arange(1, len(difference) + 1)
    return -float(np.sum(difference * cycles) / np.sum(cycles * cycles)) / a1
