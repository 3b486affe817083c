import pytest

from apptia import crossings

HEADER = "row,where,value,unit,netlist\n"


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER
                    + "headroom_m2,ff_hot_low temp=85,15.5,mV,schematic\n"
                    + "headroom_m2,ss_cold_high temp=85,154.3,mV,schematic\n"
                    + "bandwidth,ss_passives_low,4.99,GHz,schematic\n")
    values = crossings.read_values(path)
    assert values[("headroom_m2", "mV", "temp=85")] == {"ff_hot_low": "15.5", "ss_cold_high": "154.3"}
    assert values[("bandwidth", "GHz", "")] == {"ss_passives_low": "4.99"}


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        crossings.read_values(tmp_path / "values.csv")


def test_empty_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER)
    with pytest.raises(SystemExit, match="holds no figure"):
        crossings.read_values(path)


def test_a_locked_corner_in_the_values_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "bandwidth,tt,6.1,GHz,schematic\n")
    with pytest.raises(SystemExit, match="unexpected corner"):
        crossings.read_values(path)
