# Cold-start sweep over divider phases

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "tb" / "cocotb")]
import cold_sweep  # noqa: E402
import harness  # noqa: E402
from model import analysis, parameters as parameter_file  # noqa: E402
from model.plant import Plant  # noqa: E402

FIT = parameter_file.load(CASES / "model_parameters_tt.json")


def known():
    return cold_sweep.read_starts(CASES / "cold_sweep_known.jsonl")


def test_phases_spread_over_one_cycle():
    assert cold_sweep.phases(4) == [0.0, 0.25, 0.5, 0.75]
    assert len(cold_sweep.phases(32)) == 32 and max(cold_sweep.phases(32)) == pytest.approx(31 / 32)
    with pytest.raises(cold_sweep.SweepError):
        cold_sweep.phases(0)


def test_phase_pairs_cover_both_phases():
    assert cold_sweep.stride(32) == 13 and cold_sweep.stride(4) == 3 and cold_sweep.stride(34) == 13
    assert cold_sweep.phase_pairs(4) == [(0.0, 0.0), (0.25, 0.75), (0.5, 0.5), (0.75, 0.25)]
    pairs = cold_sweep.phase_pairs(32)
    assert sorted(acquire for _, acquire in pairs) == cold_sweep.phases(32)
    assert [initial for initial, _ in pairs] == cold_sweep.phases(32)


def test_ratios():
    assert cold_sweep.ratios("12-20") == list(range(12, 21))
    assert cold_sweep.ratios("12,16,20") == [12, 16, 20]
    for text in ("11-13", "12-21", "x", ""):
        with pytest.raises(cold_sweep.SweepError):
            cold_sweep.ratios(text)


def test_segments_of_a_known_start():
    split = cold_sweep.segments(known()[0])
    assert split == {"bias": 27, "search": 418, "trim": 537, "acquisition": 148, "window": 70}
    assert sum(split.values()) == 1200
    assert cold_sweep.segments(known()[3]) is None


def test_unlocked_start_counts_as_its_limit():
    summary = cold_sweep.summarise(known())
    assert summary["worst_us"] == pytest.approx(10.0) and summary["worst_n"] == 13
    assert summary["unlocked"] == 1 and summary["over_row"] == 2 and summary["starts"] == 4
    assert summary["median_cycles"] == 1200 and summary["p90_cycles"] == 2500 and summary["best_cycles"] == 1100
    assert (summary["worst_locked_cycles"], summary["worst_locked_n"], summary["worst_locked_phase"]) == (1300, 12, 0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_locked_start_in_either_order(reverse):
    starts = [entry for entry in known() if entry["cycles"] is not None]
    summary = cold_sweep.summarise(starts[::-1] if reverse else starts)
    assert summary["worst_us"] == pytest.approx(5.2) and summary["worst_cycles"] == 1300
    assert (summary["worst_n"], summary["worst_phase"]) == (12, 0.5)
    assert summary["worst_split"]["acquisition"] == 248 and summary["worst_split"]["window"] == 70
    assert summary["worst_by_n"] == {"12": 1300, "13": 1100}
    assert summary["split_range"]["acquisition"] == [59, 248] and summary["split_range"]["search"] == [413, 418]


def test_acquisition_phase_bins():
    bins = cold_sweep.summarise(known())["acquire_phase_bins"]
    assert len(bins) == 16 and sum(bins) == 4
    assert bins[2] == 1 and bins[15] == 1 and bins[7] == 1 and bins[8] == 1


@pytest.mark.parametrize("name", ["garbled", "unfinished"])
def test_bad_files_fail(name):
    with pytest.raises(cold_sweep.SweepError):
        cold_sweep.read_starts(CASES / f"cold_sweep_{name}.jsonl")


def test_missing_file_fails(tmp_path):
    with pytest.raises(cold_sweep.SweepError):
        cold_sweep.read_starts(tmp_path / "none.jsonl")


def test_lock_without_its_event_fails(tmp_path):
    lines = (CASES / "cold_sweep_known.jsonl").read_text().splitlines()
    entry = json.loads(lines[0])
    entry["events"]["lock"] = 1199
    path = tmp_path / "starts.jsonl"
    path.write_text("\n".join([json.dumps(entry)] + lines[1:]) + "\n")
    with pytest.raises(cold_sweep.SweepError):
        cold_sweep.read_starts(path)


def test_steps_out_of_order_fail():
    entry = known()[0]
    entry["events"]["trim"] = 1000
    with pytest.raises(cold_sweep.SweepError):
        cold_sweep.segments(entry)


def test_missing_fit_fails(tmp_path):
    assert cold_sweep.main(["--fit", f"tt={tmp_path / 'none.json'}", "--out", str(tmp_path)]) == 1
    assert cold_sweep.main(["--fit", "no label", "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("phase", [0.25, 0.75])
def test_aligned_divider_rises_at_its_phase(phase):
    band, fine = 12, 512
    plant = Plant(FIT, 20)
    plant.bias_time = 1e-6
    hertz = 1 / plant.periods[band][fine]
    harness.align_divider(plant, phase, hertz)
    controls = dict(bias_en=1, osc_en=1, pfd_en=0, cp_en=0, force_up=0, force_dn=0, band=band, fine=fine, icp=21,
                    m=5, a=0)
    rises = [when for when, level in plant.cycle(controls)["div_edges"] if level]
    assert rises[0] == pytest.approx(phase * plant.reference_period, abs=2e-12)


def test_divider_phase():
    plant = Plant(FIT, 16)
    harness.set_divider_phase(plant, 0.5)
    assert plant.count == pytest.approx(8.0) and plant.div == (8.0 < plant.high)
    harness.set_divider_phase(plant, 0.0)
    assert plant.count == 0.0 and plant.div and plant.before_level
    with pytest.raises(ValueError):
        harness.set_divider_phase(plant, 1.0)
    with pytest.raises(ValueError):
        harness.align_divider(plant, 0.5, 0.0)


def test_bandwidth_over_trimmed_settings():
    starts = known()
    for entry, (band, icp) in zip(starts, [(12, 23), (12, 16), (12, 23), (9, 30)]):
        entry["trimmed"] = {"band": band, "icp": icp}
    loops = cold_sweep.trim_loops(FIT, starts)
    assert loops["trim_settings"] == 3 and loops["trim_icp"] == [16, 30]
    low, high = loops["trim_bandwidth_mhz"]
    assert low == pytest.approx(analysis.bandwidth(FIT, 16, 12) / 1e6)
    assert high == pytest.approx(analysis.bandwidth(FIT, 30, 9) / 1e6) and high > 1.5 * low
    assert loops["trim_peaking_db"] == pytest.approx(max(analysis.peaking(FIT, icp, band)
                                                         for band, icp in [(12, 23), (12, 16), (9, 30)]))
    assert cold_sweep.trim_loops(FIT, known()) == {}
