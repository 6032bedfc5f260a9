import math

import pytest

from dauro import budget
from dauro.measure import MeasureError


def raw(values):
    """An ngspice ASCII raw file with one point of real vectors."""
    names = list(values)
    lines = ["Title: noise budget", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{values[name]:.9e}" for name in names)]
    return "\n".join(lines) + "\n"


TOTALS = {
    "onoise_total": math.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 1.2e-4 ** 2),
    "onoise_total_n.xdut.xtia.xm1.nsg13_lv_nmos": 3e-4,
    "onoise_total_n.xdut.xtia.xm1.nsg13_lv_nmos_id": 2.9e-4,
    "onoise_total_xdut.xtia.xrf.rppd": 4e-4,
    "onoise_total_n.xdut.xeq.xm1.nsg13_lv_nmos": 1.2e-4,
    "zt100": 2000.0,
}


def test_parts_split_a_known_total(tmp_path, capsys):
    (tmp_path / "budget_totals.raw").write_text(raw(TOTALS))
    assert budget.main(["budget", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tia_m1_na"]) == pytest.approx(150)
    assert float(figures["tia_rf_na"]) == pytest.approx(200)
    assert float(figures["eq_pair_na"]) == pytest.approx(60)
    assert float(figures["in_rms_na"]) == pytest.approx(257.1, rel=1e-3)


def test_a_device_inside_a_device_is_not_counted_twice():
    devices = budget.device_totals(TOTALS)
    assert "n.xdut.xtia.xm1.nsg13_lv_nmos_id" not in devices
    assert len(devices) == 3


def test_an_unclaimed_device_fails():
    totals = dict(TOTALS, **{"onoise_total_xsomewhere.r1": 1e-5})
    with pytest.raises(MeasureError):
        budget.budget(totals)


def test_parts_that_do_not_add_up_fail(tmp_path):
    (tmp_path / "budget_totals.raw").write_text(raw(dict(TOTALS, onoise_total=2 * TOTALS["onoise_total"])))
    assert budget.main(["budget", str(tmp_path)]) == 1


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "budget_totals.raw").write_text("Title: x\nnot a raw file\n")
    assert budget.main(["budget", str(tmp_path)]) == 1
    assert budget.main(["budget", str(tmp_path / "missing")]) == 1
