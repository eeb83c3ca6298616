# ----------------------------------------------------------------------------
# test_mismatch.py   Known-answer cases for the seeded mismatch
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402

SIGMA = mismatch.SIGMA_SINGLE_FIN
COUNT = 3000


def bank(cell, nfin, count=COUNT):
    rows = [f"Nd{k} d{k} g vss vss nmos_lvt l=20n nfin={nfin}" for k in range(count)]
    return f".subckt {cell} g vdd vss\n" + "\n".join(rows) + f"\n.ends {cell}\n"


def written(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def test_one_fin_sigma():
    values = np.array(list(mismatch.offsets(bank("one", 1), 7).values()))
    assert values.size == COUNT
    assert np.std(values) == pytest.approx(SIGMA, rel=0.06)
    assert abs(np.mean(values)) < 4 * SIGMA / np.sqrt(COUNT)


def test_four_fins_give_half_the_sigma():
    netlist = bank("one", 1) + bank("four", 4)
    draws = mismatch.offsets(netlist, 3)
    one = np.std([v for path, v in draws.items() if path.startswith("one.")])
    four = np.std([v for path, v in draws.items() if path.startswith("four.")])
    assert four / one == pytest.approx(0.5, rel=0.08)
    assert four == pytest.approx(SIGMA / 2, rel=0.06)


def test_written_values_match_the_report():
    netlist = bank("one", 2, 50)
    text = mismatch.apply(netlist, 11)
    assert written(text) == pytest.approx(list(mismatch.offsets(netlist, 11).values()), rel=1e-6)
    assert len(written(text)) == 50


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def test_same_seed_same_draw():
    netlist = bank("one", 1, 40)
    assert mismatch.apply(netlist, 5) == mismatch.apply(netlist, 5)


def test_different_seed_different_draw():
    netlist = bank("one", 1, 40)
    first = np.array(written(mismatch.apply(netlist, 5)))
    second = np.array(written(mismatch.apply(netlist, 6)))
    assert np.all(first != second)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.5


def test_draw_does_not_depend_on_other_cells():
    alone = mismatch.offsets(bank("one", 1, 20), 9)
    joined = mismatch.offsets(bank("zero", 2, 20) + bank("one", 1, 20), 9)
    assert {path: joined[path] for path in alone} == alone


# ----------------------------------------------------------------------------
# Selection and layout
# ----------------------------------------------------------------------------

NETLIST = """\
* two cells and a top device
.subckt amp in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=2   ; input
Np1 out in vdd vdd
+ pmos_lvt l=20n
+ nfin=4   ; load
R1 out vss {10k*rfac}
.ends amp
.subckt buf in out vdd vss
Nn2 out in vss vss nmos_lvt l=20n nfin=1
.ends buf
Ntop x y 0 0 nmos_lvt l=20n nfin=3
"""


def test_only_limits_the_cells():
    text = mismatch.apply(NETLIST, 1, only={"amp"})
    lines = text.splitlines()
    assert "delvtrand" in lines[2] and lines[2].endswith("; input")
    assert "delvtrand" not in lines[3] and "delvtrand" not in lines[4]
    assert re.search(r"nfin=4 +delvtrand=\S+ *; load$", lines[5])
    assert "delvtrand" not in lines[6]
    assert text.count("delvtrand") == 2
    assert set(mismatch.offsets(NETLIST, 1, only={"AMP"})) == {"amp.Nn1", "amp.Np1"}


def test_every_device_without_only():
    draws = mismatch.offsets(NETLIST, 1)
    assert set(draws) == {"amp.Nn1", "amp.Np1", "buf.Nn2", "Ntop"}
    assert mismatch.apply(NETLIST, 1).count("delvtrand") == 4


def test_continuation_keeps_its_fins():
    draws = [mismatch.offsets(NETLIST, seed, only={"amp"})["amp.Np1"] for seed in range(400)]
    assert np.std(draws) == pytest.approx(SIGMA / 2, rel=0.15)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Nbad d g s b nmos_lvt l=20n",                     # no nfin
    "Nbad d g s b nmos_lvt l=20n nfin={fins}",         # nfin not a number
    "Nbad d g s b nmos_lvt l=20n nfin=1.5",            # part of a fin
    "Nbad d g s b nmos_lvt l=20n nfin=2 nfin=3",       # two values
    "Nbad d g s nfin=2",                               # no model
    "Nbad d g s b nmos_lvt nfin=2 delvtrand=0.01",     # drawn already
])
def test_garbled_device_raises(line):
    netlist = f".subckt amp d g s b\n{line}\n.ends amp\n"
    with pytest.raises(MismatchError):
        mismatch.apply(netlist, 1)
    with pytest.raises(MismatchError):
        mismatch.offsets(netlist, 1)


def test_garbled_device_outside_only_still_raises():
    netlist = bank("one", 1, 3) + ".subckt two a\nNbad a a a a nmos_lvt\n.ends two\n"
    with pytest.raises(MismatchError):
        mismatch.apply(netlist, 1, only={"one"})


def test_unknown_cell_in_only_raises():
    with pytest.raises(MismatchError):
        mismatch.apply(NETLIST, 1, only={"amp", "pump"})


def test_unclosed_subcircuit_raises():
    with pytest.raises(MismatchError):
        mismatch.apply(".subckt amp a\nNn1 a a a a nmos_lvt nfin=1\n", 1)
