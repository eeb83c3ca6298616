# ----------------------------------------------------------------------------
# divider_search.py   Fastest ring frequency that band search visits
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.accumulator import G_ONE, gain_word  # noqa: E402
from model.params import BANDS, DTC_CODES, CornerParams  # noqa: E402

CORNER_FOLDER = ROOT / "model" / "corners"
SEARCH_CYCLES = 128
BITS = 6
RATIO_LOW = 20.0
RATIO_HIGH = 25.6
RATIO_STEP = 1 / 1000

# The logic's DTC codes: G starts at G0 (76.0 codes, RESET_G of
# rtl/doura_ctrl.sv) through band search, and in lock G is about one VCO period over the LSB,
# largest at the lowest ratio. A tenth more covers the LSB's move between
# the corner file's temperature and 0 C.
G0_CODES = 76
LSB_SPREAD = 1.1


def outcomes(params, band, ratio):
    """Decisions a trial of one band can give at vmid (True: too fast).

    The measured count is the true count rounded either way, so a count
    within one of 128 can fall on both sides.
    """
    count = SEARCH_CYCLES * params.frequency(band, params.vmid) / (ratio * params.f_ref)
    return {measured > SEARCH_CYCLES for measured in (math.floor(count), math.ceil(count))}


def visited_bands(params, ratio):
    """Every band that one search at this ratio can set, trials and neighbour."""
    visited = set()

    def walk(kept, bit, any_kept):
        trial = kept | (1 << bit)
        visited.add(trial)
        for fast in outcomes(params, trial, ratio):
            after = trial if fast else kept
            if bit > 0:
                walk(after, bit - 1, any_kept or fast)
            elif after == BANDS - 1:
                continue
            elif any_kept or fast:
                visited.add(after + 1)
            else:
                visited.add(0)

    walk(0, BITS - 1, False)
    return visited


def ratios(low=RATIO_LOW, high=RATIO_HIGH, step=RATIO_STEP):
    count = round((high - low) / step)
    return [low + (high - low) * index / count for index in range(count + 1)]


def fastest(params, grid=None):
    """Highest ring frequency at vmid over every search from 20.0 to 25.6.

    Returns the frequency, its band and the ratio that visits it first.
    """
    best = (0.0, None, None)
    for ratio in grid or ratios():
        for band in visited_bands(params, ratio):
            frequency = params.frequency(band, params.vmid)
            if frequency > best[0]:
                best = (frequency, band, ratio)
    if best[1] is None:
        raise ValueError("the search visits no band")
    return best


def code_top(params):
    """Largest DTC code that the logic writes at this corner."""
    in_lock = math.ceil(LSB_SPREAD * gain_word(params, RATIO_LOW * params.f_ref) / G_ONE)
    return min(DTC_CODES - 1, max(G0_CODES, in_lock))


def corner_file(vdd, rfac, cfac, folder=CORNER_FOLDER):
    """The corner file whose supply and spreads match the run's."""
    found = []
    for path in sorted(Path(folder).glob("*.json")):
        params = CornerParams.load(path)
        if all(math.isclose(a, b, rel_tol=1e-6) for a, b in
               ((params.vdd, vdd), (params.rfac, rfac), (params.cfac, cfac))):
            found.append(path)
    if len(found) != 1:
        raise ValueError(f"{len(found)} corner files in {folder} match vdd {vdd}, "
                         f"rfac {rfac}, cfac {cfac}; exactly one is needed")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rfac", type=float, required=True)
    parser.add_argument("--cfac", type=float, required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    try:
        path = corner_file(options.vdd, options.rfac, options.cfac)
        params = CornerParams.load(path)
        frequency, band, ratio = fastest(params)
        top = code_top(params)
    except ValueError as error:
        sys.exit(f"Error: {error}")

    # control lines, which the divider deck reads with source
    Path(options.out).write_text(f"* fastest search band from {path.name}\n"
                                 ".control\n"
                                 f"let fastest = {frequency:.6e}\n"
                                 f"let fastest_band = {band}\n"
                                 f"let fastest_ratio = {ratio:.4f}\n"
                                 f"let code_top = {top}\n"
                                 ".endc\n")


if __name__ == "__main__":
    main()
