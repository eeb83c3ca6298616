# ----------------------------------------------------------------------------
# dtc_post.py   DTC span, LSB, INL and DNL from the code sweep
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import inl_dnl, span  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

CODES = 128


def main():
    codes, columns = read_wrdata("dtc_delays.txt")
    delays = columns["delay"]
    if codes.size != CODES or np.any(codes != np.arange(CODES)):
        raise SystemExit(f"dtc_delays.txt: expected codes 0 to {CODES - 1}")

    inl, dnl = inl_dnl(delays)
    range_ps = span(delays) * 1e12

    # Summary
    print(f"range_ps = {range_ps:.3f}")
    print(f"t_lsb_ps = {range_ps / (CODES - 1):.4f}")
    print(f"delay0_ps = {delays[0] * 1e12:.3f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"dnl_min_lsb = {np.min(dnl):.4f}")

    # By code
    for code in range(CODES):
        print(f"inl_c{code:03d} = {inl[code]:.4f}")
    for code in range(1, CODES):
        print(f"dnl_c{code:03d} = {dnl[code - 1]:.4f}")


if __name__ == "__main__":
    main()
