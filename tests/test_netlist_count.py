import pytest

from measure.netlist_count import count, main, parse

LEAF = """
.subckt inv a y vdd vss
.param aj=1
Nn y a vss vss nmos_rvt nfin=2 asej={2*aj}
Np y a vdd vdd pmos_rvt
+ nfin=3 $ three fins
Cw y vss 1f
.ends inv
"""

TOP = """
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends pair
.subckt top a y vdd vss
xp a b vdd vss pair
xi b y vdd vss inv
Nextra y a vss vss nmos_lvt nfin={4}
.ends top
"""


def test_counts_through_levels():
    cells = parse([LEAF, TOP])
    assert count(cells, "inv") == (2, 5)
    assert count(cells, "pair") == (4, 10)
    assert count(cells, "top") == (7, 19)


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        count(parse([TOP]), "top")


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        parse([".subckt bad a vss\nNn a a vss vss nmos_rvt\n.ends bad\n"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        parse([".subckt open a vss\nNn a a vss vss nmos_rvt nfin=1\n"])


def test_command_line(tmp_path, capsys):
    leaf = tmp_path / "leaf.sp"
    top = tmp_path / "top.sp"
    leaf.write_text(LEAF)
    top.write_text(TOP)
    main([str(leaf), str(top), "top"])
    assert capsys.readouterr().out.split() == ["finfets", "=", "7", "fins", "=", "19"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "absent.sp"), "top"])
