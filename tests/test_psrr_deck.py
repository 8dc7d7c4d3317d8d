# =============================================================================
# test_psrr_deck.py : psrr bench figures on set load results
# =============================================================================

import os

import pytest

from inshape.core import figures, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "psrr.sp")
NAMES = ("psrr_1k_db", "psrr_light_db", "psrr_heavy_db", "state_on")


def block():
    """The deck's figures block, from its label to the end of the control script."""
    with open(BENCH) as stream:
        text = stream.read()
    start = text.index("* figures\n")
    return text[start:text.index(".endc", start)]


def run(folder, light, heavy, on=(1, 1)):
    """The figures block on set results of the two loads."""
    deck = "\n".join([
        "* psrr figures block",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        "op",
        f"set done_1 = {on[0]}",
        f"set done_2 = {on[1]}",
        f"set rejection_1 = {light}",
        f"set rejection_2 = {heavy}",
        block(),
        ".endc",
        ".end",
    ]) + "\n"
    return read(ngspice.run(folder, deck), f"ngspice output of {folder}/run.sp")


def read(text, source="psrr output"):
    return figures.read(text, NAMES, source)


@pytest.mark.parametrize("light, heavy", [(44.8, 40.9), (40.9, 44.8)], ids=["heavy lower", "light lower"])
def test_lower_load_is_taken_in_either_order(tmp_path, light, heavy):
    found = run(str(tmp_path), light, heavy)
    assert found == dict(psrr_1k_db=pytest.approx(40.9), psrr_light_db=pytest.approx(light),
                         psrr_heavy_db=pytest.approx(heavy), state_on=1)


def test_equal_loads_give_that_value(tmp_path):
    assert run(str(tmp_path), 42.0, 42.0)["psrr_1k_db"] == pytest.approx(42.0)


@pytest.mark.parametrize("on", [(0, 1), (1, 0), (0, 0)])
def test_load_not_in_on_gives_a_failing_figure(tmp_path, on):
    found = run(str(tmp_path), 60.0, 60.0, on)
    assert found == dict(psrr_1k_db=0, psrr_light_db=0, psrr_heavy_db=0, state_on=0)


def test_missing_or_garbled_output_fails():
    whole = "psrr_1k_db = 40.9\npsrr_light_db = 44.8\npsrr_heavy_db = 40.9\nstate_on = 1\n"
    assert read(whole)["psrr_1k_db"] == 40.9
    for old, new, message in (
            ("psrr_heavy_db = 40.9\n", "", "figure psrr_heavy_db is missing"),
            ("psrr_1k_db = 40.9", "psrr_1k_db = -inf", "psrr_1k_db is -inf, not a finite number"),
            ("psrr_light_db = 44.8", "psrr_light_db = 44.8 dB", "is not a number"),
            ("state_on = 1\n", "state_on = 1\nstate_on = 1\n", "printed twice")):
        with pytest.raises(figures.FigureError, match=message):
            read(whole.replace(old, new))
    with pytest.raises(figures.FigureError, match="empty"):
        read("")
