import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


def printed_noise(densities):
    """A noise print as the model bench reads it: lower-case names and V/rtHz, with the total."""
    values = {name.lower(): value for name, value in densities.items()}
    values["onoise_spectrum"] = math.sqrt(sum(value ** 2 for value in densities.values()))
    return values


# One device of each group, the TIA's tail and two devices outside the TIA
DENSITIES = {
    "onoise_n.xtia.xm10.nsg13_lv_pmos": 4e-9,
    "onoise_n.xtia.xm11.nsg13_lv_pmos": 3e-9,
    "onoise_n.xtia.xm12.nsg13_lv_nmos": 2e-9,
    "onoise_n.xtia.xr10.nr1": 1e-9,
    "onoise_n.xtia.xr30.nr1": 1.5e-9,
    "onoise_n.xtia.xm60.nsg13_lv_nmos": 0.5e-9,
    "onoise_n.xtia.xr100.nr1": 0.25e-9,
    "onoise_n.xtia.xm41.nsg13_lv_pmos": 0.2e-9,
    "onoise_n.xtia.xr55.nr1": 0.1e-9,
    "onoise_n.xtia.xm1.nsg13_lv_pmos": 0.8e-9,
    "onoise_n.xvref.xr1.nr1": 0.3e-9,
    "onoise_n.xdac.xm3.nsg13_lv_pmos": 0.4e-9,
}


def test_groups_add_their_devices():
    values = printed_noise(DENSITIES)
    # a device's own sources follow its total and are not counted again
    values["onoise_n.xtia.xm10.nsg13_lv_pmos_idid"] = 3e-9
    values["onoise_n.xtia.xm10.nsg13_lv_pmos_flicker"] = 2e-9
    psd = model.noise_groups(values)
    assert psd["pair"] == pytest.approx(25e-18, rel=1e-9)
    assert psd["loads"] == pytest.approx(5e-18, rel=1e-9)
    assert psd["rf"] == pytest.approx(2.25e-18, rel=1e-9)
    assert psd["sinks"] == pytest.approx(0.3125e-18, rel=1e-9)
    assert psd["common_mode"] == pytest.approx(0.05e-18, rel=1e-9)
    assert psd["tia_other"] == pytest.approx(0.64e-18, rel=1e-9)
    assert psd["outside"] == pytest.approx(0.25e-18, rel=1e-9)


def test_rsil_segments_count_with_their_units():
    densities = dict(DENSITIES)
    densities["onoise_n.xtia.xr30s.nr1"] = 2e-9
    densities["onoise_n.xtia.xr55s.nr1"] = 0.3e-9
    psd = model.noise_groups(printed_noise(densities))
    assert psd["rf"] == pytest.approx(6.25e-18, rel=1e-9)
    assert psd["common_mode"] == pytest.approx(0.14e-18, rel=1e-9)
    assert psd["tia_other"] == pytest.approx(0.64e-18, rel=1e-9)


def test_pair_and_loads_are_not_swapped():
    densities = dict(DENSITIES)
    densities["onoise_n.xtia.xm12.nsg13_lv_nmos"] = 6e-9
    psd = model.noise_groups(printed_noise(densities))
    assert psd["loads"] > psd["pair"]
    assert psd["loads"] == pytest.approx(37e-18, rel=1e-9)


def test_a_group_without_devices_fails():
    densities = {name: value for name, value in DENSITIES.items() if ".xr30." not in name}
    with pytest.raises(model.BenchError, match="group rf"):
        model.noise_groups(printed_noise(densities))


def test_contributions_must_add_up_to_the_total():
    values = printed_noise(DENSITIES)
    values["onoise_spectrum"] *= 1.1
    with pytest.raises(model.BenchError, match="add up"):
        model.noise_groups(values)


def test_a_garbled_name_fails():
    values = printed_noise(DENSITIES)
    values["onoise_?"] = 1e-9
    with pytest.raises(model.BenchError, match="unparsed"):
        model.noise_groups(values)


def test_no_total_fails():
    values = printed_noise(DENSITIES)
    del values["onoise_spectrum"]
    with pytest.raises(model.BenchError, match="onoise_spectrum"):
        model.noise_groups(values)
