import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "switch_row_lines.py"
spec = importlib.util.spec_from_file_location("switch_row_lines", SCRIPT)
lines = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lines)

PORTS = " ".join(f"CELL{k}" for k in range(19)) + " OUTP OUTN VSSA"


def netlist(capacitors: str) -> str:
    return f"* other cell\n.subckt load OUTP OUTN VSSA\nC9 OUTP CELL5 1p\n.ends\n.subckt switch_row {PORTS}\n{capacitors}\n.ends switch_row\n"


def test_sums_every_capacitor_on_a_line():
    totals = lines.line_capacitance(netlist("Cw0 CELL5 VSSA 2e-15\nCw1 OUTP CELL5 3f\nCw2 CELL5 CELL6 0.5f"))
    assert totals[5] == pytest.approx(5.5e-15)
    assert totals[6] == pytest.approx(0.5e-15)
    assert totals[0] == 0.0


def test_capacitors_outside_the_row_are_ignored():
    assert lines.line_capacitance(netlist("Cw0 CELL1 VSSA 1f"))[5] == 0.0


@pytest.mark.parametrize("first, second", [("CELL7", "CELL16"), ("CELL16", "CELL7")])
def test_worst_unary_line_in_both_orders(tmp_path, capsys, monkeypatch, first, second):
    larger = {"CELL7": "4f", "CELL16": "9f"}
    (tmp_path / "cells.spice").write_text(
        netlist(f"Cw0 {first} VSSA {larger[first]}\nCw1 {second} VSSA {larger[second]}\nCw2 CELL2 VSSA 3f"))
    monkeypatch.setattr("sys.argv", ["switch_row_lines", str(tmp_path)])
    assert lines.main() == 0
    out = capsys.readouterr().out
    assert "unary_line_ff = 9.000" in out
    assert "unary_line_cell = 16" in out
    assert "binary_line_ff = 3.000" in out


@pytest.mark.parametrize("text", [
    "",
    ".subckt switch_row CELL0\nCw0 CELL0 VSSA 1f\n",
    netlist("Cw0 CELL0 VSSA one"),
    netlist("Cw0 CELL0 VSSA"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(lines.NetlistError):
        lines.line_capacitance(text)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["switch_row_lines", str(tmp_path)])
    assert lines.main() == 1
