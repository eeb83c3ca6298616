# ----------------------------------------------------------------------------
# test_plots.py   Run readers of the datasheet plots
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

HEADER = "# ref edge (s), transistors fb - ref (s), model fb - ref (s)\n"


def write_phase_error(path, rows):
    path.write_text(HEADER + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def test_phase_error_columns_in_order(tmp_path):
    path = write_phase_error(tmp_path / "phase_error.txt",
                             [(3.2e-9, -10e-12, -9e-12), (6.4e-9, -8e-12, -5e-12), (9.6e-9, -6e-12, -1e-12)])
    ref, transistors, model = plots.read_phase_error(path)
    assert ref == pytest.approx([3.2e-9, 6.4e-9, 9.6e-9])
    assert transistors == pytest.approx([-10e-12, -8e-12, -6e-12])
    assert model == pytest.approx([-9e-12, -5e-12, -1e-12])


def test_model_ahead_by_a_known_share_of_the_step(tmp_path):
    transistors = np.linspace(-10e-12, 0, 8)
    model = transistors + np.array([0, 0.5, 1, 3, 1, 0, 0, 0]) * 1e-12
    path = write_phase_error(tmp_path / "phase_error.txt",
                             np.column_stack([np.arange(8) * 3.2e-9, transistors, model]))
    _, transistors, model = plots.read_phase_error(path)
    assert plots.largest_difference_pct(model, transistors, plots.PHASE_STEP) == pytest.approx(30.0)
    assert np.max(model - transistors) == pytest.approx(3e-12)


@pytest.mark.parametrize("text", [
    HEADER + "1e-9 2e-12\n2e-9 3e-12\n",
    HEADER + "1e-9 2e-12 3e-12\n",
    HEADER + "1e-9 2e-12 3e-12\n2e-9 nan 1e-12\n",
    HEADER + "2e-9 2e-12 3e-12\n1e-9 2e-12 3e-12\n",
    HEADER + "1e-9 2e-12 3e-12\n2e-9 ps 1e-12\n",
])
def test_garbled_phase_error_fails(tmp_path, text):
    path = tmp_path / "phase_error.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_phase_error(path)


def test_missing_phase_error_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_phase_error(tmp_path / "phase_error.txt")


def test_agreement_limit_and_band_of_the_locked_file():
    limit = plots.agreement_limit()
    assert limit == 20.0
    assert plots.rule_band_ps(limit) == pytest.approx(2.0)
    assert plots.rule_band_ps(limit, step=-5e-12) == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "jitter"\nmax = 5.0\n',
    '[[spec]]\nname = "model_agreement"\nmin = 20\n',
    '[[spec]]\nname = "model_agreement"\nmax = 20\n[[spec]]\nname = "model_agreement"\nmax = 30\n',
    '[[spec]\nname = "model_agreement"\n',
])
def test_agreement_limit_needs_one_row_with_a_max(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.agreement_limit(path)


def test_vco_run_folder_of_each_corner(tmp_path):
    point = tmp_path / "spec" / "vco" / "ss_temp_105"
    point.mkdir(parents=True)
    (point / "run.log").write_text("")
    assert plots.vco_run(tmp_path, "ss", 105) == point
    with pytest.raises(FileNotFoundError):
        plots.vco_run(tmp_path, "ss", 0)
    with pytest.raises(FileNotFoundError):
        plots.vco_run(tmp_path, "ff", 105)
