import pytest

from dauro import measure, stab

CELL = """.subckt tia in out vbp vdd vss
XM1 out in vss vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1
XRf out in vss rppd w=1u l=5u m=1 b=0
.ends
"""


def test_cut_renames_one_node_and_adds_the_probe():
    cut = stab.Cut("cells", "tia", "XM1", 0, "xdut.xtia", "xdut.out")
    text = stab.cut_loop({"cells": CELL}, stab.Loop("tia", "tia_pm_deg", [cut], [0.0]))["cells"]
    lines = text.split("\n")
    assert "XM1 tian_tia0 in vss vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1" in lines
    assert "XRf out in vss rppd w=1u l=5u m=1 b=0" in lines
    assert "vtian_tia0 out tian_tia0 dc 0 ac {tian_v*1} 0" in lines
    assert "itian_tia0 0 tian_tia0 dc 0 ac {tian_i*1} 0" in lines
    assert lines.index("vtian_tia0 out tian_tia0 dc 0 ac {tian_v*1} 0") < lines.index(".ends")


EXTRACTED = """.subckt tia in out vbp vdd vss
X0 out vbp vdd vdd sg13_lv_pmos w=20u l=0.5u
X1 vss in out vss sg13_lv_nmos w=10u l=0.13u
X2 out in vss vss sg13_lv_nmos w=10u l=0.13u
X3 vss vbp vss vss sg13_lv_nmos w=1u l=1u
X4 in out vss rppd l=5u w=1u
.ends
"""


@pytest.mark.parametrize("text, renamed", [
    (CELL, ["XM1 tian_tia0 in vss vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1"]),
    (EXTRACTED, ["X1 vss in tian_tia0 vss sg13_lv_nmos w=10u l=0.13u", "X2 tian_tia0 in vss vss sg13_lv_nmos w=10u l=0.13u"]),
])
def test_device_cut_opens_every_finger_at_its_drain(text, renamed):
    cut = stab.DeviceCut("cells", "tia", "sg13_lv_nmos", "in", "out", "xdut.xtia", "xdut.out")
    lines = stab.cut_loop({"cells": text}, stab.Loop("tia", "tia_pm_deg", [cut], [0.0]))["cells"].split("\n")
    for line in renamed:
        assert line in lines
    assert sum("tian_tia0" in line.split()[1:4] for line in lines if line.startswith("X")) == len(renamed)
    assert any(line.startswith("X0 out vbp") for line in lines) == (text is EXTRACTED)
    assert "vtian_tia0 out tian_tia0 dc 0 ac {tian_v*1} 0" in lines


def test_device_cut_without_a_device_fails():
    cut = stab.DeviceCut("cells", "tia", "sg13_lv_nmos", "vbp", "out", "xdut.xtia", "xdut.out")
    with pytest.raises(measure.MeasureError):
        stab.cut_loop({"cells": EXTRACTED}, stab.Loop("tia", "tia_pm_deg", [cut], [0.0]))


def test_differential_cut_has_antiphase_halves():
    text = ".subckt la a b\nXDC sp sn lp ln vbn vdd vss la_dcoc\n.ends\n"
    cuts = [stab.Cut("la", "la", "XDC", 2, "xdut.xla", "xdut.xla.lp"), stab.Cut("la", "la", "XDC", 3, "xdut.xla", "xdut.xla.ln")]
    result = stab.cut_loop({"la": text}, stab.Loop("dcl", "dcl_pm_deg", cuts, [0.0]))["la"]
    assert "XDC sp sn tian_dcl0 tian_dcl1 vbn vdd vss la_dcoc" in result
    assert "vtian_dcl0 lp tian_dcl0 dc 0 ac {tian_v*0.5} 0" in result
    assert "vtian_dcl1 ln tian_dcl1 dc 0 ac {tian_v*0.5} 180" in result


@pytest.mark.parametrize("cut", [
    stab.Cut("cells", "tia", "XM9", 0, "xdut.xtia", "xdut.out"),
    stab.Cut("cells", "nosuch", "XM1", 0, "xdut.xtia", "xdut.out"),
    stab.Cut("cells", "tia", "XM1", 4, "xdut.xtia", "xdut.out"),
])
def test_a_cut_that_does_not_fit_fails(cut):
    with pytest.raises(measure.MeasureError):
        stab.cut_loop({"cells": CELL}, stab.Loop("tia", "tia_pm_deg", [cut], [0.0]))


def test_stab_outside_the_tool_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stab.main() == 1
    assert "error:" in capsys.readouterr().out
