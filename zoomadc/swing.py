import numpy as np

from zoomadc import model
from zoomadc.converter import COLUMNS, MeasurementError, code_at, crossings, sample_at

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
        code = code_at(table, strobe)
        bit = float(np.interp(strobe + 5e-9, time, table["bitval"])) / supply
        if 0.25 < bit < 0.75:
            raise MeasurementError(f"bit {bit:.3f} of the supply at {strobe:.4e} s is not a logic level")
        following = ends[ends > strobe]
        if len(following) == 0 or following[0] > instant + period:
            raise MeasurementError(f"sample at {instant:.4e} s has no end of INTEG within the cycle")
        codes.append(code)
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


def step_error_pct(model_ends, transistor_ends, starts):
    """rms difference of the model's and the transistors' steps from the same starting states, in percent
    of the transistors' rms step."""
    starts = np.asarray(starts, dtype=float)
    transistor = np.asarray(transistor_ends, dtype=float) - starts
    error = np.asarray(model_ends, dtype=float) - np.asarray(transistor_ends, dtype=float)
    scale = float(np.sqrt(np.mean(transistor ** 2)))
    if not scale > 0:
        raise MeasurementError("the transistors' steps are zero")
    return float(np.sqrt(np.mean(error ** 2))) / scale * 100


def checked_length(records):
    """Cycles in a set of records, which must hold every field of cycle_records() at the same length."""
    try:
        fields = {name: np.asarray(records[name]) for name in ("input", "code", "bit", "y1", "y2")}
        start = [float(value) for value in records["start"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"records: {error}") from None
    cycles = len(fields["code"])
    if cycles == 0 or any(len(values) != cycles for values in fields.values()) or len(start) != 2:
        raise MeasurementError("records of unequal length")
    if not all(np.all(np.isfinite(values)) for values in fields.values()) or not np.all(np.isfinite(start)):
        raise MeasurementError("records hold a value that is not finite")
    if np.any((fields["code"] < 0) | (fields["code"] > 31)) or np.any((fields["bit"] != 0) & (fields["bit"] != 1)):
        raise MeasurementError("records hold a code outside 0 to 31 or a bit other than 0 and 1")
    return cycles


def compare(folder, records, characterised):
    """Replay a transistor run of cycle_records() in the model and compare the two.

    Three replays are made. The held replay drives the recorded codes and bits from the recorded
    start, the free replay takes only the inputs, and the step replay starts every cycle from the
    transistors' y1 and y2. With the bits held, y2 integrates a constant input difference e twice
    (a1 a2 e n^2 / 2 after n cycles), so the held replay's y2 and w are read on a second held replay
    whose ota1 offset takes up the steady drift of y1, and the step replay carries the agreement of
    both integrators and the quantiser. Raises MeasurementError or model.ModelError.
    """
    cycles = checked_length(records)
    settings = model.settings_from(characterised)
    replay = list(zip(records["input"], records["code"], records["bit"]))
    held = model.run_model(folder, settings, cycles, replay=replay, start=records["start"], name="replay")
    if list(held["code"]) != list(records["code"]) or list(held["bit"]) != list(records["bit"]):
        raise MeasurementError("the replay did not reproduce the recorded codes and bits")

    a1 = sum(settings["cs1_p"]) / settings["cint1"]
    alignment = offset_alignment(held["y1"], records["y1"], a1)
    aligned_settings = dict(settings, ota1_offset=settings["ota1_offset"] + alignment)
    aligned = model.run_model(folder, aligned_settings, cycles, replay=replay, start=records["start"], name="aligned")

    free = model.run_model(folder, settings, cycles, replay=replay, mode="free", start=records["start"], name="free")

    # each cycle starts from the state at the end of the INTEG before it
    y1_starts = np.concatenate([[records["start"][0]], records["y1"][:-1]])
    y2_starts = np.concatenate([[records["start"][1]], records["y2"][:-1]])
    states = [record + (y1, y2) for record, y1, y2 in zip(replay, y1_starts, y2_starts)]
    step = model.run_model(folder, settings, cycles, replay=states, mode="step", name="step")
    if list(step["code"]) != list(records["code"]) or list(step["bit"]) != list(records["bit"]):
        raise MeasurementError("the step replay did not reproduce the recorded codes and bits")

    return {
        "swing_error_pct": swing_error_pct(held["y1"], records["y1"]),
        "y2_error_pct": swing_error_pct(aligned["y2"], records["y2"]),
        "sign_mismatches": sign_mismatches(aligned["w"], records["bit"], settings["quantizer_offset"]),
        "step_y1_error_pct": step_error_pct(step["y1"], records["y1"], y1_starts),
        "step_y2_error_pct": step_error_pct(step["y2"], records["y2"], y2_starts),
        "step_sign_mismatches": sign_mismatches(step["w"], records["bit"], settings["quantizer_offset"]),
        "free_code_mismatches": int(np.sum(free["code"] != records["code"])),
        "alignment_offset_uv": alignment * 1e6,
        "aligned_swing_error_pct": swing_error_pct(aligned["y1"], records["y1"]),
        "unaligned_y2_error_pct": swing_error_pct(held["y2"], records["y2"]),
        "transistor_y1_swing_mv": float(np.ptp(records["y1"])) * 1e3,
        "model_y1_swing_mv": float(np.ptp(held["y1"])) * 1e3,
        "transistor_y2_swing_mv": float(np.ptp(records["y2"])) * 1e3,
        "model_y2_swing_mv": float(np.ptp(aligned["y2"])) * 1e3,
        "free_y1_swing_mv": float(np.ptp(free["y1"])) * 1e3,
        "free_swing_error_pct": swing_error_pct(free["y1"], records["y1"]),
    }
