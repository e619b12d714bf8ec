# Reading a Liberty file, shared by weft.compare and weft.verilog

import pytest

from weft import libread
from weft.compare import CompareError
from weft.verilog import VerilogError


class Refused(Exception):
    pass


LIBRARY = 'library (test) {\n  time_unit : "1ns";\n  cell (x) {\n    area : 1.0;\n  }\n}\n'


def test_a_library_is_read(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBRARY)
    assert libread.read_liberty(path, Refused).group_name == "library"


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(Refused, match="does not exist"):
        libread.read_liberty(tmp_path / "none.lib", Refused)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY[:-4])
    with pytest.raises(Refused, match="cannot read Liberty .*garbled.lib"):
        libread.read_liberty(path, Refused)


def test_a_file_without_a_library_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("cell (x) {\n  area : 1.0;\n}\n")
    with pytest.raises(Refused, match="holds a cell group, not a library"):
        libread.read_liberty(path, Refused)


@pytest.mark.parametrize("value, expected", [
    ('"1.0, 2.5"', [1.0, 2.5]),
    (['"1, 2"', '"3, 4"'], [1.0, 2.0, 3.0, 4.0]),
])
def test_numbers_are_read(value, expected):
    assert libread.numbers(value, "table", Refused) == expected


@pytest.mark.parametrize("value, message", [
    ('"1.0, x"', "'x' is not a number"),
    ('"1.0, inf"', "'inf' is not a finite number"),
    ('"nan"', "'nan' is not a finite number"),
])
def test_a_bad_number_fails(value, message):
    with pytest.raises(Refused, match=message):
        libread.numbers(value, "table", Refused)


@pytest.mark.parametrize("error, module", [(CompareError, "compare"), (VerilogError, "verilog")])
def test_each_tool_raises_its_own_error(tmp_path, error, module):
    reader = __import__(f"weft.{module}", fromlist=["read_liberty"]).read_liberty
    with pytest.raises(error, match="does not exist"):
        reader(tmp_path / "none.lib")
