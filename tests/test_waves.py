import numpy as np
import pytest

from simulation.waves import read, read_final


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


def test_final_values(cases):
    time, values = read_final(cases / "state_good.txt")
    assert time == pytest.approx(123e-9)
    assert values == {"en": 1.8, "xctrl.x_33_.a_1108_47#": 1.2412, "vdd#branch": -3e-3}


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such"),
    ("state_header_only.txt", "no data rows"),
    ("state_time_differs.txt", "repeated time column differs"),
    ("state_short_row.txt", "4 fields, expected 5"),
    ("state_repeated.txt", "repeated vector name en"),
    ("wave_garbled.txt", "non-numeric"),
    ("wave_backwards.txt", "does not increase"),
])
def test_bad_states_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_final(cases / name)
