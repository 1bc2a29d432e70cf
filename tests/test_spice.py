# ==============================================================================
# test_spice.py
# Error lines of the ngspice runner's logs
# ==============================================================================

from splitdelay.spice import log_error


def test_first_error_line_of_the_log(tmp_path):
    (tmp_path / "ngspice.log").write_text(
        "Circuit: * deck\n"
        "Error: unknown subckt: x1 a b sds_cell\n"
        "error: second fault\n")
    assert log_error(tmp_path) == "Error: unknown subckt: x1 a b sds_cell"


def test_log_without_an_error_line(tmp_path):
    (tmp_path / "ngspice.log").write_text("Circuit: * deck\nno errors here\n")
    assert log_error(tmp_path) is None


def test_missing_log(tmp_path):
    assert log_error(tmp_path / "absent") is None


def test_log_of_garbled_bytes(tmp_path):
    (tmp_path / "ngspice.log").write_bytes(b"\xff\xfe\nError: bad\n")
    assert log_error(tmp_path) == "Error: bad"
