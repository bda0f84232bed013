import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_dr  # noqa: E402


def test_seeds_are_fixed_by_corner_and_sample():
    assert model_dr.noise_seeds("tt", "1", 2) == [468032748, 1826794618]
    assert model_dr.noise_seeds("tt", "1") == model_dr.noise_seeds("tt", "1")


def test_seeds_differ_between_corners_samples_and_records():
    seeds = [seed for corner in ("tt", "slow", "fast") for sample in ("1", "2", "3", "nominal")
             for seed in model_dr.noise_seeds(corner, sample)]
    assert len(seeds) == 12 * model_dr.RECORDS
    assert len(set(seeds)) == len(seeds)
