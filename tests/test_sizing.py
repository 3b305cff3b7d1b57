import pytest

from conftest import CASES, SIZING, drop_key, drop_table, set_value
from lofts import sizing
from lofts.sizing import SizingError


def test_committed_sizing_loads():
    design = sizing.load(SIZING)
    assert design.kit == "sky130A"
    assert design.device("ota_core", "M3").l == 20.0
    assert design.device("ota_core", "M7").type == "pfet"


# missing and garbled entries

@pytest.mark.parametrize("key", ["type", "w", "l", "nf", "units"])
def test_missing_key_is_named(sizing_text, key):
    with pytest.raises(SizingError, match=rf"ota_core\.M3\.{key} is missing"):
        sizing.parse(drop_key(sizing_text, "ota_core.M3", key))


def test_missing_operating_key_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"operating\.vcm is missing"):
        sizing.parse(drop_key(sizing_text, "operating", "vcm"))


def test_missing_control_key_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"control\.k_fs is missing"):
        sizing.parse(drop_key(sizing_text, "control", "k_fs"))


def test_missing_control_table_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"\[control\] is missing"):
        sizing.parse(drop_table(sizing_text, "control"))


@pytest.mark.parametrize("k_min, k_fs", [("2.0", "2.0"), ("3.0", "2.0")])
def test_control_range_must_rise(sizing_text, k_min, k_fs):
    text = set_value(set_value(sizing_text, "control", "k_min", k_min), "control", "k_fs", k_fs)
    with pytest.raises(SizingError, match=r"control\.k_min = .* must lie below control\.k_fs"):
        sizing.parse(text)


def test_missing_loop_device_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"gm_control\.M12 is missing"):
        sizing.parse(drop_table(sizing_text, "gm_control.M12"))


def test_reference_device_of_the_wrong_type_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"bias_ref\.MT\.type = 'pfet'"):
        sizing.parse(set_value(sizing_text, "bias_ref.MT", "type", '"pfet"'))


def test_missing_device_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"ota_core\.M9 is missing"):
        sizing.parse(drop_table(sizing_text, "ota_core.M9"))


@pytest.mark.parametrize("key, value, where", [
    ("w", '"wide"', r"ota_core\.M3\.w"),
    ("l", "true", r"ota_core\.M3\.l"),
    ("nf", "1.5", r"ota_core\.M3\.nf"),
    ("units", '"4"', r"ota_core\.M3\.units"),
    ("type", '"pfet"', r"ota_core\.M3\.type"),
])
def test_garbled_value_is_named(sizing_text, key, value, where):
    with pytest.raises(SizingError, match=where):
        sizing.parse(set_value(sizing_text, "ota_core.M3", key, value))


def test_garbled_operating_value_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"operating\.vdd"):
        sizing.parse(set_value(sizing_text, "operating", "vdd", '"high"'))


def test_unknown_key_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"ota_core\.M3: unknown key 'wide'"):
        sizing.parse(set_value(sizing_text, "ota_core.M3", "wide", "3.0"))


def test_unknown_operating_key_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"operating: unknown key 'vss'"):
        sizing.parse(set_value(sizing_text, "operating", "vss", "0.0"))


def test_misspelled_device_is_named(sizing_text):
    text = sizing_text.replace("[ota_core.M3]", "[ota_core.M33]")
    with pytest.raises(SizingError, match=r"unknown device 'M33'"):
        sizing.parse(text)


def test_unknown_table_is_named(sizing_text):
    with pytest.raises(SizingError, match=r"unknown table 'gm_contrl'"):
        sizing.parse(sizing_text + '\n[gm_contrl.M11]\ntype = "nfet"\n')


# limits

PAST_LIMIT = [
    ("ota_core.M3", "l", "0.495"),
    ("ota_core.M3", "l", "20.005"),
    ("ota_core.M3", "w", "0.415"),
    ("ota_core.M3", "w", "100.005"),
    ("ota_core.M3", "nf", "0"),
    ("ota_core.M3", "nf", "65"),
    ("ota_core.M3", "units", "0"),
    ("ota_core.M3", "units", "65"),
    ("ota_core.M7", "l", "0.495"),
    ("ota_core.M7", "w", "0.415"),
    ("operating", "vdd", "2.99"),
    ("operating", "vdd", "3.31"),
    ("operating", "vcm", "0.99"),
    ("operating", "vcm", "3.01"),
    ("control", "k_min", "-0.001"),
    ("control", "k_fs", "20.001"),
]

AT_LIMIT = [
    ("ota_core.M3", "l", "0.5"),
    ("ota_core.M3", "l", "20.0"),
    ("ota_core.M3", "w", "0.42"),
    ("ota_core.M3", "w", "100.0"),
    ("ota_core.M3", "nf", "1"),
    ("ota_core.M3", "nf", "64"),
    ("ota_core.M3", "units", "1"),
    ("ota_core.M3", "units", "64"),
    ("ota_core.M7", "l", "0.5"),
    ("ota_core.M7", "w", "0.42"),
    ("operating", "vdd", "3.0"),
    ("operating", "vdd", "3.3"),
    ("operating", "vcm", "1.0"),
    ("operating", "vcm", "3.0"),
    ("control", "k_min", "0.0"),
    ("control", "k_fs", "20.0"),
]


@pytest.mark.parametrize("table, key, value", PAST_LIMIT)
def test_value_past_limit_is_refused(sizing_text, table, key, value):
    with pytest.raises(SizingError, match=rf"{table}\.{key} = .* is outside"):
        sizing.parse(set_value(sizing_text, table, key, value))


@pytest.mark.parametrize("table, key, value", AT_LIMIT)
def test_value_at_limit_is_accepted(sizing_text, table, key, value):
    design = sizing.parse(set_value(sizing_text, table, key, value))
    if table in ("operating", "control"):
        assert getattr(design, table)[key] == float(value)
    else:
        assert getattr(design.device(*table.split(".")), key) == float(value)


# kit and file

def test_other_kit_is_refused(sizing_text):
    with pytest.raises(SizingError, match=r"kit = 'nokit' is not supported"):
        sizing.parse(sizing_text.replace('kit = "sky130A"', 'kit = "nokit"'))


def test_missing_kit_is_refused(sizing_text):
    with pytest.raises(SizingError, match=r"kit = None"):
        sizing.parse(sizing_text.replace('kit = "sky130A"', ""))


def test_garbled_toml_is_refused():
    path = CASES / "garbled_sizing.toml"
    with pytest.raises(SizingError, match=rf"{path.name}: not valid TOML"):
        sizing.load(path)


def test_unreadable_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match=r"absent\.toml: cannot be read"):
        sizing.load(tmp_path / "absent.toml")
    with pytest.raises(SizingError, match=r"cannot be read"):
        sizing.load(tmp_path)
