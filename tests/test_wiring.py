"""Wiring factors from the kit's corner files"""

import shutil

import pytest

from bridgesizer import wiring
from bridgesizer.errors import KitError
from bridgesizer.kits import get_kit

# Read once from $PDK_ROOT/sky130A/libs.tech/combined/continuous: the typical
# value, the step that corner_factor = 1 adds at the high corner, tc1 and tc2.
KIT_VALUES = {
    "li1": (12.3, 2.5, 6.045e-4, -3.693e-7),
    "met1": (0.124, 0.019, 3.179e-3, 3.094e-7),
    "met2": (0.124, 0.019, 3.161e-3, -7.272e-7),
    "met3": (0.046, 0.007, 3.424e-3, -7.739e-7),
    "met4": (0.046, 0.007, 3.424e-3, -7.739e-7),
    "met5": (0.0275, 0.0045, 3.500e-3, -7.500e-7),
    "mcon": (9.3, 9.31, 1.067e-3, -5.324e-6),
    "via": (4.5, 7.35, 1.081e-3, -1.903e-7),
    "via2": (3.41, 3.213, 2.366e-3, -1.025e-5),
    "via3": (3.41, 3.213, 2.366e-3, -1.025e-5),
    "via4": (3.41, 3.213, 1.770e-3, -1.600e-7),
}


# From $PDK_ROOT/sky130A/libs.tech/combined/rescap (typical and res_high__cap_high)
# and the same coefficients file: typical, high, tc1, tc2.
RESCAP_VALUES = {
    "licon_p": (600.0, 789.0, 5.250e-4, 3.544e-6),
}
CONTACT_VALUES = {
    "licon_n": (182.0, 114.0, 2.254e-4, -1.038e-6),
    "licon_poly": (145.0, 84.0, 1.249e-3, -6.647e-6),
}


def factors_of(folder, typical_c, hot_c):
    return wiring.wiring_factors(folder, typical_c, hot_c, rescap_dir=folder / "rescap")


def hand_k(typical, step, tc1, tc2, delta_t=125 - 27):
    return (typical + step) / typical * (1 + tc1 * delta_t + tc2 * delta_t ** 2)


@pytest.fixture(scope="module")
def kit_factors():
    return wiring.kit_factors(get_kit("sky130"), 27, 125)


@pytest.mark.parametrize("layer", sorted(KIT_VALUES))
def test_k_matches_hand_calculation(kit_factors, layer):
    expected = hand_k(*KIT_VALUES[layer])
    print(f"{layer}: k = {kit_factors[layer].k:.4f}, by hand {expected:.4f}")
    assert kit_factors[layer].k == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("layer", sorted(CONTACT_VALUES))
def test_contact_k_matches_hand_calculation(kit_factors, layer):
    expected = hand_k(*CONTACT_VALUES[layer])
    print(f"{layer}: k = {kit_factors[layer].k:.4f}, by hand {expected:.4f}")
    assert kit_factors[layer].k == pytest.approx(expected, rel=1e-6)


def test_p_contact_k_from_the_rescap_files(kit_factors):
    typical, high, tc1, tc2 = RESCAP_VALUES["licon_p"]
    expected = high / typical * (1 + tc1 * 98 + tc2 * 98 ** 2)
    print(f"licon_p: k = {kit_factors['licon_p'].k:.4f}, by hand {expected:.4f}")
    assert kit_factors["licon_p"].k == pytest.approx(expected, rel=1e-6)
    assert 1.4 < kit_factors["licon_p"].k < 1.45


def test_k_in_the_expected_ranges(kit_factors):
    assert 1.4 < kit_factors["met1"].k < 1.6
    assert 1.45 < kit_factors["met3"].k < 1.6
    assert 1.45 < kit_factors["met4"].k < 1.6
    assert 1.5 < kit_factors["met5"].k < 1.65
    for via in wiring.VIAS:
        assert 2.0 <= kit_factors[via].k <= 3.0, via
    assert kit_factors["via"].high == pytest.approx(11.85)
    assert kit_factors["via"].typical == pytest.approx(4.5)


def test_every_layer_and_via_has_a_factor(kit_factors):
    assert set(wiring.METALS + wiring.VIAS) <= set(kit_factors)


def test_magic_names(kit_factors):
    names = wiring.magic_factors(kit_factors)
    assert names["li"] == names["locali"] == kit_factors["li1"].k
    assert names["m1"] == names["metal1"] == kit_factors["met1"].k
    assert names["metal5"] == kit_factors["met5"].k
    assert names["m2c"] == names["via1"] == kit_factors["via"].k
    assert names["m3c"] == kit_factors["via2"].k
    assert names["mcon"] == kit_factors["mcon"].k
    assert names["via4"] == kit_factors["via4"].k


# Small copies of the kit files

def write_kit(folder, high_step="0.124", drop=None, factor=".param corner_factor=1"):
    lines = {
        wiring.LIBRARY_FILE: [".lib hh", factor, f".include continuous/{wiring.HIGH_FILE}", ".endl hh",
                              ".lib tt", ".param corner_factor=1",
                              f".include continuous/{wiring.TYPICAL_FILE}", ".endl tt"],
        wiring.HIGH_FILE: [], wiring.TYPICAL_FILE: [], wiring.MODEL_FILE: [],
    }
    for layer, (resistance, suffix, _) in wiring.LAYERS.items():
        step = high_step if layer == "met1" else "0.0"
        lines[wiring.HIGH_FILE].append(f".param {resistance} = {{0.124+corner_factor*{step}}} + x")
        lines[wiring.TYPICAL_FILE].append(f".param {resistance} = {{0.124+corner_factor*0.0}}")
        lines[wiring.MODEL_FILE].append(f".param   tc1{suffix}=  0.0")
    rescap = {wiring.RESCAP_TYPICAL: [".param"], wiring.RESCAP_HIGH: [".param"]}
    for layer, (resistance, suffix, _) in wiring.RESCAP_LAYERS.items():
        rescap[wiring.RESCAP_TYPICAL].append(f"+ {resistance}=600")
        rescap[wiring.RESCAP_HIGH].append(f"+ {resistance}=789")
        lines[wiring.MODEL_FILE].append(f".param   tc1{suffix}=  0.0")
    for name, text in lines.items():
        if name == drop:
            continue
        (folder / name).write_text("\n".join(text) + "\n")
    (folder / "rescap").mkdir(exist_ok=True)
    for name, text in rescap.items():
        if name == drop:
            continue
        (folder / "rescap" / name).write_text("\n".join(text) + "\n")
    return folder


def test_high_over_typical_not_inverted(tmp_path):
    factors = factors_of(write_kit(tmp_path), 27, 125)
    assert factors["met1"].k == pytest.approx(2.0)
    assert factors["met2"].k == pytest.approx(1.0)


def test_temperature_step_from_typical_to_hot(tmp_path):
    write_kit(tmp_path, high_step="0.0")
    text = (tmp_path / wiring.MODEL_FILE).read_text()
    text = text.replace("tc1sky130_fd_pr__res_generic_m1=  0.0", "tc1sky130_fd_pr__res_generic_m1=  1e-3")
    (tmp_path / wiring.MODEL_FILE).write_text(text + ".param tc2sky130_fd_pr__res_generic_m1 = 1e-6\n")
    factors = factors_of(tmp_path, 27, 125)
    assert factors["met1"].k == pytest.approx(1 + 1e-3 * 98 + 1e-6 * 98 ** 2)
    assert factors_of(tmp_path, 125, 27)["met1"].k < 1


@pytest.mark.parametrize("missing", [wiring.HIGH_FILE, wiring.TYPICAL_FILE, wiring.MODEL_FILE,
                                     wiring.LIBRARY_FILE, wiring.RESCAP_TYPICAL, wiring.RESCAP_HIGH])
def test_missing_file_is_named(tmp_path, missing):
    write_kit(tmp_path, drop=missing)
    with pytest.raises(KitError, match=missing):
        factors_of(tmp_path, 27, 125)


def test_missing_parameter_is_named(tmp_path):
    write_kit(tmp_path)
    path = tmp_path / wiring.HIGH_FILE
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "sw_rcvia2 " not in line))
    with pytest.raises(KitError, match=r"parameters_res_high.spice: parameter sw_rcvia2 is missing"):
        factors_of(tmp_path, 27, 125)


def test_missing_coefficient_is_named(tmp_path):
    write_kit(tmp_path)
    path = tmp_path / wiring.MODEL_FILE
    path.write_text(path.read_text().replace("tc1rvia4", "tc1rviaX"))
    with pytest.raises(KitError, match="tc1rvia4"):
        factors_of(tmp_path, 27, 125)


def test_garbled_parameter_is_missing(tmp_path):
    write_kit(tmp_path)
    path = tmp_path / wiring.TYPICAL_FILE
    path.write_text(path.read_text().replace("sw_rl1 = {0.124", "sw_rl1 = {zero"))
    with pytest.raises(KitError, match="sw_rl1"):
        factors_of(tmp_path, 27, 125)


def test_missing_corner_factor(tmp_path):
    write_kit(tmp_path, factor="* no corner factor")
    with pytest.raises(KitError, match="corner_factor"):
        factors_of(tmp_path, 27, 125)


def test_corner_factor_scales_the_step(tmp_path):
    write_kit(tmp_path, factor=".param corner_factor=0.5")
    assert factors_of(tmp_path, 27, 27)["met1"].k == pytest.approx(1.5)


def test_kit_copy_gives_the_same_factors(tmp_path, kit_factors):
    source = get_kit("sky130").model_dir / "continuous"
    for name in (wiring.HIGH_FILE, wiring.TYPICAL_FILE, wiring.MODEL_FILE, wiring.LIBRARY_FILE):
        shutil.copy(source / name, tmp_path / name)
    (tmp_path / "rescap").mkdir()
    for name in (wiring.RESCAP_TYPICAL, wiring.RESCAP_HIGH):
        shutil.copy(source.parent / "rescap" / name, tmp_path / "rescap" / name)
    copied = factors_of(tmp_path, 27, 125)
    assert {layer: item.k for layer, item in copied.items()} == \
        {layer: item.k for layer, item in kit_factors.items()}
