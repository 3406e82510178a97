import pytest

from tiles.ota import wiring

from conftest import CASES

SMALL = (CASES / "wiring_small.spice").read_text()


def test_nets_sum_their_own_and_coupling_capacitance():
    nets, total = wiring.capacitances(SMALL)
    assert nets["na"] == pytest.approx(3.0)
    assert nets["nb"] == pytest.approx(1.25)
    assert nets["nc"] == pytest.approx(0.4)
    assert nets["out"] == pytest.approx(3.9)
    assert total == pytest.approx(7.65)


def test_report_of_the_case(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(SMALL)
    nets, _ = wiring.report(path)
    assert list(nets) == ["na", "nb", "nc", "out"]


def test_net_without_capacitance_fails(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(SMALL.replace("C4 nc out 4.0e-16\n", ""))
    with pytest.raises(wiring.WiringError, match="no wiring capacitance on nc"):
        wiring.report(path)


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="line 4: capacitance '2.5q'"):
        wiring.capacitances(SMALL.replace("2.5f", "2.5q"))


def test_short_line_fails():
    with pytest.raises(wiring.WiringError, match="line 5: 'C1 na out' is no capacitor line"):
        wiring.capacitances(SMALL.replace("C1 na out 0.5f", "C1 na out"))


def test_netlist_without_capacitors_fails():
    text = "\n".join(line for line in SMALL.splitlines() if not line.startswith("C"))
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.capacitances(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
