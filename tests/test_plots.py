import numpy as np
import pytest

from hubrotor import plots
from hubrotor.benches import model as model_bench


def write_bands(folder, bands=64, header="band,f_fine0_ghz,f_fine127_ghz"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [header] + [f"{band},{3 + 0.05 * band:.5f},{3.08 + 0.05 * band:.5f}" for band in range(bands)]
    (folder / "bands.csv").write_text("\n".join(lines) + "\n")


def test_phase_noise_of_a_known_spectrum():
    # (2 pi 4 GHz)^2 * 1e-30 s^2/Hz / 2 is 3.158e-10, -95.0 dBc/Hz, at every offset
    frequencies = np.array([1e5, 1e6, 1e7])
    level = plots.phase_noise_dbc(frequencies, np.full(3, 1e-30), 4e9)
    assert level == pytest.approx(np.full(3, -95.005), abs=0.01)
    with pytest.raises(plots.PlotError):
        plots.phase_noise_dbc(frequencies, np.array([1e-30, 0, 1e-30]), 4e9)


def test_kick_times_read_back(tmp_path):
    times = np.array([3.2e-9, 4.1e-9, 5.07e-9])
    (tmp_path / "kicks.spice").write_text(model_bench.kick_source(times))
    assert plots.kick_times(tmp_path / "kicks.spice") == pytest.approx(times, rel=1e-6)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(plots.PlotError):
        plots.kick_times(tmp_path / "empty.spice")
    with pytest.raises(plots.PlotError):
        plots.kick_times(tmp_path / "missing.spice")


def test_band_table_and_tuning_plot(tmp_path):
    for corner in plots.CORNERS:
        write_bands(tmp_path / "spec" / "dco" / corner)
    bands, low, high = plots.read_bands(tmp_path / "spec" / "dco" / "tt" / "bands.csv")
    assert bands.size == 64 and low[10] == pytest.approx(3.5) and high[10] == pytest.approx(3.58)
    assert plots.main(["tuning", "--run", str(tmp_path), "--label", "a test run",
                       "--out", str(tmp_path / "tuning.png")]) == 0
    assert (tmp_path / "tuning.png").stat().st_size > 1000


def test_missing_or_garbled_band_tables_fail(tmp_path):
    write_bands(tmp_path / "short", bands=63)
    write_bands(tmp_path / "header", header="band,low,high")
    for folder in ("short", "header", "absent"):
        with pytest.raises(plots.PlotError):
            plots.read_bands(tmp_path / folder / "bands.csv")
    write_bands(tmp_path / "spec" / "dco" / "tt")
    assert plots.main(["tuning", "--run", str(tmp_path), "--label", "a test run",
                       "--out", str(tmp_path / "tuning.png")]) == 1
