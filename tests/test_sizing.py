# =============================================================================
# test_sizing.py : design procedure, figures and the design point
# =============================================================================

import math
import os
import shutil
from dataclasses import replace

import pytest

from inshape.sizing import loopmodel, oppoints, search
from inshape.sizing.search import Design, Figure, Point, SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# every per-finger current and drain voltage of this design falls on the table's grid
ON_GRID = Design(i_ea=8e-6, k=4, ib=1e-6, unit=(4, 4), cc=2e-12, cm=10e-12)


def row(kit, kind, w, l, current, corner="tt", vds=0.6):
    return oppoints.unit_point(kit.unit_table, corner, kind, w, l, current, vds)


def tail_level(kit, current, corner="tt"):
    """The EA tail's level, the pair's VGS raised by its body effect."""
    pair = row(kit, "nfet", 10, 4, current, corner)
    return (1.2 - pair["vgs"]) / (1 + pair["gmb"] / pair["gm"])


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def test_lowest_and_highest_in_both_orders():
    pairs = [(3.0, "a"), (1.0, "b"), (2.0, "c")]
    for order in (pairs, pairs[::-1]):
        assert (search.lowest(order).value, search.lowest(order).where) == (1.0, "b")
        assert (search.highest(order).value, search.highest(order).where) == (3.0, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError, match="no figures"):
        search.lowest([])
    with pytest.raises(SizingError, match="no figures"):
        search.highest([])


def test_worst_margin_is_found_in_both_orders(kit):
    at = [Point("tt", 3.6, 50e-6, 500e-12), Point("tt", 3.6, 20e-3, 100e-12)]
    forward = search.lowest(search.margins(kit, ON_GRID, at))
    backward = search.lowest(search.margins(kit, ON_GRID, at[::-1]))
    assert forward.where == backward.where == at[0]
    assert forward.value == pytest.approx(backward.value)


def test_unmet_everywhere_takes_only_what_every_design_fails():
    results = [(None, ["gain", "noise"]), (None, ["gain"]), (None, ["offset", "gain"])]
    assert search.unmet_everywhere(results) == ["gain"]
    assert search.unmet_everywhere(results[::-1]) == ["gain"]
    assert search.unmet_everywhere(results + [(None, [])]) == []


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_points_cover_every_corner_vin_load_and_capacitance(kit):
    at = search.points(kit)
    assert len(at) == 7 * 2 * 5 * 2
    assert {point.corner for point in at} == set(search.BIAS_SPREAD)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(oppoints.OpPointError, match="oppoints_pass.csv"):
        search.Kit(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    for name in ("oppoints_pass.csv", "oppoints_unit.csv"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    path = tmp_path / "oppoints_pass.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split(",")[6], "many", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(oppoints.OpPointError, match="oppoints_pass.csv"):
        search.Kit(str(tmp_path))


def test_a_point_off_the_table_fails(kit):
    with pytest.raises(oppoints.OpPointError, match="vin"):
        search.elements(kit, ON_GRID, Point("tt", 3.3, 50e-6, 100e-12))
    with pytest.raises(oppoints.OpPointError, match="id"):
        search.elements(kit, replace(ON_GRID, ib=10e-6), Point("tt", 3.6, 50e-6, 100e-12))


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------

def test_ca_elements_by_hand(kit):
    values = search.elements(kit, ON_GRID, Point("tt", 3.6, 50e-6, 100e-12))
    cg = row(kit, "nfet", 4, 4, 0.5e-6)
    assert values.gca == pytest.approx(2 * (cg["gm"] + cg["gmb"]), rel=1e-9)
    fold = row(kit, "pfet", 4, 4, 0.25e-6, vds=fold_vds(kit))
    assert values.gmp == pytest.approx(4 * fold["gm"], rel=1e-6)
    passing = kit.passing("tt", 3.6, 50e-6)
    assert values.C2 == pytest.approx(100e-12 + passing["cdd"] - passing["cgd_gate"], rel=1e-12)
    assert values.gm2 == passing["gm"]


def test_ea_elements_by_hand(kit):
    # 4 input fingers and 4 load fingers of 4 by 4 um, 1 uA in each at tt; at
    # 2.1 V the input drain sits a VSG under VIN, well under the gate
    point = Point("tt", 2.1, 50e-6, 100e-12)
    values = search.elements(kit, ON_GRID, point, ratio=0)
    vgate = kit.passing("tt", 2.1, 50e-6)["vgate"]
    vsg = row(kit, "pfet", 4, 4, 1e-6)["vgs"]
    tail = tail_level(kit, 1e-6)
    pair = row(kit, "nfet", 10, 4, 1e-6, vds=min(2.1 - vsg - tail, 1.2))
    pmos = row(kit, "pfet", 4, 4, 1e-6, vds=min(2.1 - vgate, 1.2))
    nmos = row(kit, "nfet", 4, 4, 1e-6, vds=min(vgate, 1.2))
    assert values.gm1 == pytest.approx(4 * pair["gm"], rel=1e-9)
    assert values.R1 == pytest.approx(1 / (4 * (pmos["gds"] + nmos["gds"])), rel=1e-9)
    passing = kit.passing("tt", 2.1, 50e-6)
    expected = passing["cgg"] - passing["cgd_gate"] + 4 * (pmos["cdd"] + nmos["cdd"])
    assert values.C1 == pytest.approx(expected, rel=1e-9)


def test_ea_diode_poles_by_hand(kit):
    figures = search.balanced_ota(kit, ON_GRID, Point("tt", 2.1, 50e-6, 100e-12))
    vsg = row(kit, "pfet", 4, 4, 1e-6)["vgs"]
    vgs = row(kit, "nfet", 4, 4, 1e-6)["vgs"]
    tail = tail_level(kit, 1e-6)
    pmos = row(kit, "pfet", 4, 4, 1e-6, vds=min(vsg, 1.2))
    nmos = row(kit, "nfet", 4, 4, 1e-6, vds=vgs)
    pair = row(kit, "nfet", 10, 4, 1e-6, vds=min(2.1 - vsg - tail, 1.2))
    copy = row(kit, "pfet", 4, 4, 1e-6, vds=min(2.1 - vgs, 1.2))
    pmos_node = 8 * pmos["cgg"] + 4 * (pmos["cdd"] - pmos["cgd_gate"]) + 4 * pair["cdd"]
    nmos_node = 8 * nmos["cgg"] + 4 * (nmos["cdd"] - nmos["cgd_gate"]) + 4 * copy["cdd"]
    assert figures["pmos_pole"] == pytest.approx(4 * pmos["gm"] / pmos_node, rel=1e-9)
    assert figures["nmos_pole"] == pytest.approx(4 * nmos["gm"] / nmos_node, rel=1e-9)
    # a few MHz to tens of MHz for long fingers at a microampere
    for pole in (figures["pmos_pole"], figures["nmos_pole"]):
        assert 1e6 < pole / (2 * math.pi) < 1e8


def test_ca_input_gate_node_by_hand(kit):
    # Ib of 1 uA on two fingers, the replica on the level resistor of 0.3 V / Ib
    point = Point("tt", 3.6, 50e-6, 100e-12)
    values = search.elements(kit, ON_GRID, point)
    cg = row(kit, "nfet", 4, 4, 0.5e-6)
    replica = row(kit, "nfet", 4, 4, 0.5e-6, vds=cg["vgs"])
    source = row(kit, "pfet", 4, 4, 1e-6, vds=min(3.6 - 0.3 - cg["vgs"], 1.2))
    resistor = 0.3 / 1e-6
    diode, body = 2 * (replica["gm"] + replica["gds"]), 2 * replica["gmb"]
    follows = resistor * diode / (1 + resistor * (diode + body))
    own = replica["cgg"] + replica["cdd"] - replica["cgd_gate"] - replica["cgd"]
    bulk = replica["cgg"] - 2 * replica["cgd_gate"] - replica["cgs_gate"] + replica["cdd"]
    assert values.gcg == pytest.approx(2 * cg["gm"], rel=1e-9)
    assert values.Cgs == pytest.approx(2 * cg["cgs_gate"], rel=1e-9)
    assert values.Gb == pytest.approx(diode / (1 + resistor * (diode + body)) + source["gds"], rel=1e-9)
    assert values.Cb == pytest.approx(2 * (cg["cgg"] + (1 - follows) * own + follows * bulk) + source["cdd"],
                                      rel=1e-9)
    # about 2 MOhm and a pole under 10 MHz
    assert 0.2e6 < 1 / values.Gb < 5e6
    assert values.Gb / values.Cb / (2 * math.pi) < 10e6


def test_bias_lines_by_hand(kit):
    # eight tail units of Ib; NB on a diode unit, mirrored by one unit into PB
    point = Point("tt", 3.6, 50e-6, 100e-12)
    values = search.elements(kit, ON_GRID, point)
    pair = row(kit, "nfet", 10, 4, 1e-6)
    tail = row(kit, "nfet", 4, 4, 1e-6, vds=max(tail_level(kit, 1e-6), 0.2))
    vgs, vsg = row(kit, "nfet", 4, 4, 1e-6)["vgs"], row(kit, "pfet", 4, 4, 1e-6)["vgs"]
    cg_vgs = row(kit, "nfet", 4, 4, 0.5e-6)["vgs"]
    vgate = kit.passing("tt", 3.6, 50e-6)["vgate"]
    diode_n = row(kit, "nfet", 4, 4, 1e-6, vds=vgs)
    diode_p = row(kit, "pfet", 4, 4, 1e-6, vds=min(vsg, 1.2))
    mirror = row(kit, "nfet", 4, 4, 1e-6, vds=min(3.6 - vsg, 1.2))
    sink = row(kit, "nfet", 4, 4, 1e-6, vds=0.3)
    source = row(kit, "pfet", 4, 4, 1e-6, vds=min(3.6 - 0.3 - cg_vgs, 1.2))
    cancel = row(kit, "pfet", 4, 4, 1e-6, vds=min(3.6 - vgate, 1.2))

    def diode(unit):
        return unit["cgg"] + unit["cdd"] - unit["cgd_gate"] - unit["cgd"]

    line_n, line_p = diode_n["gm"] + diode_n["gds"], diode_p["gm"] + diode_p["gds"]
    nb = 8 * tail["cgg"] + sink["cgg"] + mirror["cgg"] + search.START_UP_GATES + diode(diode_n)
    pb = 4 * cancel["cgg"] + source["cgg"] + mirror["cdd"] + diode(diode_p)
    share = pair["gm"] / (2 * (pair["gm"] + pair["gmb"]))
    expected = share * 8 * tail["cgd_gate"] * mirror["gm"] * source["gm"] / (line_n * line_p)
    assert values.Cline == pytest.approx(expected, rel=1e-9)
    assert values.Pnb == pytest.approx(line_n / nb, rel=1e-9)
    assert values.Ppb == pytest.approx(line_p / pb, rel=1e-9)
    # the tail follows a third or so of the input, NB moves far slower than PB
    assert 0.25 < share < 0.5
    assert values.Pnb < values.Ppb


def test_load_divider_tap_and_mim_corner_by_hand(kit):
    # the benches load VOUT with a resistor, and MiM follows the corner's cap
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.115), ("ff_cold", 0.89)):
        point = Point(corner, 2.1, 200e-6, 100e-12)
        values = search.elements(kit, ON_GRID, point)
        passing = kit.passing(corner, 2.1, 200e-6)
        divider = 360e3 * kit.resistor[corner]
        assert 1 / values.R2 == pytest.approx(passing["gds"] + 1 / divider + 200e-6 / 1.8, rel=1e-9)
        assert values.Cc == pytest.approx(ON_GRID.cc * scale, rel=1e-9)
        assert values.Cm == pytest.approx(ON_GRID.cm * scale, rel=1e-9)
        vsg = row(kit, "pfet", 4, 4, 1e-6 * search.BIAS_SPREAD[corner], corner)["vgs"]
        current = 1e-6 * search.BIAS_SPREAD[corner]
        tail = tail_level(kit, current, corner)
        pair = row(kit, "nfet", 10, 4, current, corner, vds=min(2.1 - vsg - tail, 1.2))
        expected = 1 / (2 / 9 * divider * 4 * pair["cgg"])
        assert values.Pfb == pytest.approx(expected, rel=1e-6)
    ota = search.balanced_ota(kit, ON_GRID, point)
    assert (values.Pea, values.Nea) == (ota["pmos_pole"], ota["nmos_pole"])


def test_mim_corner_scales_the_sized_capacitors(kit):
    at = [Point("ss_cold", 3.6, 50e-6, 500e-12), Point("ff_cold", 3.6, 50e-6, 500e-12)]
    values = search.batch(kit, replace(ON_GRID, cc=0.0, cm=0.0), at)
    sized = search.with_capacitors(values, ON_GRID, search.capacitor_scale(kit, at))
    assert sized.Cm.tolist() == pytest.approx([ON_GRID.cm * 1.115, ON_GRID.cm * 0.89])
    assert sized.Cc.tolist() == pytest.approx([ON_GRID.cc * 1.115, ON_GRID.cc * 0.89])


def test_damping_for_a_margin_inverts_the_conversion():
    from inshape.sizing import damping

    for margin in (45.0, 50.0, 60.0):
        assert damping.equivalent_margin(search.damping_for(margin)) == pytest.approx(margin, abs=0.01)
    assert search.damping_for(45.0) < search.damping_for(50.0) < search.DAMPING_MIN


def test_damped_cm_reaches_the_least_damping_and_no_less_will(kit):
    at = [point for point in search.points(kit) if point.corner in ("tt", "ff_cold") and point.load <= 200e-6]
    design = replace(ON_GRID, cc=2e-12)
    values = search.batch(kit, design, at)
    scale = search.capacitor_scale(kit, at)
    # above 0.65 the damping bound, not the flat Q, sets Cm here
    least = 0.7
    cm = search.flat_cm(values, design, scale, least=least)
    assert cm is not None
    damped = search.batch_damping(search.with_capacitors(values, replace(design, cm=cm), scale))
    short = search.batch_damping(search.with_capacitors(values, replace(design, cm=cm * 0.98), scale))
    assert damped.min() >= least > short.min()


def fold_vds(kit):
    return row(kit, "pfet", 4, 4, 0.25e-6)["vgs"]


def test_ca_noise_by_hand(kit):
    # input side: sink (2 fingers at 0.5 uA), fold in and out (4 at 0.25 uA each),
    # 1:4 input (2 at 0.5 uA), PB reference (one nfet and one pfet at 1 uA);
    # output side: 8 fingers at 0.5 uA, cancel 16 at 0.25 uA
    n = lambda current: row(kit, "nfet", 4, 4, current)["noise_10k"] ** 2
    p = lambda current: row(kit, "pfet", 4, 4, current)["noise_10k"] ** 2
    inputs = 2 * n(0.5e-6) + 2 * 4 * p(0.25e-6) + 2 * n(0.5e-6) + n(1e-6) + p(1e-6)
    outputs = 8 * n(0.5e-6) + 16 * p(0.25e-6)
    gm1 = search.elements(kit, ON_GRID, Point("tt", 2.1, 50e-6, 100e-12)).gm1
    expected = 1.5 * math.sqrt(16 * inputs + outputs) / gm1
    assert search.ca_noise(kit, ON_GRID, "tt") == pytest.approx(expected, rel=1e-9)


def test_ca_offset_by_hand(kit):
    area = 16e-12
    relative = lambda kind, current, fingers_in, fingers_out: (
        row(kit, kind, 4, 4, current)["gm"] / current * search.AVT[kind]
        * math.sqrt(1 / (fingers_in * area) + 1 / (fingers_out * area)))
    errors = [relative("nfet", 0.5e-6, 2, 2), relative("pfet", 0.25e-6, 4, 4),
              relative("nfet", 0.5e-6, 2, 8), relative("pfet", 0.25e-6, 4, 16)]
    sigma = 4 * 1e-6 * math.sqrt(sum(error ** 2 for error in errors))
    gm1 = search.elements(kit, ON_GRID, Point("tt", 3.6, 50e-6, 100e-12)).gm1
    assert search.ca_offset(kit, ON_GRID) == pytest.approx(1.5 * sigma / gm1, rel=1e-9)
    # the sigma is a few percent of K Ib, as Avt over root area and gm/id give
    assert 0.01 < sigma / 4e-6 < 0.2


def test_quiescent_current_by_hand(kit):
    divider = 1.8 / (360e3 * 0.85)
    expected = 0.986 * (9.9 * 1e-6 + 1e-6 + 2 * 8e-6 + 6 * 1e-6) + divider
    assert search.quiescent(kit, ON_GRID) == pytest.approx(expected, rel=1e-12)


def test_gate_gain_is_gm1_r1(kit):
    gains = search.gate_gains(kit, ON_GRID)
    assert len(gains) == 10
    value, point = gains[0]
    values = search.elements(kit, ON_GRID, point)
    assert value == pytest.approx(values.gm1 * values.R1)
    assert {point.vin for _, point in gains} == {2.1}


# -----------------------------------------------------------------------------
# EA mirror doublet
# -----------------------------------------------------------------------------

def test_doublet_ratio_takes_the_lower_pole_in_both_orders():
    crossover = [1e6, 2e6]
    assert search.doublet_ratios([1e7, 8e7], [3e7, 4e7], crossover).tolist() == [10.0, 20.0]
    assert search.doublet_ratios([3e7, 4e7], [1e7, 8e7], crossover).tolist() == [10.0, 20.0]


def test_doublet_row_just_past_and_just_inside_the_limit():
    for value, passed in ((4.99, False), (5.01, True), (5.0, True)):
        pairs = [(value, "near"), (6.0, "far")]
        for order in (pairs, pairs[::-1]):
            entry = search.doublet_row(order)
            assert (entry.figure.value, entry.figure.where, entry.passed) == (value, "near", passed)


def test_doublet_ratio_with_garbled_input_fails():
    good = [1e7]
    for pmos, nmos, crossover in (([math.nan], good, good), (good, [-1e7], good), (good, good, [0.0]),
                                  (good, good, [math.inf]), ([], [], [])):
        with pytest.raises(SizingError, match="positive finite"):
            search.doublet_ratios(pmos, nmos, crossover)


def test_doublet_room_is_the_lower_pole_over_the_loop_crossover(kit):
    at = [Point("ff_cold", 2.1, 50e-6, 100e-12), Point("tt", 3.6, 20e-3, 500e-12)]
    found = search.doublet_room(kit, ON_GRID, at)
    for (ratio, point), where in zip(found, at):
        figures = search.balanced_ota(kit, ON_GRID, point)
        crossover = loopmodel.internal_crossover(search.elements(kit, ON_GRID, point), "loop")
        assert point == where
        assert ratio == pytest.approx(min(figures["pmos_pole"], figures["nmos_pole"]) / crossover, rel=1e-9)
    forward = search.lowest(found)
    backward = search.lowest(search.doublet_room(kit, ON_GRID, at[::-1]))
    assert forward.where == backward.where
    assert forward.value == pytest.approx(backward.value)


def test_doublet_row_of_the_committed_point_flips_at_its_limit(kit, committed, monkeypatch):
    found = search.doublet_room(kit, committed, search.points(kit))
    value = search.lowest(found).value
    monkeypatch.setattr(search, "DOUBLET_OVER_CROSSOVER", value * 1.001)
    assert not search.doublet_row(found).passed
    monkeypatch.setattr(search, "DOUBLET_OVER_CROSSOVER", value * 0.999)
    assert search.doublet_row(found).passed


def test_damping_row_of_the_committed_point_flips_at_its_limit(kit, committed, monkeypatch):
    value = search.lowest(search.closed_loop_damping(kit, committed, search.points(kit))).value

    def passed():
        rows, _ = search.check(kit, committed)
        return next(entry for entry in rows if entry.name == "closed-loop damping ratio").passed

    monkeypatch.setattr(search, "DAMPING_MIN", value * 1.001)
    assert not passed()
    monkeypatch.setattr(search, "DAMPING_MIN", value * 0.999)
    assert passed()


def test_starting_cc_from_the_design_equation(kit):
    values = search.elements(kit, ON_GRID, Point("ss_cold", 2.1, 50e-6, 500e-12))
    one = 2 / 3 * values.gm1 * values.C2 * math.tan(math.radians(55)) / values.gm2 / 8
    assert search.starting_cc(kit, ON_GRID) >= one


# -----------------------------------------------------------------------------
# The committed design point
# -----------------------------------------------------------------------------

def test_committed_point_holds_every_constraint(kit, committed):
    rows, notes = search.check(kit, committed)
    assert [entry.name for entry in rows if not entry.passed] == []
    assert "EA mirror pole over outer crossover" in {entry.name for entry in rows}
    gain = next(entry for entry in rows if entry.name == "gate-node gain")
    assert gain.figure.value >= search.GATE_GAIN_MIN
    # every drain-source voltage of the balanced EA is on the table
    assert notes == []


def test_sizing_the_committed_ca_gives_its_capacitors(kit, committed):
    sized = search.size(kit, replace(committed, cc=0.0, cm=0.0))
    assert sized.cc == pytest.approx(committed.cc, rel=0.05)
    assert sized.cm == pytest.approx(committed.cm, rel=0.05)


def test_quarter_ratio_loses_margin(kit, committed):
    at = search.points(kit)
    full = search.lowest(search.margins(kit, committed, at)).value
    quarter = search.lowest(search.margins(kit, committed, at, ratio=committed.k / 4)).value
    assert quarter < full - 5


def test_plain_miller_needs_more_capacitance(kit, committed):
    at = search.points(kit)
    target = search.lowest(search.margins(kit, committed, at)).value
    plain = search.plain_miller(kit, committed, target, at)
    assert plain > committed.cc + committed.cm
    values = search.elements(kit, committed, at[0])
    # no more than the CA's equivalent Miller capacitance and its margin's worth more
    assert plain < 2 * (committed.k * committed.cc + committed.cm + values.Cgd)


def test_inverted_sense_at_the_design_point_fails_the_margin(kit, committed):
    # with Cm close to K Cc an inverted CA leaves only Cm + Cgd - K Cc, so the
    # loop stays stable here but its margin falls far under the 45 degrees
    at = search.points(kit)
    values = search.batch(kit, committed, at)
    right, _ = loopmodel.batch_phase_margin(values)
    inverted, _ = loopmodel.batch_phase_margin(replace(values, sense=values.sense * 0 - 1))
    assert right.min() >= search.PM_EVERY_LOAD > inverted.min()


# -----------------------------------------------------------------------------
# Design-point file
# -----------------------------------------------------------------------------

def test_design_point_round_trip(tmp_path):
    path = str(tmp_path / "point.toml")
    search.write_point(path, ON_GRID, "test")
    assert search.read_point(path) == ON_GRID


def test_missing_design_point_fails(tmp_path):
    with pytest.raises(SizingError, match="no such design-point file"):
        search.read_point(str(tmp_path / "none.toml"))


def test_garbled_design_point_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[design\nk = 4\n")
    with pytest.raises(SizingError, match="unreadable design point"):
        search.read_point(str(path))
    path.write_text("[design]\nk = 4\n")
    with pytest.raises(SizingError, match="needs i_ea"):
        search.read_point(str(path))


def test_compare_names_each_difference():
    assert search.compare(ON_GRID, ON_GRID) == []
    moved = replace(ON_GRID, k=8, cc=ON_GRID.cc * 1.01)
    assert [text.split()[0] for text in search.compare(ON_GRID, moved)] == ["k", "cc"]
    assert [text.split()[0] for text in search.compare(moved, ON_GRID)] == ["k", "cc"]
    assert search.compare(ON_GRID, replace(ON_GRID, cm=ON_GRID.cm * 1.0005)) == []


def test_figure_prints_value_and_place():
    assert str(Figure(1.5, "tt")) == "1.5 at tt"


# -----------------------------------------------------------------------------
# Budget room and ranking
# -----------------------------------------------------------------------------

def _shares(monkeypatch, noise, offset, gain):
    rows = [("CA noise", noise, True), ("CA offset", offset, True), ("gate-node gain", gain, True),
            ("quiescent current", 20e-6, True)]
    monkeypatch.setattr(search, "cheap_rows", lambda kit, design: rows)


@pytest.mark.parametrize("noise, offset, gain, share", [
    (140e-9, 3e-3, 200.0, 0.7),   # noise the largest
    (100e-9, 4.2e-3, 200.0, 0.7),  # offset the largest
    (100e-9, 3e-3, 100 / 0.7, 0.7),  # gate gain the largest
])
def test_budget_share_takes_the_largest_in_any_order(monkeypatch, noise, offset, gain, share):
    _shares(monkeypatch, noise, offset, gain)
    assert search.budget_share(None, ON_GRID) == pytest.approx(share)


def test_rank_puts_budget_room_before_capacitance_in_both_orders(monkeypatch):
    roomy = replace(ON_GRID, cc=2e-12, cm=30e-12)
    tight = replace(ON_GRID, cc=2e-12, cm=10e-12)
    share = {roomy: 0.69, tight: 0.71}
    monkeypatch.setattr(search, "budget_share", lambda kit, design: share[design])
    monkeypatch.setattr(search, "quiescent", lambda kit, design: 20e-6)
    for order in ([roomy, tight], [tight, roomy]):
        assert sorted(order, key=lambda design: search.rank(None, design, []))[0] == roomy
    # just past the share the cheaper design wins again
    share[roomy] = 0.701
    assert sorted([roomy, tight], key=lambda design: search.rank(None, design, []))[0] == tight
    # a failed constraint ranks last whatever its room
    assert sorted([roomy, tight], key=lambda design: search.rank(None, design, ["CA noise"] * (design is tight)))[0] == roomy


@pytest.mark.parametrize("margin", [0.0, -5.0, 76.4, float("nan"), "50", True])
def test_damping_for_refuses_a_margin_out_of_reach(margin):
    with pytest.raises(SizingError, match="step-equivalent margin"):
        search.damping_for(margin)


# -----------------------------------------------------------------------------
# Compensation levers
# -----------------------------------------------------------------------------

WORST = Point("ff_cold", 3.6, 50e-6, 500e-12)


@pytest.fixture(scope="module")
def lever_rows(kit, committed):
    return {lever.name: lever for lever in search.levers(kit, committed, WORST, plain=33.6e-12)}


def test_least_damped_point_of_the_committed_design(kit, committed):
    assert search.least_damped(kit, committed) == WORST


def test_design_row_is_the_design_at_that_point(kit, committed, lever_rows):
    own = lever_rows["design point"]
    assert own.damping == pytest.approx(search.closed_loop_damping(kit, committed, [WORST])[0][0])
    assert own.margin == pytest.approx(search.margins(kit, committed, [WORST])[0][0])
    assert own.quiescent == pytest.approx(search.quiescent(kit, committed))


def test_grown_cm_damps_the_light_load_pair(lever_rows):
    assert lever_rows["Cm x 1.5"].damping > lever_rows["design point"].damping + 0.05


def test_bleeder_and_plain_miller_currents_by_hand(lever_rows, committed):
    own = lever_rows["design point"].quiescent
    assert lever_rows["bleeder of 150 uA"].quiescent == pytest.approx(own + 150e-6)
    ca = search.BIAS_SPREAD["ff_hot"] * (committed.k + 2) * committed.ib
    assert lever_rows["plain Miller, K = 0"].quiescent == pytest.approx(own - ca)


def test_grown_bias_and_ratio_cost_their_current(lever_rows, committed):
    spread = search.BIAS_SPREAD["ff_hot"]
    own = lever_rows["design point"].quiescent
    branches = spread * (committed.k + 2 + search.BIAS_GENERATOR_UNITS) * committed.ib / 2
    assert lever_rows["Ib x 1.5"].quiescent == pytest.approx(own + branches)
    grown = round(committed.k * 1.5)
    assert lever_rows["K x 1.5"].quiescent == pytest.approx(own + spread * (grown - committed.k) * committed.ib)


# -----------------------------------------------------------------------------
# Bias generator current
# -----------------------------------------------------------------------------

def test_generator_current_follows_ib_and_the_spread():
    found = search.generator_current(ON_GRID, "ff_cold")
    assert found == pytest.approx(search.BIAS_GENERATOR_UNITS * ON_GRID.ib * search.BIAS_SPREAD["ff_cold"])


@pytest.mark.parametrize("order", [1, -1])
def test_generator_worst_is_the_corner_of_largest_spread(order, monkeypatch):
    spread = dict(list(search.BIAS_SPREAD.items())[::order])
    monkeypatch.setattr(search, "BIAS_SPREAD", spread)
    assert search.generator_worst(ON_GRID).where == max(spread, key=spread.get)


@pytest.mark.parametrize("scale, passed", [(0.999, True), (1.001, False)])
def test_generator_row_either_side_of_its_limit(kit, scale, passed):
    worst = max(search.BIAS_SPREAD.values())
    ib = scale * search.BIAS_GENERATOR_MAX / (search.BIAS_GENERATOR_UNITS * worst)
    rows = {name: ok for name, _, ok in search.cheap_rows(kit, replace(ON_GRID, ib=ib))}
    assert rows["bias generator current"] == passed


def test_levers_at_another_load_are_refused(kit, committed):
    with pytest.raises(SizingError, match="200 uA"):
        search.levers(kit, committed, replace(WORST, load=200e-6))


def test_drawn_capacitance_is_the_chosen_arrays(committed):
    from inshape.primitives import mimarray

    drawn = search.drawn_capacitance(committed)
    assert drawn == pytest.approx(mimarray.choose(committed.cc).value + mimarray.choose(committed.cm).value)
    assert drawn == pytest.approx(committed.cc + committed.cm, rel=5e-3)


@pytest.mark.parametrize("each, met", [(1.98e-12, True), (2.03e-12, False)])
def test_stretch_row_either_side_of_4_pf(each, met):
    line = search.stretch_line(replace(ON_GRID, cc=each, cm=each))
    assert ("not met" not in line) == met
