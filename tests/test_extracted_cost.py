import pytest

from conftest import CASES
from lofts import extracted_cost
from lofts.extracted_cost import CostError, count

SMALL = CASES / "extracted_small.spice"


def test_counts_of_the_cell_only():
    counts = count(SMALL, "small")
    assert (counts.resistors, counts.capacitors, counts.devices) == (7, 4, 4)

    decoy = count(SMALL, "decoy")
    assert (decoy.resistors, decoy.capacitors, decoy.devices) == (1, 1, 1)


@pytest.mark.parametrize("nets", [("vg1", "out"), ("out", "vg1")])
def test_resistors_on_two_nets_in_either_order(nets):
    counts = count(SMALL, "small", nets)
    assert counts.nets == {"vg1": 4, "out": 3}
    assert list(counts.nets) == list(nets)


def test_subcell_port_and_unsplit_net():
    counts = count(SMALL, "small", ("vg2", "vss"))
    assert counts.matched == {"vg2": ["sub_0.vg2"], "vss": ["vss"]}
    assert counts.nets == {"vg2": 1, "vss": 0}


def test_piece_names():
    assert extracted_cost.net_of("gm_control_0.vg2.t16") == "gm_control_0.vg2"
    assert extracted_cost.net_of("a_55758_17506.n3") == "a_55758_17506"
    assert extracted_cost.net_of("ICTRL") == "ictrl"


def test_missing_file_fails(tmp_path):
    with pytest.raises(CostError, match="missing"):
        count(tmp_path / "absent_rc.spice", "small")


def test_netlist_without_the_cell_fails():
    with pytest.raises(CostError, match=r"no \.subckt ota_core"):
        count(SMALL, "ota_core")


def test_unterminated_cell_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt small a b\nR0 a b 1\n")
    with pytest.raises(CostError, match=r"has no \.ends"):
        count(path, "small")


def test_unknown_net_fails():
    with pytest.raises(CostError, match="no net vg3"):
        count(SMALL, "small", ("vg1", "vg3"))


def test_core_replaced_in_the_schematic(tmp_path):
    schematic = tmp_path / "block.spice"
    schematic.write_text(".subckt ota_core a b\nR0 a b 1\n.ends\n\n.subckt block a b\nxcore a b ota_core\n.ends\n")
    core = tmp_path / "ota_core_rc.spice"
    core.write_text(".subckt ota_core a b\nR0 a b 2\n.ends\n")
    text = extracted_cost.core_in_schematic(schematic, core, tmp_path / "mixed.spice").read_text()
    assert "R0 a b 1" not in text
    assert f".include {core.resolve()}" in text
    assert ".subckt block a b" in text
