"""Tests of the refgen netlist written for the macro benches."""

import pytest

from scripts.pex_netlist import farads, main, thin

EXTRACTION = """* refgen, extracted by Magic
.subckt refgen VDD VSS VCORE
+ PGATE
X0 y PGATE VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0 ps=0 w=1.5 l=12
X2 VCORE y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.29 as=11.6 ps=80.58 w=40 l=2
X4 y VCORE VSS sky130_fd_pr__res_high_po_0p35 l=10
Cw0 VCORE y 5e-16
Cw1 PGATE VSS 1.2f
Cw2 PGATE y 9.9e-17
Cw3 VCORE VSS 0.2f
.ends
"""


def test_known_netlist():
    print("two shorted dummies and the 0.099 fF capacitor dropped, the rest kept in order")
    lines, kept, dropped, dummies = thin(EXTRACTION)
    assert dummies == 2
    assert kept[0] == 3 and kept[1] == pytest.approx(1.9e-15)
    assert dropped[0] == 1 and dropped[1] == pytest.approx(9.9e-17)
    assert lines[1] == ".subckt refgen VDD VSS VCORE PGATE"
    assert [line.split()[0] for line in lines[2:]] == ["X0", "X2", "X4", "Cw0", "Cw1", "Cw3", ".ends"]


def test_threshold_both_ways():
    print("a 0.1 fF capacitor stays at a 0.1 fF threshold and goes at 0.21 fF, with 0.2 fF")
    _, kept, dropped, _ = thin(EXTRACTION, threshold=0.21e-15)
    assert kept[0] == 2 and dropped[0] == 2
    _, kept, dropped, _ = thin(EXTRACTION, threshold=0.099e-15)
    assert kept[0] == 4 and dropped[0] == 0


def test_device_with_two_nets_kept():
    print("a MOS with its drain on another net is no dummy")
    text = EXTRACTION.replace("X1 VDD VDD VDD VDD", "X1 PGATE VDD VDD VDD")
    lines, _, _, dummies = thin(text)
    assert dummies == 1
    assert any(line.startswith("X1 PGATE") for line in lines)


@pytest.mark.parametrize("text, value", [("1.2f", 1.2e-15), ("5e-16", 5e-16), ("3.3e-1f", 3.3e-16), ("2p", 2e-12),
                                         ("40a", 4e-17), ("1.5pF", 1.5e-12)])
def test_values(text, value):
    print(f"{text} reads as {value} F")
    assert farads(text) == pytest.approx(value)


@pytest.mark.parametrize("garble, says", [
    (lambda text: text.replace(".subckt refgen", "* no subcircuit"), "one flat subcircuit"),
    (lambda text: text + ".subckt other A B\n.ends\n", "one flat subcircuit"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
    (lambda text: "\n".join(line for line in text.splitlines() if "fet" not in line), "no MOS"),
    (lambda text: text.replace("1.2f", "1.2x"), "not a number"),
    (lambda text: text.replace("5e-16", "big"), "not a number"),
])
def test_garbled_extraction_fails(garble, says):
    print(f"a garbled extraction is refused: {says}")
    with pytest.raises(ValueError, match=says):
        thin(garble(EXTRACTION))


def test_command_writes_netlist(tmp_path, capsys):
    print("the command writes the header and reports its counts")
    source = tmp_path / "refgen.spice"
    source.write_text(EXTRACTION)
    target = tmp_path / "refgen_pex.spice"
    assert main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* Written by scripts/pex_netlist.py")
    assert "* refgen, extracted by Magic" in text
    assert "3 capacitors kept, 1 under 0.1 fF (0.1 fF) and 2 shorted dummies dropped" in capsys.readouterr().out


def test_command_fails_on_empty_file(tmp_path):
    print("an empty extraction fails the command and writes nothing")
    source = tmp_path / "refgen.spice"
    source.write_text("")
    assert main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
