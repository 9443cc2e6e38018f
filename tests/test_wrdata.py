import numpy as np
import pytest

from echora.wrdata import MeasurementError, header, read


def test_reads_columns_by_any_case_and_alias(cases):
    data = read(cases / "reader_ngspice.txt", ["v(vin)", "V(vout)", "i(vtian)"])
    assert np.allclose(data["time"], [0.0, 1e-9, 2.5e-9])
    assert np.allclose(data["v(vin)"], [1.7, 1.701, 1.702])
    assert np.allclose(data["V(vout)"], [0.0, 0.125, 0.25])
    assert np.allclose(data["i(vtian)"], [0.0, -2.5e-7, -5e-7])


def test_header_is_returned_as_written(cases):
    assert header(cases / "reader_ngspice.txt") == ["time", "V(VIN)", "vout", "vtian#branch"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("reader_garbled.txt", "line 3"),
        ("reader_short_row.txt", "line 3"),
        ("reader_nan.txt", "not finite"),
        ("reader_backwards.txt", "does not increase"),
        ("reader_repeated_time.txt", "does not increase"),
        ("reader_header_only.txt", "fewer than two rows"),
        ("reader_one_row.txt", "fewer than two rows"),
        ("reader_empty.txt", "empty"),
        ("reader_no_time.txt", "not time"),
        ("reader_missing.txt", "no such file"),
    ],
)
def test_bad_files_fail(cases, case, message):
    with pytest.raises(MeasurementError, match=message):
        read(cases / case, ["v(vin)", "v(vout)"])


def test_missing_column_fails(cases):
    with pytest.raises(MeasurementError, match="no column v\\(gate\\)"):
        read(cases / "reader_ngspice.txt", ["v(gate)"])


def test_ambiguous_column_fails(cases):
    with pytest.raises(MeasurementError, match="appears 2 times"):
        read(cases / "reader_two_vout.txt", ["v(vout)"])


def test_nan_in_an_unused_column_is_ignored(cases):
    data = read(cases / "reader_nan.txt", ["v(vin)"])
    assert data["v(vin)"].size == 3


def test_infinite_value_fails(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text("time v(vout)\n0 1\n1e-9 inf\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read(path, ["v(vout)"])


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"time v(vout)\n\x00\xff\xfe\x10\n")
    with pytest.raises(MeasurementError, match="cannot be read"):
        read(path, ["v(vout)"])
