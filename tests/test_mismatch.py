import math
from pathlib import Path

import pytest

from arraysizer.kit import runner
from arraysizer.model import mismatch
from arraysizer.model.ports import ModelError

SMM = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}


def test_the_kit_gives_rppd_its_three_terms():
    smm = mismatch.read_smm(runner.models_dir() / "resistors_mod_mismatch.lib")
    assert smm == SMM


def test_a_garbled_or_missing_library_fails(tmp_path):
    with pytest.raises(ModelError, match="no mismatch library"):
        mismatch.read_smm(tmp_path / "none.lib")
    with pytest.raises(ModelError, match="no rppd model"):
        mismatch.rppd_smm(".model res_rsil r3_cmc\n+smm_rsh=1\n")
    with pytest.raises(ModelError, match="smm_w"):
        mismatch.rppd_smm(".model res_rppd r3_cmc\n+smm_rsh=1.5\n+smm_l=0.01\n.ends rppd\n")


def test_pair_sigma_of_the_r1_geometry_by_hand():
    # One leg of 6.056 x 51.47 um: rsh 0.015 / sqrt(311.7) = 8.496e-4, width
    # 0.01 / sqrt(51.47) / 6.056 = 2.302e-4, length 0.01 / sqrt(6.056) / 51.47 = 7.90e-5;
    # root sum 8.837e-4. Eight legs: / sqrt(8); a pair: x sqrt(2), 4.418e-4.
    assert mismatch.pair_sigma(8, 6.056, 51.47, SMM) == pytest.approx(4.418e-4, rel=2e-3)
    # The feasibility runs' 2.20 %um / sqrt(area) for the same body, 2,491 um2.
    assert mismatch.pair_sigma(8, 6.056, 51.47, SMM) == pytest.approx(
        0.022 / math.sqrt(2491), rel=0.02)


def test_more_legs_or_more_area_lower_the_pair_sigma():
    assert mismatch.pair_sigma(8, 6.0, 50.0, SMM) < mismatch.pair_sigma(6, 6.0, 50.0, SMM)
    assert mismatch.pair_sigma(8, 12.0, 100.0, SMM) < mismatch.pair_sigma(8, 6.0, 50.0, SMM)
    with pytest.raises(ModelError):
        mismatch.pair_sigma(0, 6.0, 50.0, SMM)
    with pytest.raises(ModelError):
        mismatch.leg_sigma(6.0, 50.0, SMM, body_fraction=1.01)


def test_cm_sigma_is_the_root_sum_in_either_order():
    assert mismatch.cm_sigma(3e-4, 4e-4) == pytest.approx(5e-4)
    assert mismatch.cm_sigma(4e-4, 3e-4) == pytest.approx(5e-4)
    with pytest.raises(ModelError):
        mismatch.cm_sigma(-1e-4, 1e-4)


def test_sample_sigma_needs_three_finite_values():
    assert mismatch.sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        mismatch.sample_sigma([1.0, 2.0])
    with pytest.raises(ModelError):
        mismatch.sample_sigma([1.0, 2.0, float("nan")])


def test_the_record_predicts_a_statistic_around_its_sigma():
    import json
    r = json.loads(Path("tests/cases/cmia_sizing.json").read_text())["mismatch"]
    assert r["cm_ratio_sigma"] == pytest.approx(math.hypot(r["rppd_pair_sigma"],
                                                          r["beta_pair_sigma"]), rel=1e-4)
    # The statistic's median sits about 22.4 dB under -20 log10(sigma) (architecture 3.3).
    assert r["statistic_db"]["median"] == pytest.approx(
        -20 * math.log10(r["cm_ratio_sigma"]) - 22.4, abs=0.5)
