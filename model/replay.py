# ----------------------------------------------------------------------------
# replay.py   Transistor phase step replayed in the model
# ----------------------------------------------------------------------------

import numbers
from dataclasses import dataclass

import numpy as np

from .accumulator import split
from .params import DTC_CODES
from .plant import Plant


@dataclass(frozen=True)
class Start:
    band:     int
    vctrl:    float     # V, released at the start
    zero:     float     # V, on C1
    icp:      int
    first_fb: float     # s, first fb rising edge of the run


def _whole(name, values, low, high):
    if len(values) == 0:
        raise ValueError(f"{name}: empty")
    result = []
    for i, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (numbers.Integral, np.integer)):
            raise ValueError(f"{name}[{i}] = {value!r} is not an integer")
        if not low <= value <= high:
            raise ValueError(f"{name}[{i}] = {value} outside {low}..{high}")
        result.append(int(value))
    return result


def replay(params, start, ref_edges, codes, counts):
    """Phase error fb - ref at each reference edge of a run, replayed in the plant.

    codes[i] is the DTC code of fb edge i, and counts[i] the VCO count from
    div edge i to div edge i + 1, both as the transistor run used them.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise ValueError("reference edges must be a rising series of at least 2 times")
    codes = _whole("codes", codes, 0, DTC_CODES - 1)
    counts = _whole("counts", counts, 4, 47)
    if len(counts) < len(codes) - 1:
        raise ValueError(f"{len(codes)} codes need {len(codes) - 1} counts, got {len(counts)}")

    first_div = start.first_fb - params.dtc_delay[codes[0]]
    begin = min(first_div - params.retime_delay, ref[0]) - 1e-12
    p, s = split(counts[0])
    plant = Plant(params, band=start.band, vctrl=start.vctrl, zero=start.zero, icp=start.icp,
                  hold=0, code=codes[0], p=p, s=s, start=begin, ref_edges=ref,
                  first_div=first_div)

    # each div edge loads the count it starts and the code of the edge after it
    edges = 0
    end = ref[-1] + params.t_ref / 2
    while plant.time < end:
        event = plant.next_event()
        if event.kind == "div_rise":
            if edges < len(counts):
                plant.p, plant.s = split(counts[edges])
            edges += 1
            if edges < len(codes):
                plant.code = codes[edges]
            else:
                plant.en = False
    record = plant.record()
    return record.error


def largest_difference_pct(model, transistors, step):
    """Largest cycle-by-cycle difference of two phase-error series, in % of the step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or model.size == 0:
        raise ValueError(f"series of {model.shape} and {transistors.shape} values do not pair")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("non-finite phase error")
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"phase step {step!r}")
    return float(np.max(np.abs(model - transistors)) / abs(step) * 100)
