# Tuning-curve reader

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_tuning  # noqa: E402


def write_log(path, bands=range(32), extra=()):
    lines = ["osc: running walk1, 40 steps"]
    for band in bands:
        lines += [f"osc: band{band}_fine0 runs at {1 + band * 0.1:.6f} GHz",
                  f"osc: band{band}_fine1023 runs at {1.2 + band * 0.1:.6f} GHz"]
    lines += list(extra) + ["fmin_ghz = 1"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_every_band_in_fine_order(tmp_path):
    log = write_log(tmp_path / "command.log", extra=["osc: band31_carry_fine255 runs at 4.250000 GHz",
                                                     "osc: band31_carry_fine256 runs at 4.251000 GHz"])
    curves = plot_tuning.read_curves(log)
    assert len(curves) == 32
    assert curves[0] == [(0, 1.0), (1023, 1.2)]
    assert curves[31] == [(0, 4.1), (255, 4.25), (256, 4.251), (1023, 4.3)]


def test_missing_band_end_fails(tmp_path):
    log = write_log(tmp_path / "command.log", bands=[band for band in range(32) if band != 17])
    with pytest.raises(plot_tuning.TuningError, match="band\\(s\\) 17"):
        plot_tuning.read_curves(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot_tuning.TuningError, match="can't read"):
        plot_tuning.read_curves(tmp_path / "none.log")


def test_reads_the_walk_of_the_oscillator_bench(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import osc

    names = [item.name for bands in osc.SEGMENTS for item in osc.walk_steps(bands) if item.count]
    lines = [f"osc: {name} runs at {1 + index * 0.01:.6f} GHz" for index, name in enumerate(names)]
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines) + "\nfmin_ghz = 1\n")
    curves = plot_tuning.read_curves(log)
    assert len(curves) == osc.BANDS
    assert [fine for fine, _ in curves[osc.TOP]] == [0, 255, 256, 511, 512, 767, 768, 1022, 1023]
    assert [fine for fine, _ in curves[0]] == [0, 255, 256, 511, 512, 767, 768, 1023]
    assert [fine for fine, _ in curves[16]] == [0, 1023]
