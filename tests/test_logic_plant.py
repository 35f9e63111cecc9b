import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import plant  # noqa: E402


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_corner_ring_meets_its_figures(name):
    corner = plant.corner_figures(name)
    ring = plant.build_ring(corner)
    low, high = corner["window_v"]
    assert ring.frequency(0, low) == pytest.approx(corner["band_0_at_window_low_mhz"] * 1e6)
    assert ring.frequency(31, high) == pytest.approx(corner["band_31_at_window_high_mhz"] * 1e6)
    band = corner["loop_band"]
    assert ring.frequency(band, corner["vmid"]) == pytest.approx(corner["loop_band_at_vmid_mhz"] * 1e6)
    gain = (ring.frequency(band, corner["vmid"] + 0.05) - ring.frequency(band, corner["vmid"] - 0.05)) / 0.1
    assert gain == pytest.approx(corner["gain_mhz_per_v"] * 1e6, rel=1e-6)


def test_end_band_changes():
    corner = plant.corner_figures("ss_hot")
    ring = plant.build_ring(corner, {"band": 31, "at_vmid_mhz": 720.0, "at_window_end_mhz": 760.0})
    assert ring.frequency(31, corner["vmid"]) == pytest.approx(720e6)
    assert ring.frequency(31, 1.25) == pytest.approx(760e6)
    ring = plant.build_ring(corner, {"band": 0, "at_window_end_mhz": 500.0})
    assert ring.frequency(0, 0.45) == pytest.approx(500e6)
    ring = plant.build_ring(corner, {"band": 31, "at_vmid_mhz": 760.0, "ceiling_mhz": 790.0})
    assert ring.frequency(31, 1.25) == pytest.approx(790e6)
    assert ring.frequency(31, corner["vmid"]) == pytest.approx(760e6)


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        plant.corner_figures("nokit")


def test_settled_trim_averages_the_chop_states():
    detector = plant.IqDetector(error_deg=2.0, lsb_deg=0.2, thresholds_deg=(-3.0, 3.0))
    code, finals = plant.settled_trim(detector)
    assert finals[0] == pytest.approx(25, abs=1)
    assert finals[1] == pytest.approx(-5, abs=1)
    assert code == (finals[0] + finals[1]) >> 1
    assert abs(detector.error(code)) <= 0.2


def test_settled_trim_floors_a_negative_mean():
    detector = plant.IqDetector(error_deg=-2.0, lsb_deg=0.2, thresholds_deg=(0.0, 0.0))
    code, finals = plant.settled_trim(detector)
    assert code == (finals[0] + finals[1]) // 2
    assert code < 0


def test_trim_beyond_range_ends_at_the_edge():
    code, finals = plant.settled_trim(plant.IqDetector(error_deg=20.0, lsb_deg=0.2))
    assert finals == [63, 63] and code == 63
    code, finals = plant.settled_trim(plant.IqDetector(error_deg=-20.0, lsb_deg=0.2))
    assert finals == [-63, -63] and code == -63


def test_loop_gain_error_at_the_design_point():
    params = plant.build_params({"corner": "tt"})
    corner = plant.corner_figures("tt")
    band, vmid = corner["loop_band"], corner["vmid"]

    # code 3 at N = 16 on the loop band: 8 units x 508 MHz/V / 16 against 128 x 50 MHz / (0.2 V x 128)
    error = plant.loop_gain_error(params, band, 16, 3, vmid, 128, 128)
    assert error == pytest.approx(8 * 508e6 / 16 / 250e6 - 1, rel=1e-6)
    assert error == pytest.approx(0.016, abs=1e-3)

    # doubling the window halves the target, and a smaller code gives a negative error
    assert plant.loop_gain_error(params, band, 16, 3, vmid, 128, 256) == pytest.approx(2 * (1 + error) - 1)
    assert plant.loop_gain_error(params, band, 16, 0, vmid, 128, 128) == pytest.approx(5 / 8 * (1 + error) - 1)
    assert plant.loop_gain_error(params, band, 12, 3, vmid, 128, 128) > error


def test_loop_gain_error_uses_the_slope_at_vctrl():
    params = plant.build_params({"corner": "tt", "ring": {"band": 31, "at_vmid_mhz": 760.0, "ceiling_mhz": 790.0}})
    assert plant.loop_gain_error(params, 31, 16, 3, 1.2, 128, 128) == pytest.approx(-1.0)
    with pytest.raises(KeyError):
        plant.loop_gain_error(params, 40, 16, 3, 0.8, 128, 128)
