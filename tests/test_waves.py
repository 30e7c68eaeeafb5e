import numpy as np
import pytest

from model.waves import read


def test_reads_named_vectors(cases):
    waves = read(cases / "wave_good.txt", ["v(rf_out)", "i(vpa)"])
    assert set(waves) == {"time", "v(rf_out)", "i(vpa)"}
    assert waves["time"].size == 448
    assert waves["v(rf_out)"][0] == pytest.approx(1.8)
    assert np.all(waves["i(vpa)"] == pytest.approx(0.01))


def test_names_are_case_insensitive(cases):
    waves = read(cases / "wave_good.txt", ["V(RF_OUT)"])
    assert waves["V(RF_OUT)"].size == 448


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such"),
    ("wave_garbled.txt", "non-numeric"),
    ("wave_backwards.txt", "does not increase"),
    ("wave_one_row.txt", "fewer than 2"),
])
def test_bad_files_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read(cases / name)


def test_missing_vector_fails(cases):
    with pytest.raises(ValueError, match="v\\(drain\\)"):
        read(cases / "wave_good.txt", ["v(drain)"])
