# =============================================================================
# test_primitives.py : bad input, repeatability and extraction hand checks
# =============================================================================

import os
from collections import Counter

import pytest

from inshape import build
from inshape.primitives import cells, diffpair, mirror, mos, nwell_ring, ptap_ring
from inshape.core import magicext
from inshape.checks import ringnet
from inshape.core.devices import DeviceError, palindrome
from inshape.core.guard import RingError

# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

BAD = [
    (diffpair.build, dict(w=10.002, l=4, fingers=4), "w = 10.002"),
    (diffpair.build, dict(w=10, l=0.495, fingers=4), "l = 0.495 um is under"),
    (diffpair.build, dict(w=0.415, l=4, fingers=4), "w = 0.415 um is under"),
    (diffpair.build, dict(w=10, l=4, fingers=0), "fingers = 0"),
    (diffpair.build, dict(w=10, l=4, fingers=6), "fingers = 6 a side must be a multiple of 4"),
    (diffpair.build, dict(w=10, l=4, fingers=2.0), "fingers must be a whole number"),
    (diffpair.build, dict(w=10, l=4, fingers=4, kind="nfet_01v8"), "unknown device 'nfet_01v8'"),
    (mirror.build, dict(kind="nokit", w=4, l=4, ratio=8), "unknown device 'nokit'"),
    (mirror.build, dict(kind="nfet", w=4, l=4, ratio=0), "ratio = 0"),
    (mirror.build, dict(kind="nfet", w=4, l=4, ratio=2.5), "ratio = 2.5"),
    (mirror.build, dict(kind="pfet", w=4, l=4, ratio=1, units=2), "no common-centroid row"),
    (mirror.build, dict(kind="pfet", w=4, l=4, ratio=1, units=3), "units = 3"),
    (mirror.build, dict(kind="pfet", w=4, l=0.3, ratio=1), "l = 0.3 um is under"),
    (mirror.build, dict(kind="nfet", w="4", l=4, ratio=8), "w must be a number"),
    (mos.build, dict(kind="pfet", w=4, l=0.5, fingers=0), "fingers = 0"),
    (mos.build, dict(kind="pfet", w=4, l=0.5, fingers=-2), "fingers = -2"),
    (mos.build, dict(kind="nfet", w=4, l=0.5, fingers=2, dummies="yes"), "dummies = 'yes'"),
    (ptap_ring.build, dict(width=0.625, height=2), "width = 0.625 um is under"),
    (ptap_ring.build, dict(width=2.001, height=2), "width = 2.001 um is off"),
    (nwell_ring.build, dict(width=2, height=0.2), "height = 0.2 um is under"),
    (nwell_ring.build, dict(width=None, height=2), "width must be a number"),
    (mos.build, dict(kind="nfet", w=float("nan"), l=0.5, fingers=2), "w = nan must be a finite"),
    (mos.build, dict(kind="nfet", w=4, l=float("inf"), fingers=2), "l = inf must be a finite"),
    (diffpair.build, dict(w=float("-inf"), l=4, fingers=4), "w = -inf must be a finite"),
    (ptap_ring.build, dict(width=float("nan"), height=2), "width = nan must be a finite"),
    (nwell_ring.build, dict(width=2, height=float("inf")), "height = inf must be a finite"),
    (mos.build, dict(kind="nfet", w=100.005, l=0.5, fingers=1), "w = 100.005 um is over the 100 um"),
    (mos.build, dict(kind="pfet", w=4, l=20.005, fingers=1), "l = 20.005 um is over the 20 um"),
    (mos.build, dict(kind="nfet", w=4, l=0.5, fingers=1001), "fingers = 1001 is over the limit of 1000"),
    (diffpair.build, dict(w=4, l=1, fingers=1004), "fingers = 1004 is over the limit of 1000"),
    (mirror.build, dict(kind="nfet", w=4, l=4, ratio=500), "= 1002 is over the limit of 1000 fingers"),
    (mirror.build, dict(kind="nfet", w=4, l=4, ratio=3, units=2), "ratio = 3 with units = 2"),
    (ptap_ring.build, dict(width=1000.005, height=2), "width = 1000.005 um is over"),
    (nwell_ring.build, dict(width=2, height=1000.005), "height = 1000.005 um is over"),
]


@pytest.mark.parametrize("builder, arguments, message", BAD, ids=[m for _, _, m in BAD])
def test_bad_input_names_the_argument_and_writes_nothing(tmp_path, builder, arguments, message):
    with pytest.raises((DeviceError, RingError), match=message.replace("(", r"\(").replace(".", r"\.")):
        builder(str(tmp_path), "bad", **arguments)
    assert not os.path.exists(tmp_path / "gds" / "bad.gds")
    assert not os.path.exists(tmp_path / "spice" / "bad.spice")


def test_sizes_at_the_rule_minimum_build(tmp_path):
    gds, spice = diffpair.build(str(tmp_path), "smallest", w=0.42, l=0.5, fingers=4)
    assert os.path.getsize(gds) > 0
    assert "w=0.42 l=0.5" in open(spice).read()
    gds, _ = mos.build(str(tmp_path), "odd_length", kind="nfet", w=0.425, l=0.505, fingers=3)
    assert os.path.getsize(gds) > 0
    gds, _ = ptap_ring.build(str(tmp_path), "smallest_ring", width=0.63, height=0.63)
    assert os.path.getsize(gds) > 0


def test_bad_input_keeps_what_was_written(tmp_path):
    gds, spice = diffpair.build(str(tmp_path), "pair")
    before = open(gds, "rb").read(), open(spice).read()
    with pytest.raises(DeviceError):
        diffpair.build(str(tmp_path), "pair", w=10, l=4, fingers=5)
    assert (open(gds, "rb").read(), open(spice).read()) == before


# -----------------------------------------------------------------------------
# Repeatability
# -----------------------------------------------------------------------------

def test_building_twice_gives_identical_bytes(tmp_path):
    first = build.build_all(str(tmp_path / "first"))
    second = build.build_all(str(tmp_path / "second"))
    for (gds_a, spice_a), (gds_b, spice_b) in zip(first, second):
        assert open(gds_a, "rb").read() == open(gds_b, "rb").read(), gds_a
        assert open(spice_a).read() == open(spice_b).read(), spice_a


# -----------------------------------------------------------------------------
# Common centroid
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [{"A": 2, "B": 2}, {"A": 4, "B": 4}, {"O": 8, "I": 1},
                                    {"O": 2, "I": 2}, {"O": 3, "I": 6}, {"I": 1, "O": 8}])
def test_each_label_is_centred(counts):
    order = palindrome(counts)
    assert Counter(order) == Counter(counts)
    middle = (len(order) - 1) / 2
    for label in counts:
        places = [i for i, name in enumerate(order) if name == label]
        assert sum(places) / len(places) == pytest.approx(middle)


# -----------------------------------------------------------------------------
# Extraction hand checks
# -----------------------------------------------------------------------------

def devices_of(built, name, tmp_path):
    return magicext.extract(str(built / "gds" / f"{name}.gds"), name, str(tmp_path))


def active(devices):
    """Devices that are not shorted dummies."""
    return [d for d in devices if d.nets[0] != d.nets[2]]


@pytest.mark.parametrize("name, kind, size, fingers, dummies", [
    ("nfet_f3", "nfet", (2, 1), 3, 2), ("pfet_f4", "pfet", (4, 0.5), 4, 2),
    ("pfet_f1_bare", "pfet", (0.42, 0.5), 1, 0)])
def test_device_extracts_with_its_w_l_and_fingers(built, tmp_path, name, kind, size, fingers, dummies):
    devices = devices_of(built, name, tmp_path)
    assert {d.model for d in devices} == {f"sky130_fd_pr__{kind}_g5v0d10v5"}
    assert all((d.w, d.l) == size for d in devices)
    assert len(active(devices)) == fingers
    assert all(d.nets[1] == "G" and set((d.nets[0], d.nets[2])) == {"D", "S"} for d in active(devices))
    assert len(devices) - len(active(devices)) == dummies


def test_diffpair_extracts_with_its_sizes(built, tmp_path):
    devices = devices_of(built, "diffpair", tmp_path)
    assert {d.model for d in devices} == {"sky130_fd_pr__nfet_g5v0d10v5"}
    assert all((d.w, d.l) == (10, 4) for d in devices)
    sides = Counter(d.nets[1] for d in active(devices))
    assert sides == {"G1": 4, "G2": 4}
    dummies = [d for d in devices if d.nets[0] == d.nets[2]]
    assert len(dummies) == 2 and all(d.nets == ("S", "B", "S", "B") for d in dummies)


@pytest.mark.parametrize("name, ratio, size", [("mirror_n8", 8, (4, 4)), ("mirror_p1", 1, (4, 4)),
                                               ("mirror_n3", 3, (2, 1)), ("mirror_p2", 2, (6, 0.5))])
def test_mirror_width_ratio_is_k(built, tmp_path, name, ratio, size):
    devices = active(devices_of(built, name, tmp_path))
    assert all((d.w, d.l) == size for d in devices)
    width = Counter()
    for device in devices:
        drain = device.nets[0] if device.nets[0] != "S" else device.nets[2]
        assert device.nets[1] == "IN"
        width[drain] += device.w
    assert width["OUT"] / width["IN"] == pytest.approx(ratio)


@pytest.mark.parametrize("name", cells.RINGS)
def test_ring_is_one_labelled_net(built, name):
    port = "VSS" if name.startswith("ptap") else "VPWR"
    assert ringnet.check(str(built / "gds" / f"{name}.gds"), port) == []


def test_ring_net_check_fails_on_a_split_ring(built, tmp_path):
    import klayout.db as db
    from inshape.core.rules import LAYERS
    layout = db.Layout()
    layout.read(str(built / "gds" / "ptap_ring.gds"))
    top = layout.top_cell()
    box = top.bbox()
    slot = db.Region(db.Box(box.center().x - 500, box.bottom - 10, box.center().x + 500, box.top + 10))
    for name in ("tap", "li", "met1", "licon", "mcon"):
        index = layout.layer(*LAYERS[name])
        kept = db.Region(top.shapes(index)) - slot
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    path = str(tmp_path / "split.gds")
    layout.write(path)
    problems = ringnet.check(path, "VSS")
    assert problems and "2 nets" in problems[0]


def test_ring_net_check_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(ringnet.RingNetError, match="no such GDS"):
        ringnet.check(str(tmp_path / "none.gds"), "VSS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(ringnet.RingNetError, match="garbled.gds"):
        ringnet.check(str(garbled), "VSS")
    assert ringnet.main([str(garbled), "VSS"]) == 2


@pytest.mark.parametrize("name", [name for name in cells.names()
                                  if name not in cells.RINGS + cells.PASSIVE])
def test_every_device_cell_passes_the_guard_ring_script(built, name):
    from inshape.checks import ringcheck
    assert ringcheck.check(str(built / "gds" / f"{name}.gds")) == []
