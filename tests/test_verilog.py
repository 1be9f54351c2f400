# Verilog model tests

import pytest

from tessera import cells, verilog
from tessera.cells import Cell, Pin


def test_bias_model_has_its_output_alone(tmp_path):
    out = tmp_path / "models.v"
    assert verilog.main(["-o", str(out)]) == 0
    text = out.read_text()
    print(text)
    assert text.splitlines()[0] == verilog.TITLE
    assert "module tessera_bias_1 (VBN);" in text
    assert "output VBN;" in text
    assert "VDD" not in text and "VSS" not in text


def test_committed_models_are_rebuilt(tmp_path):
    out = tmp_path / "models.v"
    verilog.main(["-o", str(out)])
    committed = verilog.Path(__file__).resolve().parents[1] / "verilog" / "tessera_cml.v"
    assert committed.read_text() == out.read_text()


def test_logic_cell_is_refused_until_its_liberty_exists(tmp_path):
    assert verilog.main(["-o", str(tmp_path / "models.v"), "tessera_buf_1"]) == 1
    assert not (tmp_path / "models.v").exists()


def test_unknown_cell_is_refused(tmp_path):
    assert verilog.main(["-o", str(tmp_path / "models.v"), "nokit_inv_1"]) == 1


def test_analog_cell_with_an_input_is_refused():
    odd = Cell("odd_bias", "own", "VBN", (Pin("EN", "input", levels="cmos"), Pin("VBN", "output", levels="analog"),
                                          *cells.supplies(False)))
    with pytest.raises(verilog.ModelError):
        verilog.bias_module(odd)
