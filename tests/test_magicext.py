# =============================================================================
# test_magicext.py : extraction helper refuses what it cannot read
# =============================================================================

import os

import pytest

from inshape.core import magicext


def test_missing_gds_fails(tmp_path):
    with pytest.raises(magicext.ExtractError, match="none.gds: no such GDS file"):
        magicext.extract(str(tmp_path / "none.gds"), "none", str(tmp_path / "run"))


def test_missing_magic_fails(tmp_path, monkeypatch, built):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magicext.ExtractError, match="magic is not on PATH"):
        magicext.extract(str(built / "gds" / "nfet_f3.gds"), "nfet_f3", str(tmp_path / "run"))


def test_wrong_cell_name_fails(tmp_path, built):
    with pytest.raises(magicext.ExtractError, match="^nokit_cell: no such cell in .*nfet_f3.gds; cells are nfet_f3$"):
        magicext.extract(str(built / "gds" / "nfet_f3.gds"), "nokit_cell", str(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


def test_cell_name_against_the_rule_fails_before_magic(tmp_path, built):
    with pytest.raises(magicext.ExtractError, match="cell name 'nfet_f3; exit' must start with a letter"):
        magicext.run(str(built / "gds" / "nfet_f3.gds"), "nfet_f3; exit", str(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


def test_magic_runs_in_its_folder_with_a_relative_script(tmp_path, built):
    spice = magicext.run(str(built / "gds" / "nfet_f3.gds"), None, str(tmp_path / "run"))
    assert spice == str(tmp_path / "run" / "nfet_f3.spice")
    script = (tmp_path / "run" / "extract.tcl").read_text()
    assert "extract path" not in script and "ext2spice -o nfet_f3.spice" in script
    assert sorted(os.listdir(tmp_path)) == ["run"]


def test_long_cell_list_is_shortened():
    assert magicext.listed([f"c{index}" for index in range(12)]) == "c0, c1, c2, c3, c4, c5, c6, c7, c8, c9 and 2 more"
    assert magicext.listed(["a", "b"]) == "a, b"


def test_tcl_path_is_one_braced_word(tmp_path):
    assert magicext.tcl_path(str(tmp_path / "a b" / "[x].gds")) == "{" + str(tmp_path / "a b" / "[x].gds") + "}"
    for bad in ("a{b", "a}b", "a\\b", "a\nb"):
        with pytest.raises(magicext.ExtractError, match="cannot be passed to Magic safely"):
            magicext.tcl_path(str(tmp_path / bad))


def test_device_line_without_sizes_fails(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text("X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=1 w=2\n")
    with pytest.raises(magicext.ExtractError, match="without w or l"):
        magicext.parse(str(netlist))


def test_parse_reads_sizes(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text("X0 D G S B sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 w=6 l=0.5\n")
    (device,) = magicext.parse(str(netlist))
    assert (device.nets, device.w, device.l) == (("D", "G", "S", "B"), 6.0, 0.5)


def test_resistor_takes_its_width_from_the_model_name(tmp_path):
    netlist = tmp_path / "res.spice"
    netlist.write_text("X0 A Bx B sky130_fd_pr__res_xhigh_po_2p85 l=55.81\n")
    (device,) = magicext.parse(str(netlist))
    assert (device.nets, device.w, device.l) == (("A", "Bx", "B"), 2.85, 55.81)


@pytest.mark.parametrize("line", [
    "X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 l=0.5",
    "X0 T Bt sky130_fd_pr__cap_mim_m3_1 l=10",
    "X0 A Bx B sky130_fd_pr__res_xhigh_po w=2.85",
    "X0 A Bx B sky130_fd_pr__res_xhigh_po_2p85 mult=1",
])
def test_device_without_width_or_length_still_fails(tmp_path, line):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(line + "\n")
    with pytest.raises(magicext.ExtractError, match="without w or l"):
        magicext.parse(str(netlist))
