from pathlib import Path

import numpy as np
import pytest

from cairn_shaper.waveform import WaveformError, column, read_table, read_values

CASES = Path(__file__).parent / "cases"


def test_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency       v(out)          v(out)          i(vin)         \n"
        " 1.0e+06  1.0e+00 -2.0e-03  3.0e-08\n"
        " 2.0e+06  9.0e-01 -4.0e-03  6.0e-08\n"
    )
    table = read_table(path)
    assert np.allclose(table["frequency"], [1e6, 2e6])
    assert np.allclose(table["v(out)"], [1 - 2e-3j, 0.9 - 4e-3j])
    assert np.allclose(table["i(vin)"], [3e-8, 6e-8])


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "garbled.txt", "ragged.txt", "no_header.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_table(tmp_path / "absent.txt")


def test_missing_vector_names_what_there_is(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(shout)\n 0 1\n 1 2\n")
    with pytest.raises(WaveformError, match="v\\(shout\\)"):
        column(read_table(path), "v(hit)")


def test_values_file(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("t_charge = 5.000000e-06\n\ncharge = 1.5e-13\n")
    assert read_values(path) == {"t_charge": 5e-6, "charge": 1.5e-13}
    with pytest.raises(WaveformError):
        read_values(CASES / "bad_values.txt")
    with pytest.raises(WaveformError):
        read_values(CASES / "empty.txt")
