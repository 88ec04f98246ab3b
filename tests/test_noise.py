"""Tests of the noise summary reader"""

import math

import pytest

from pqo.noise import device_totals, group_totals, instance_of, read_noise_print, remove_share

# Lines as ngspice 45 prints them for a one-point noise run with pts_per_summary
PRINT = """
No. of Data Rows : 1
frequency = 1.0000000000e+06
inoise_spectrum = 9.5162942568e-09
onoise_n.xdut.xvco.xcore.xdt_p.nr1 = 7.4256000188e-09
onoise_n.xdut.xvco.xcore.xdt_p.nr1_body 1/f noise = 4.7757680043e-10
onoise_n.xdut.xvco.xcore.xdt_p.nr1_body thermal noise = 7.3685188683e-09
onoise_n.xdut.xvco.xcore.xvar_p.nsg13_lv_nmos = 4.3453245818e-11
onoise_n.xdut.xvco.xcore.xvar_p.nsg13_lv_nmos_igs = 2.8087030360e-11
onoise_rtune = 3.9794015215e-09
onoise_rtune_thermal = 3.9794015215e-09
onoise_spectrum = 9.3013264868e-09
v(tank_p) = 1.1998683827e+00
"""


def test_reads_every_noise_line():
    noise = read_noise_print(PRINT)
    assert noise["onoise_spectrum"] == pytest.approx(9.3013264868e-09)
    assert noise["onoise_n.xdut.xvco.xcore.xdt_p.nr1_body thermal noise"] == pytest.approx(7.3685e-09, rel=1e-4)
    assert "v(tank_p)" not in noise
    assert "frequency" not in noise


def test_device_totals_drop_parts():
    totals = device_totals(read_noise_print(PRINT))
    assert totals == {
        "n.xdut.xvco.xcore.xdt_p.nr1": pytest.approx(7.4256000188e-09),
        "n.xdut.xvco.xcore.xvar_p.nsg13_lv_nmos": pytest.approx(4.3453245818e-11),
        "rtune": pytest.approx(3.9794015215e-09),
    }


def test_missing_spectrum_raises():
    with pytest.raises(ValueError):
        read_noise_print("onoise_rtune = 1e-9\n")


def test_remove_share():
    assert remove_share(5e-9, 3e-9) == pytest.approx(4e-9)
    assert remove_share(3e-9, 3e-9) == 0.0
    with pytest.raises(ValueError):
        remove_share(3e-9, 4e-9)
    with pytest.raises(ValueError):
        remove_share(math.nan, 1e-9)


def test_instance_paths():
    assert instance_of("n.xdut.xm19.nsg13_lv_pmos") == "xdut.xm19"
    assert instance_of("n.xdut.xvco.xcore.xdt_p.nr1") == "xdut.xvco.xcore.xdt_p"
    assert instance_of("rtune") is None


def test_groups_add_as_powers():
    totals = {"n.xdut.xa.nsg13_lv_nmos": 3e-9, "n.xdut.xb.nsg13_lv_nmos": 4e-9,
              "n.xdut.xc.nr1": 1e-9, "rtune": 5e-9}
    groups = group_totals(totals, {"xdut.xa": "limiter", "xdut.xb": "limiter", "xdut.xc": "legs"}.get)
    assert groups == {"limiter": pytest.approx(5e-9), "legs": pytest.approx(1e-9)}


def test_groups_reject_a_bad_density():
    with pytest.raises(ValueError):
        group_totals({"n.xdut.xa.nsg13_lv_nmos": math.nan}, lambda path: "legs")
