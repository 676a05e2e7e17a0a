import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_tuning  # noqa: E402


def test_departure_of_a_bowed_path():
    vtunes = np.array([0.15, 0.175, 0.25, 0.325, 0.40, 0.475, 0.50])
    # 1 GHz/V with a 4 MHz bow peaking between the trim points
    bow = 4e-3 * (1 - ((vtunes - 0.325) / 0.15) ** 2)
    departure = plot_tuning.departure_mhz(vtunes, 7.0 + vtunes + bow)
    assert departure[[1, 5]] == pytest.approx([0, 0], abs=1e-9)
    assert departure[3] == pytest.approx(4.0, rel=1e-9)
    assert plot_tuning.departure_mhz(vtunes, 7.0 + vtunes - bow)[3] == pytest.approx(-4.0, rel=1e-9)


def test_fine_table_read_and_refused(tmp_path):
    rows = ["target,band,vtune_v,f_ghz"] + [f"7g,40,{v:.3f},{7 + v:.6f}" for v in (0.15, 0.175, 0.325, 0.475, 0.5)]
    (tmp_path / "fine.csv").write_text("\n".join(rows) + "\n")
    band, vtunes, frequencies = plot_tuning.read_fine(tmp_path)["7g"]
    assert band == 40 and vtunes.size == 5 and frequencies[0] == pytest.approx(7.15)

    (tmp_path / "fine.csv").write_text("\n".join(rows[:2] + ["7g,40,0.325,seven"]) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.read_fine(tmp_path)
    (tmp_path / "fine.csv").write_text("\n".join(row for row in rows if ",0.475," not in row) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.read_fine(tmp_path)
    with pytest.raises(SystemExit):
        plot_tuning.read_fine(tmp_path / "missing")
