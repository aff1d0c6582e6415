import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plot_datasheet  # noqa: E402


def test_phase_error_alone():
    expected = 20 * math.log10(1 / math.tan(math.radians(0.5)))
    assert plot_datasheet.image_rejection_db(1.0, 0.0) == pytest.approx(expected, abs=1e-9)
    assert plot_datasheet.image_rejection_db(1.0, 0.0) == pytest.approx(41.18, abs=0.01)


def test_gain_error_alone():
    gain = 10 ** (0.1 / 20)
    expected = 20 * math.log10((1 + gain) / (gain - 1))
    assert plot_datasheet.image_rejection_db(0.0, 0.1) == pytest.approx(expected, abs=1e-9)
    assert plot_datasheet.image_rejection_db(0.0, -0.1) == pytest.approx(expected, abs=1e-9)


def test_doubling_the_phase_error_costs_six_db():
    one, two = (plot_datasheet.image_rejection_db(phase, 0.0) for phase in (0.5, 1.0))
    assert one - two == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_taken_in_either_order(order):
    values = [{"row": "main_corners", "where": "tt", "value": "0.2"},
              {"row": "recal_phase", "where": "tt", "value": "0.5"},
              {"row": "amp_imbalance", "where": "tt", "value": "0.1"}][::order]
    found = plot_datasheet.worst_by_corner(values, plot_datasheet.PHASE_ROWS)
    assert found["tt"] == (0.5, "recal_phase")


def test_missing_corner_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nmain_corners,tt,0.2,deg,schematic\n"
        "amp_imbalance,tt,0.1,dB,schematic\n")
    with pytest.raises(SystemExit):
        plot_datasheet.image_rejection(tmp_path)
