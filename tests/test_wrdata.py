import pytest

import power
import wrdata


def test_pairs_in_order(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1.2 0 1e-4\n1e-6 1.2 1e-6 3e-4\n")
    time, vectors = wrdata.read(good)
    assert list(time) == [0, 1e-6]
    assert [list(vector) for vector in vectors] == [[1.2, 1.2], [1e-4, 3e-4]]
    assert power.average_power_w(time, vectors[0::2], vectors[1::2], 0, 1e-6) == pytest.approx(240e-6)
    assert len(wrdata.read(good, vectors=2)[1]) == 2
    with pytest.raises(ValueError):
        wrdata.read(good, vectors=1)


def test_bad_files_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0 x\n")
    with pytest.raises(ValueError):
        wrdata.read(garbled)
    odd = tmp_path / "odd.txt"
    odd.write_text("0 1.2 0\n")
    with pytest.raises(ValueError):
        wrdata.read(odd)
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("0 1.2 0 1\n1e-9 1.2 2e-9 1\n")
    with pytest.raises(ValueError):
        wrdata.read(skewed)
    with pytest.raises(OSError):
        wrdata.read(tmp_path / "missing.txt")
