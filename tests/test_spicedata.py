import pytest

from wadringclock.spicedata import WaveformError, read_wrdata


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    data = read_wrdata(write(tmp_path, "time v(a) v(b)\n0 0 1.8\n1e-9 1.8 0\n"), ["v(a)"])
    assert data["v(b)"][0] == 1.8
    assert data["time"][1] == 1e-9


def test_missing_vector_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(write(tmp_path, "time v(a)\n0 0\n"), ["v(out)"])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, "time v(a)\n0 0\n1e-9\n"))
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, "time v(a)\n0 zero\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")
