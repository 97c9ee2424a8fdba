import math

import numpy as np
import pytest

from preamp import measure, model
from preamp.measure import MeasureError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
"""


def edges_of(gain, f_high, f_low):
    frequency = np.logspace(1, 8, 1401)
    transfer = model.band_pass_response(frequency, gain, f_high, f_low)
    lower, upper = measure.band_edges(frequency, transfer)
    return float(np.max(np.abs(transfer))), lower, upper


@pytest.mark.parametrize("corners", [(6.6e3, 780e3), (2e3, 50e3), (20e3, 400e3)])
def test_band_pass_recovers_its_corners(corners):
    peak, lower, upper = edges_of(9.9, *corners)
    gain, f_high, f_low = model.band_pass(peak, lower, upper)
    assert gain == pytest.approx(9.9, rel=2e-3)
    assert f_high == pytest.approx(corners[0], rel=5e-3)
    assert f_low == pytest.approx(corners[1], rel=5e-3)


def test_band_pass_corners_lie_inside_the_edges():
    # close corners lower the peak, so the -3 dB edges lie outside them
    gain, f_high, f_low = model.band_pass(1.0, 10e3, 100e3)
    assert 10e3 < f_high < f_low < 100e3
    assert gain > 1.0
    response = np.abs(model.band_pass_response([10e3, math.sqrt(1e9), 100e3], gain, f_high, f_low))
    assert response[1] == pytest.approx(1.0, rel=1e-6)
    assert response[0] == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert response[2] == pytest.approx(1 / math.sqrt(2), rel=1e-4)


def test_band_pass_refuses_swapped_or_touching_edges():
    with pytest.raises(MeasureError):
        model.band_pass(1.0, 100e3, 10e3)
    with pytest.raises(MeasureError):
        model.band_pass(1.0, 10e3, 12e3)


def test_mismatch_header_names_every_section_and_the_seed():
    text = model.mismatch_header(HEADER, 4)
    assert "mos_tt_mismatch" in text and "res_wcs_mismatch" in text and "hbt_typ_mismatch" in text
    assert text.count("_mismatch") == 5
    assert "dio_tt\n" in text
    assert ".option seed=4 method=gear" in text
    assert model.mismatch_header(text, 4) == text


def test_mismatch_header_refuses_a_missing_section():
    with pytest.raises(MeasureError):
        model.mismatch_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""), 2)
    with pytest.raises(MeasureError):
        model.mismatch_header(HEADER.replace(".option seed=1", ".option"), 2)


def test_bench_body_puts_the_amplifier_in_place():
    body = model.bench_body("ac", "* the amplifier")
    assert "* the amplifier" in body
    assert ".include circuits/preamp.spice" not in body
    assert ".end\n" not in body + "\n"
    assert f".include {model.spice.ROOT}/benches/fixture.spice" in body


def test_model_card_lists_every_parameter():
    card = model.model_card({"gain": 9.9, "f_low_pass": 7.8e5})
    assert card == ".model preamp_va preamp_model gain=9.9 f_low_pass=780000"
