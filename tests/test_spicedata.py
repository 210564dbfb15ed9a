import pytest

from wadringclock.spicedata import WaveformError, initial_solution, read_wrdata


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


# INITIAL TRANSIENT SOLUTION

LOG = """Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
xbias.enb                          6.67474e-08
IB_RING                               0.569461
vsupply#branch                     -0.00170255


No. of Data Rows : 59
"""


def test_initial_solution_reads_node_voltages_only(tmp_path):
    values = initial_solution(write(tmp_path, LOG))
    assert values == {"vdd": 1.89, "xbias.enb": 6.67474e-08, "ib_ring": 0.569461}


def test_initial_solution_missing_fails(tmp_path):
    with pytest.raises(WaveformError, match="no initial transient solution"):
        initial_solution(write(tmp_path, LOG.replace("Initial Transient Solution", "Operating Point")))
    with pytest.raises(WaveformError):
        initial_solution(tmp_path / "absent.log")


def test_initial_solution_garbled_fails(tmp_path):
    with pytest.raises(WaveformError, match="unparsed number"):
        initial_solution(write(tmp_path, LOG.replace("0.569461", "0.56x")))
    with pytest.raises(WaveformError, match="unparsed line"):
        initial_solution(write(tmp_path, LOG.replace("xbias.enb ", "xbias enb ")))
    with pytest.raises(WaveformError, match="empty"):
        initial_solution(write(tmp_path, LOG.split("vdd ")[0] + "\n"))
