# =============================================================================
# test_bias.py : bias generator over corners, start-up and power-down
# =============================================================================

import math

import pytest

from inshape.regulator import bias, schematic
from inshape.core import ngspice
from inshape.core.figures import FigureError
from inshape.sizing import point

# slowest start-up: highest thresholds, and the resistor high
START_CORNER = "ss_cold"
HAND_TOLERANCE = 0.05
QUIESCENT_LIMIT = 5e-6


@pytest.fixture(scope="module")
def netlist():
    return schematic.text(bias.block(point.tables()), "* ldo_bias for its own testbench")


@pytest.fixture(scope="module")
def figures(netlist, tmp_path_factory):
    """Figures of every corner, with the start-up transient at START_CORNER only."""
    folder = tmp_path_factory.mktemp("bias")
    found = {}
    for corner in bias.corners():
        start_up = corner["name"] == START_CORNER
        run = folder / corner["name"]
        output = ngspice.run(str(run), bias.testbench(netlist, corner, start_up))
        found[corner["name"]] = bias.read_figures(output, start_up, f"ngspice output of {run}/run.sp")
    return found


def currents(figures, kind):
    return {f"{name} {vin:g} V": values[f"{kind}_{tag}"] for name, values in figures.items()
            for tag, vin in (("lo", bias.VIN_LOW), ("hi", bias.VIN_HIGH))}


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def test_block_ports_and_cells():
    made = bias.block(point.tables())
    assert made.name == "ldo_bias"
    assert made.ports == ["VIN", "VSS", "PDH", "NB", "PB"]
    assert all(name.startswith("ldo_bias_") for name in made.cells)
    used = {line.split()[-1] for line in made.lines}
    assert used == set(made.cells)


def test_netlist_holds_only_instances(netlist):
    body = netlist.split(".subckt ldo_bias VIN")[1].split(".ends ldo_bias")[0]
    lines = [line for line in body.splitlines()[1:] if line.strip()]
    assert lines and all(line.startswith("X") for line in lines)


# -----------------------------------------------------------------------------
# Simulated figures
# -----------------------------------------------------------------------------

def test_unit_current_spread(figures):
    assert bias.check_spread({"NMOS": currents(figures, "n"), "PMOS": currents(figures, "p")}) == []


def test_tt_current_against_hand_value(figures):
    hand = bias.hand_current(point.tables())
    for kind in ("n", "p"):
        for tag in ("lo", "hi"):
            simulated = figures["tt"][f"{kind}_{tag}"]
            assert abs(simulated / hand - 1) < HAND_TOLERANCE, (kind, tag, simulated, hand)


def test_power_down_and_start_up(figures):
    failures = []
    for name, values in figures.items():
        failures += bias.check_corner(name, values, start_up=name == START_CORNER)
        assert values["nb_off"] < 0.01 and values["pb_off"] > bias.VIN_HIGH - 0.01, name
    assert failures == []
    assert "n_pdlo" in figures[START_CORNER]


def test_quiescent_current(figures):
    for name, values in figures.items():
        for tag in ("lo", "hi"):
            assert 0 < values[f"q_{tag}"] < QUIESCENT_LIMIT, (name, tag, values[f"q_{tag}"])


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def test_spread_names_largest_and_smallest_in_either_order():
    assert bias.spread({"a": 1e-7, "b": 2e-7}) == (2.0, "b", "a")
    assert bias.spread({"b": 2e-7, "a": 1e-7}) == (2.0, "b", "a")
    assert bias.spread({"a": 2e-7, "b": 1e-7}) == (2.0, "a", "b")


def test_spread_limit_edge():
    assert bias.check_spread({"NMOS": {"a": 1e-7, "b": 2e-7}}) == []
    failures = bias.check_spread({"NMOS": {"a": 1e-7, "b": 2.001e-7}})
    assert len(failures) == 1 and "b over a" in failures[0]
    failures = bias.check_spread({"PMOS": {"a": 2.001e-7, "b": 1e-7}})
    assert len(failures) == 1 and "a over b" in failures[0]


@pytest.mark.parametrize("values", [{}, {"a": 0.0}, {"a": -1e-7}, {"a": "1e-7"}, {"a": math.nan}, [1e-7, 2e-7]])
def test_spread_refuses_bad_currents(values):
    with pytest.raises(bias.BiasError):
        bias.spread(values)


def corner_figures(**changes):
    values = {name: 2.5e-7 for name in bias.FIGURES}
    values.update({f"n_{tag}": 2.5e-7 for tag in bias.STARTS})
    values.update(q_off=1e-10, nb_off=0.0, pb_off=bias.VIN_HIGH)
    values.update(changes)
    return values


def test_off_current_edge():
    assert bias.check_corner("tt", corner_figures(q_off=bias.OFF_LIMIT)) == []
    failures = bias.check_corner("tt", corner_figures(q_off=bias.OFF_LIMIT * 1.01))
    assert len(failures) == 1 and "PDH high" in failures[0]


@pytest.mark.parametrize("factor", [1 - 1.05 * bias.SETTLED, 1 + 1.05 * bias.SETTLED])
def test_start_up_edge(factor):
    edge = 2.5e-7 * (1 - 0.95 * bias.SETTLED)
    assert bias.check_corner("ss_cold", corner_figures(n_ramplo=edge)) == []
    failures = bias.check_corner("ss_cold", corner_figures(n_pdhi=2.5e-7 * factor))
    assert len(failures) == 1 and "PDH at hi" in failures[0]


def test_start_up_skipped_without_transient():
    values = corner_figures()
    for tag in bias.STARTS:
        del values[f"n_{tag}"]
    assert bias.check_corner("tt", values, start_up=False) == []


def output(**changes):
    lines = {name: f"{name} = 2.500000e-07" for name in bias.FIGURES + [f"n_{tag}" for tag in bias.STARTS]}
    lines.update(changes)
    return "\n".join(line for line in lines.values() if line is not None) + "\n"


def test_read_figures():
    found = bias.read_figures(output())
    assert found["n_lo"] == 2.5e-7 and len(found) == len(bias.FIGURES) + len(bias.STARTS)
    assert len(bias.read_figures(output(n_pdlo=None), start_up=False)) == len(bias.FIGURES)


@pytest.mark.parametrize("changes, message", [
    (dict(q_off=None), "figure q_off is missing"),
    (dict(n_ramphi=None), "figure n_ramphi is missing"),
    (dict(n_lo="n_lo = 2.5e-07x"), r"line 1: n_lo = '2\.5e-07x' is not a number"),
    (dict(p_hi="p_hi = nan"), "line 5: p_hi is nan, not a finite number"),
    (dict(q_lo="q_lo = 1e-6\nq_lo = 1e-6"), r"line 4: q_lo is printed twice \(first on line 3\)")])
def test_read_figures_refuses_missing_or_garbled(changes, message):
    with pytest.raises(FigureError, match=message):
        bias.read_figures(output(**changes))


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tables, word", [
    ({}, "[design]"),
    ({"design": {"unit": [2, 4]}}, "ib"),
    ({"design": {"ib": -2.5e-7, "unit": [2, 4]}}, "ib"),
    ({"design": {"ib": "250n", "unit": [2, 4]}}, "ib"),
    ({"design": {"ib": 2.5e-7, "unit": [2]}}, "unit"),
    ({"design": {"ib": 2.5e-7, "unit": [2, True]}}, "unit"),
])
def test_design_point_refused(tables, word):
    with pytest.raises(bias.BiasError, match=word.replace("[", r"\[").replace("]", r"\]")):
        bias.block(tables)


def test_unit_outside_the_table_refused():
    with pytest.raises(bias.BiasError, match="unit VGS"):
        bias.block({"design": {"ib": 2.5e-7, "unit": [3, 3]}})


def test_unknown_process_refused():
    with pytest.raises(bias.BiasError, match="nokit"):
        bias.models("nokit")
    with pytest.raises(bias.BiasError, match="res"):
        bias.models("ss", res="nokit", cap="high")


def test_passive_corner_swapped():
    cards = bias.models("ss", "high", "high")
    assert "parameters_res_high" in cards and "res_high__cap_high" in cards and "res_nom" not in cards
    assert "parameters_res_nom" in bias.models("ss")


def test_sizing_figure_of_the_generator_current(figures):
    """The sizing code's generator current against this testbench, at tt and 3.6 V."""
    from inshape.sizing import search

    design = search.read_point(search.POINT_FILE)
    sized = search.generator_current(design, "tt")
    assert 1 / 1.1 < figures["tt"]["q_hi"] / sized < 1.1, (figures["tt"]["q_hi"], sized)
