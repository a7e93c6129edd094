import pytest

import codes

LSB = 1.0 / 512


def test_ideal_code_known_points():
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(-1e-9) == 511
    assert codes.ideal_code(0.25) == 640
    assert codes.ideal_code(-0.5) == 256
    assert codes.ideal_code(0.5) == 768
    assert codes.ideal_code(LSB * 0.999) == 512
    assert codes.ideal_code(LSB * 1.001) == 513


def test_ideal_code_clamps_at_both_ends():
    assert codes.ideal_code(1.0) == 1023
    assert codes.ideal_code(5.0) == 1023
    assert codes.ideal_code(-1.0) == 0
    assert codes.ideal_code(-5.0) == 0


def test_code_centre_round_trip():
    assert codes.code_centre_v(512) == pytest.approx(LSB / 2)
    assert codes.code_centre_v(511) == pytest.approx(-LSB / 2)
    for code in (0, 1, 255, 256, 767, 1023):
        assert codes.ideal_code(codes.code_centre_v(code)) == code


def test_nearest_centre_of_a_test_input():
    vin = -0.9 + 3 * 1.8 / 7
    centre = codes.nearest_centre_v(vin)
    assert abs(centre - vin) <= LSB / 2
    assert codes.ideal_code(centre) == codes.ideal_code(vin)


def test_worst_error_in_both_orders():
    vins = [codes.code_centre_v(300), codes.code_centre_v(700)]
    found = [302, 699]
    assert codes.worst_error(vins, found) == 2
    assert codes.worst_error(vins[::-1], found[::-1]) == 2


def test_worst_error_sees_a_low_code():
    assert codes.worst_error([codes.code_centre_v(600)], [597]) == 3


def test_worst_error_rejects_missing_or_bad_codes():
    with pytest.raises(ValueError):
        codes.worst_error([0.1, 0.2], [563])
    with pytest.raises(ValueError):
        codes.worst_error([], [])
    with pytest.raises(ValueError):
        codes.worst_error([0.1], [1024])
    with pytest.raises(ValueError):
        codes.worst_error([0.1], [None])
    with pytest.raises(ValueError):
        codes.ideal_code(float("nan"))


def test_read_codes_in_order_and_garbled_lines():
    assert codes.read_codes("start\ncode = 17\nnoise\ncode = 1023\n") == [17, 1023]
    assert codes.read_codes("nothing here") == []
    with pytest.raises(ValueError):
        codes.read_codes("code = 12x\n")
    with pytest.raises(ValueError):
        codes.read_codes("code = -3\n")
