# =============================================================================
# test_magicext.py : extraction helper refuses what it cannot read
# =============================================================================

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
    with pytest.raises(magicext.ExtractError, match="did not extract"):
        magicext.extract(str(built / "gds" / "nfet_f3.gds"), "nokit_cell", str(tmp_path / "run"))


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
