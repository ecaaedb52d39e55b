import os

import pytest

from kolsense import gate_length

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_long_devices_pass():
    assert gate_length.check([case("gate_good.sp")], {}) == []


def test_short_nmos_and_pmos_found():
    problems = gate_length.check([case("gate_short.sp")], {})
    assert len(problems) == 2
    assert "XM1 sg13_hv_nmos L = 0.45 um" in problems[0]
    assert "XM2 sg13_hv_pmos L = 0.4 um" in problems[1]


def test_exception_clears_only_its_device():
    exceptions = gate_length.read_exceptions(case("gate_exceptions.txt"))
    problems = gate_length.check([case("gate_short.sp")], exceptions)
    assert len(problems) == 1 and "XM2" in problems[0]


def test_unused_exception_reported():
    exceptions = gate_length.read_exceptions(case("gate_exceptions.txt"))
    problems = gate_length.check([case("gate_good.sp")], exceptions)
    assert problems == ["exception short XM1 matches no short device"]


def test_values_with_units():
    assert gate_length.parse_value("0.6u") == pytest.approx(0.6e-6)
    assert gate_length.parse_value("600n") == pytest.approx(0.6e-6)
    assert gate_length.parse_value("0.6e-6") == pytest.approx(0.6e-6)


def test_garbled_length_fails():
    with pytest.raises(gate_length.CheckError):
        gate_length.check([case("gate_garbled.sp")], {})


def test_exception_without_reason_fails():
    with pytest.raises(gate_length.CheckError):
        gate_length.read_exceptions(case("gate_exceptions_bad.txt"))


def test_missing_file_fails():
    assert gate_length.main(["gate_length", case("gate_exceptions.txt"), case("absent.sp")]) == 1


def test_empty_file_list_is_not_a_pass(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n")
    assert gate_length.check([str(empty)], {}) == ["no sg13_hv device found"]
