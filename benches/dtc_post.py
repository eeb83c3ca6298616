# ----------------------------------------------------------------------------
# dtc_post.py   DTC span, LSB, INL and DNL from the code sweep
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import extremes, inl_dnl, lsb, span  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

CODES = 128


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    codes, columns = read_wrdata(folder / "dtc_delays.txt")
    delays = columns["delay"]
    if codes.size != CODES or np.any(codes != np.arange(CODES)):
        raise SystemExit(f"{folder / 'dtc_delays.txt'}: expected codes 0 to {CODES - 1}")

    inl, dnl = inl_dnl(delays)
    inl_max, dnl_max, dnl_min = extremes(inl, dnl)

    # Summary
    print(f"range_ps = {span(delays) * 1e12:.3f}")
    print(f"t_lsb_ps = {lsb(delays) * 1e12:.4f}")
    print(f"delay0_ps = {delays[0] * 1e12:.3f}")
    print(f"inl_max_lsb = {inl_max:.4f}")
    print(f"dnl_max_lsb = {dnl_max:.4f}")
    print(f"dnl_min_lsb = {dnl_min:.4f}")

    # By code
    for code in range(CODES):
        print(f"inl_c{code:03d} = {inl[code]:.4f}")
    for code in range(1, CODES):
        print(f"dnl_c{code:03d} = {dnl[code - 1]:.4f}")


if __name__ == "__main__":
    main()
