# =============================================================================
# test_junctions.py : source and drain geometry against Magic
# =============================================================================

import re
from collections import defaultdict

import pytest

from inshape.core import magicext

TOLERANCE = 0.05

# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

LINE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__\S+\s+(.*)$")


def fingers(spice):
    """(drain, gate, source, body, values) of every finger in a subcircuit file."""
    found = []
    with open(spice) as stream:
        for line in stream:
            match = LINE.match(line.strip())
            if match:
                values = dict(item.split("=", 1) for item in match.group(5).split())
                found.append((*match.groups()[:4], {key: float(value) for key, value in values.items()}))
    return found


def net_totals(spice):
    totals = defaultdict(lambda: [0.0, 0.0])
    for drain, _, source, _, values in fingers(spice):
        totals[drain][0] += values["ad"]
        totals[drain][1] += values["pd"]
        totals[source][0] += values["as"]
        totals[source][1] += values["ps"]
    return {net: tuple(value) for net, value in totals.items()}


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


# -----------------------------------------------------------------------------
# Every finger carries its geometry
# -----------------------------------------------------------------------------

def test_every_finger_has_junction_geometry(built):
    for path in sorted((built / "spice").glob("*.spice")):
        for *_, values in fingers(str(path)):
            assert all(values.get(key, 0) > 0 for key in ("ad", "as", "pd", "ps")), path.name


def test_shared_regions_add_up_to_the_drawn_diffusion(built):
    # nfet_f3: six regions of 0.29 um by 2 um, three on D and three on S
    totals = net_totals(str(built / "spice" / "nfet_f3.spice"))
    assert totals["D"] == pytest.approx((1.74, 13.74))
    assert totals["S"] == pytest.approx((1.74, 13.74))


# -----------------------------------------------------------------------------
# Against Magic's extraction of the same GDS
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, kind", [("nfet_f3", "nfet"), ("pfet_f1_bare", "pfet"),
                                        ("diffpair", "nfet"), ("mirror_p1", "pfet")])
def test_net_totals_match_magic(built, tmp_path, name, kind):
    magicext.extract(str(built / "gds" / f"{name}.gds"), name, str(tmp_path))
    drawn = magicext.diffusion(str(tmp_path / f"{name}.ext"), kind)
    ours = net_totals(str(built / "spice" / f"{name}.spice"))
    assert set(ours) == set(drawn)
    for net, (area, perimeter) in ours.items():
        assert close(area, drawn[net][0]), (net, area, drawn[net])
        assert close(perimeter, drawn[net][1]), (net, perimeter, drawn[net])


@pytest.mark.parametrize("name", ["nfet_f3", "pfet_f1_bare", "diffpair"])
def test_active_fingers_match_magic(built, tmp_path, name):
    extracted = magicext.extract(str(built / "gds" / f"{name}.gds"), name, str(tmp_path))
    theirs = sorted((d.junction["ad"], d.junction["pd"], d.junction["as"], d.junction["ps"])
                    for d in extracted if d.nets[0] != d.nets[2])
    ours = sorted((values["ad"], values["pd"], values["as"], values["ps"])
                  for drain, gate, source, body, values in fingers(str(built / "spice" / f"{name}.spice"))
                  if gate != body)
    assert len(ours) == len(theirs) > 0
    for mine, magic in zip(ours, theirs):
        assert all(close(a, b) for a, b in zip(mine, magic)), (mine, magic)


# -----------------------------------------------------------------------------
# The reader refuses what it cannot read
# -----------------------------------------------------------------------------

def test_missing_extraction_file_fails(tmp_path):
    with pytest.raises(magicext.ExtractError, match="none.ext: no such extraction file"):
        magicext.diffusion(str(tmp_path / "none.ext"), "nfet")


def test_garbled_node_line_fails(tmp_path):
    ext = tmp_path / "cut.ext"
    ext.write_text("scale 1000 1 500000\nresistclasses 1 2 114000 191000\n"
                   'node "D" 1 2 0 0 mvndif 0 0 0 0 x 7\n')
    with pytest.raises(magicext.ExtractError, match="unreadable node line"):
        magicext.diffusion(str(ext), "nfet")


def test_file_without_header_fails(tmp_path):
    ext = tmp_path / "bare.ext"
    ext.write_text("tech sky130A\n")
    with pytest.raises(magicext.ExtractError, match="no scale or resistclasses"):
        magicext.diffusion(str(ext), "nfet")


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(magicext.ExtractError, match="unknown device 'nokit'"):
        magicext.diffusion(str(tmp_path / "none.ext"), "nokit")


def test_node_line_reads_in_um(tmp_path):
    ext = tmp_path / "one.ext"
    ext.write_text("scale 1000 1 500000\nresistclasses 1 2 114000 191000\n"
                   'node "D" 1 2 0 0 mvndif 0 0 0 0 69600 2748 0 0\n')
    (area, perimeter), = magicext.diffusion(str(ext), "nfet").values()
    assert (area, perimeter) == pytest.approx((1.74, 13.74))
    assert magicext.diffusion(str(ext), "pfet") == {}
