# =============================================================================
# test_figures.py : reader of the figures that ngspice prints
# =============================================================================

import os
import re

import pytest

from inshape.core import figures, ngspice
from inshape.core.figures import FigureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SHAPES = os.path.join(CASES, "figures_shapes.txt")

# every figure of tests/cases/figures_shapes.txt, as print, echo and meas wrote it
EXPECTED = {"v(a)": 0.0, "i(v1)": 0.0, "gain": 2.0, "level": 1.25, "settled": 7.267854e-01,
            "rise": 1.443919e-06, "middle": 9.685504e-01, "cross": 2.235469e-06, "peak": 9.957560e-01,
            "offset": 0.5}

GOOD = "\n".join(["Circuit: * two figures",
                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                  "vout = 1.800000e+00",
                  "iq                  =  2.100000e-05 from=  1.000000e-06 to=  2.000000e-06"]) + "\n"


def text_of(*lines):
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Good input
# -----------------------------------------------------------------------------

def test_every_printed_shape_is_read():
    with open(SHAPES) as stream:
        text = stream.read()
    assert figures.read(text, list(EXPECTED), SHAPES) == EXPECTED


def test_shapes_are_what_ngspice_prints_now(tmp_path):
    with open(os.path.join(CASES, "figures_shapes.sp")) as stream:
        output = ngspice.run(str(tmp_path), stream.read())
    assert figures.read(output, list(EXPECTED), "shapes run", only=True) == EXPECTED


def test_good_case():
    assert figures.read(GOOD, ["vout", "iq"], "good") == {"vout": 1.8, "iq": 2.1e-5}


def test_other_order_gives_the_same_figures():
    lines = GOOD.splitlines()
    swapped = text_of(lines[0], lines[1], lines[3], lines[2])
    assert figures.read(swapped, ["vout", "iq"]) == figures.read(GOOD, ["vout", "iq"])
    assert figures.read(GOOD, ["iq", "vout"]) == figures.read(GOOD, ["vout", "iq"])


def test_names_match_in_any_case_and_keep_the_callers_spelling():
    assert figures.read(text_of("VOUT = 1.5"), ["vout"]) == {"vout": 1.5}
    assert figures.read(text_of("vout = 1.5"), ["VOUT"]) == {"VOUT": 1.5}


def test_plot_prefix_is_dropped():
    assert figures.read(text_of("ac1.gain_0 = 3.0e+02"), ["gain_0"]) == {"gain_0": 300.0}
    assert figures.read(text_of("const.state_1 = 1"), ["state_1"]) == {"state_1": 1.0}


def test_other_figures_pass_without_only_and_fail_with_it():
    text = text_of("vout = 1.8", "spare = 2", "iq = 1e-5")
    assert figures.read(text, ["vout", "iq"]) == {"vout": 1.8, "iq": 1e-5}
    with pytest.raises(FigureError, match=r"^run, line 2: spare is not a figure of this run$"):
        figures.read(text, ["vout", "iq"], "run", only=True)


def test_other_figures_are_not_judged_without_only():
    assert figures.read(text_of("spare = abc", "vout = 1.8"), ["vout"]) == {"vout": 1.8}


# -----------------------------------------------------------------------------
# Repeated, garbled and missing figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("second", ["vout = 1.800000e+00", "vout = 1.7", "const.vout = 1.8"])
def test_name_printed_twice_fails(second):
    text = text_of("vout = 1.800000e+00", "iq = 1e-5", second)
    with pytest.raises(FigureError, match=r"^dc run, line 3: vout is printed twice \(first on line 1\)$"):
        figures.read(text, ["vout", "iq"], "dc run")


def test_whole_output_twice_fails():
    with pytest.raises(FigureError, match=r"line 7: vout is printed twice \(first on line 3\)"):
        figures.read(GOOD + GOOD, ["vout", "iq"])


@pytest.mark.parametrize("value", ["1.2.3", "abc", "1.8V", "1.8 V", "1,0", "1_0", "0x10", "", "failed",
                                   "1.0e+00,0.0e+00", "= 1.8"])
def test_value_that_is_not_a_number_fails(value):
    text = text_of("iq = 1e-5", f"vout = {value}")
    with pytest.raises(FigureError, match=r"^dc run, line 2: vout = '.*' is not a number$"):
        figures.read(text, ["vout", "iq"], "dc run")


def test_text_after_a_meas_value_that_is_not_a_pair_fails():
    with pytest.raises(FigureError, match=r"line 1: iq = '2\.1e-05 from=  1e-06 extra' is not a number"):
        figures.read(text_of("iq = 2.1e-05 from=  1e-06 extra"), ["iq"])


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "-inf", "1e999"])
def test_value_that_is_not_finite_fails(value):
    with pytest.raises(FigureError, match=rf"^dc run, line 1: vout is {value}, not a finite number$"):
        figures.read(text_of(f"vout = {value}"), ["vout"], "dc run")


def test_missing_name_fails():
    with pytest.raises(FigureError, match=r"^good: figure state_on is missing$"):
        figures.read(GOOD, ["vout", "iq", "state_on"], "good")


def test_several_missing_names_fail_together():
    with pytest.raises(FigureError, match=r"^good: figures gain, state_on are missing$"):
        figures.read(GOOD, ["gain", "vout", "state_on"], "good")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_input_fails(text):
    with pytest.raises(FigureError, match=r"^log: empty, so no figure can be read$"):
        figures.read(text, ["vout"], "log")


def test_output_without_any_figure_fails():
    with pytest.raises(FigureError, match="figure vout is missing"):
        figures.read(text_of("Circuit: * nothing", "Doing analysis at TEMP = 27.000000"), ["vout"])


def test_name_asked_twice_or_no_name_fails():
    with pytest.raises(FigureError, match="figure VOUT is asked for twice"):
        figures.read(GOOD, ["vout", "VOUT"])
    with pytest.raises(FigureError, match="no figure names"):
        figures.read(GOOD, [])


def test_error_is_a_value_error():
    assert issubclass(FigureError, ValueError)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_file_is_read_and_named_in_errors(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(GOOD)
    assert figures.read_file(str(path), ["vout", "iq"]) == {"vout": 1.8, "iq": 2.1e-5}
    with pytest.raises(FigureError, match=rf"^{re.escape(str(path))}: figure gain is missing$"):
        figures.read_file(str(path), ["gain"])
    path.write_text(GOOD + "vout = 1.8\n")
    with pytest.raises(FigureError, match=rf"^{re.escape(str(path))}, line 5: vout is printed twice"):
        figures.read_file(str(path), ["vout"])


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(FigureError, match=r"none\.log: no such file"):
        figures.read_file(str(tmp_path / "none.log"), ["vout"])
    with pytest.raises(FigureError, match=rf"^{re.escape(str(tmp_path))}: unreadable"):
        figures.read_file(str(tmp_path), ["vout"])
