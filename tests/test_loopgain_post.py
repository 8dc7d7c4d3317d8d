# =============================================================================
# test_loopgain_post.py : post script of the loopgain bench
# =============================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from inshape.core import figures as printed
from inshape.sizing import damping
from test_damping import CROSSOVER, EDGE, pair, record, write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "loopgain_post.py")

spec = importlib.util.spec_from_file_location("loopgain_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# figures of tests/cases/loopgain_run_log.txt, load 1 to 5
TIAN = [62.4, 71.8, 80.3, 84.1, 77.6]
BROKEN = [60.9, 70.2, 81.0, 85.5, 74.2]

# damping ratio of the pair in each load's step
ZETAS = [0.45, 0.55, 0.7, 0.62, 0.5]

# what the script prints, in order
PRINTED = [f"{name}_{load}" for load in range(1, 6) for name in ("step_pm", "step_zeta", "model_pm")]
PRINTED += ["pm_min_deg", "agree_deg", "model_agree_deg"]


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

@pytest.fixture
def folder(tmp_path):
    """A run folder as the deck leaves it: its log and one step response for each load."""
    shutil.copy(os.path.join(CASES, "loopgain_run_log.txt"), tmp_path / "run.log")
    for load, zeta in enumerate(ZETAS, 1):
        poles = [-0.8 * CROSSOVER] + pair(zeta, (2 + load) * CROSSOVER)
        write(tmp_path / f"step_{load}.txt", *record(poles, 10 / CROSSOVER, edge=EDGE))
    return tmp_path


def environment(folder, cload="100p", corner="tt", vdd="2.1"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_CLOAD": cload}


def run(folder, capsys, **settings):
    status = post.main(environment(folder, **settings))
    out, err = capsys.readouterr()
    if not out:
        return status, {}, err
    return status, printed.read(out, PRINTED, "post script output", only=True), err


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture(scope="module")
def model():
    from inshape.sizing import point, search
    kit = search.Kit()
    design = search.read_point(point.FILE)
    at = [search.Point("tt", 2.1, load, 100e-12) for load in search.LOADS]
    return [margin for margin, _ in search.margins(kit, design, at)]


# -----------------------------------------------------------------------------
# Good run
# -----------------------------------------------------------------------------

def test_good_folder_gives_expected_figures(folder, capsys, model):
    status, figures, err = run(folder, capsys)
    assert status == 0, err
    for load, zeta in enumerate(ZETAS, 1):
        assert figures[f"step_zeta_{load}"] == pytest.approx(zeta, abs=0.01)
        assert figures[f"step_pm_{load}"] == pytest.approx(damping.equivalent_margin(zeta), abs=1.0)
        assert figures[f"model_pm_{load}"] == pytest.approx(model[load - 1], abs=0.01)
    assert figures["pm_min_deg"] == pytest.approx(damping.equivalent_margin(0.45), abs=1.0)
    assert figures["agree_deg"] == pytest.approx(max(abs(a - b) for a, b in zip(TIAN, BROKEN)), abs=1e-6)
    assert figures["model_agree_deg"] == pytest.approx(max(abs(a - b) for a, b in zip(TIAN, model)), abs=0.01)


def test_script_runs_as_signoff_starts_it(folder):
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=os.environ | {"PYTHONPATH": ROOT} | environment(folder),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    printed.read(done.stdout, PRINTED, "post script output", only=True)
    assert [line.split()[0] for line in done.stdout.splitlines()] == PRINTED


def test_load_not_in_on_fails_on_a_figure(folder, capsys):
    log = folder / "run.log"
    edit(log, "state_3 = 1.000000e+00", "state_3 = 0")
    edit(log, "tian_pm_3 = 8.030000e+01", "tian_pm_3 = 0")
    edit(log, "broken_pm_3 = 8.100000e+01", "broken_pm_3 = 0")
    os.remove(folder / "step_3.txt")
    status, figures, err = run(folder, capsys)
    assert status == 0, err
    assert figures["pm_min_deg"] == 0
    assert figures["agree_deg"] == 180
    assert figures["model_agree_deg"] == 180
    assert figures["step_pm_3"] == 0


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

def refused(folder, capsys, pattern, **settings):
    status, figures, err = run(folder, capsys, **settings)
    assert status == 1
    assert not figures
    assert re.search(pattern, err), err


def test_missing_log_fails(folder, capsys):
    os.remove(folder / "run.log")
    refused(folder, capsys, r"run\.log: no such file")


def test_missing_step_file_of_a_load_in_on_fails(folder, capsys):
    os.remove(folder / "step_3.txt")
    refused(folder, capsys, r"step_3\.txt: no such step-response file")


def test_flat_step_fails(folder, capsys):
    time, _ = record([-CROSSOVER], 10 / CROSSOVER)
    write(folder / "step_2.txt", time, np.full_like(time, 1.8))
    refused(folder, capsys, r"step_2\.txt: the response is flat")


def test_short_step_fails(folder, capsys):
    # every hundredth sample, to the record's end
    lines = (folder / "step_4.txt").read_text().splitlines()
    (folder / "step_4.txt").write_text("\n".join(lines[:20] + lines[20:-1:100] + lines[-1:]) + "\n")
    refused(folder, capsys, r"step_4\.txt: only \d+ samples after the step")


@pytest.mark.parametrize("cut", [2500, 0.6])
def test_cut_step_fails(folder, capsys, cut):
    # the first 2500 bytes, or the first 60 % of the lines, as a run stopped while writing
    text = (folder / "step_2.txt").read_text()
    lines = text.splitlines(keepends=True)
    (folder / "step_2.txt").write_text(text[:cut] if isinstance(cut, int) else "".join(lines[:int(cut * len(lines))]))
    refused(folder, capsys, r"step_2\.txt: the record ends at \S+ s, short of the bench's step window, "
                            r"which ends at 5\.2e-06 s")


def test_step_window_end_is_the_decks():
    with open(os.path.join(ROOT, "benches", "loopgain.sp")) as stream:
        assert re.search(r"^\s*tran\s+40n\s+5\.2u\b", stream.read(), re.M)
    assert post.END == pytest.approx(5.2e-6)


def test_garbled_number_fails(folder, capsys):
    edit(folder / "run.log", "tian_pm_4 = 8.410000e+01", "tian_pm_4 = 8.41OOOOe+01")
    refused(folder, capsys, r"run\.log, line 41: tian_pm_4 = '8\.41OOOOe\+01' is not a number")


def test_failed_measure_fails(folder, capsys):
    edit(folder / "run.log", "tian_ugf_2 = 3.400000e+05", "tian_ugf_2 = failed")
    refused(folder, capsys, r"run\.log, line 22: tian_ugf_2 = 'failed' is not a number")


def test_missing_deck_figure_fails(folder, capsys):
    edit(folder / "run.log", "broken_pm_5 = 7.420000e+01\n", "")
    refused(folder, capsys, r"run\.log: figure broken_pm_5 is missing")


def test_state_other_than_0_or_1_fails(folder, capsys):
    edit(folder / "run.log", "state_1 = 1.000000e+00", "state_1 = 5.000000e-01")
    refused(folder, capsys, r"state_1 is 0\.5, not 0 or 1")


def test_conflicting_figure_fails(folder, capsys):
    edit(folder / "run.log", "tian_pm_1 = 6.240000e+01", "tian_pm_1 = 6.240000e+01\ntian_pm_1 = 5.0e+01")
    refused(folder, capsys, r"run\.log, line 12: tian_pm_1 is printed twice \(first on line 11\)")


@pytest.mark.parametrize("case, message", [
    ("loopgain_run_log_doubled.txt", r"line 32: tian_pm_3 is printed twice \(first on line 31\)"),
    ("loopgain_run_log_twice.txt", r"line 68: state_1 is printed twice \(first on line 10\)")])
def test_repeated_figure_or_log_fails(folder, capsys, case, message):
    shutil.copy(os.path.join(CASES, case), folder / "run.log")
    refused(folder, capsys, r"run\.log, " + message)


@pytest.mark.parametrize("cload", ["100x", "p", "-100p", "0p", "100 pico"])
def test_unparsable_cload_fails(folder, capsys, cload):
    refused(folder, capsys, "SIGNOFF_CLOAD", cload=cload)


def test_unset_setting_fails(folder, capsys):
    status = post.main({key: value for key, value in environment(folder).items() if key != "SIGNOFF_VDD"})
    assert status == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_unknown_corner_fails(folder, capsys):
    refused(folder, capsys, r"SIGNOFF_CORNER 'slow' is not a corner", corner="slow")


def test_capacitance_values():
    assert post.capacitance("100p") == pytest.approx(100e-12)
    assert post.capacitance("500p") == pytest.approx(500e-12)
    assert post.capacitance("0.5n") == pytest.approx(500e-12)
    assert post.capacitance("1e-10") == pytest.approx(100e-12)
    assert post.capacitance("2pF") == pytest.approx(2e-12)


# -----------------------------------------------------------------------------
# Lowest and largest over the loads
# -----------------------------------------------------------------------------

def figures_of(tian, broken):
    found = {}
    for load, (a, b) in enumerate(zip(tian, broken), 1):
        found |= {f"state_{load}": 1.0, f"tian_pm_{load}": a, f"tian_ugf_{load}": 1e5, f"broken_pm_{load}": b}
    return found


@pytest.mark.parametrize("flip", [False, True])
def test_unequal_margins_in_both_orders(flip):
    tian = [70.0, 52.0, 80.0, 85.0, 90.0]
    broken = [69.0, 55.0, 80.5, 77.0, 90.0]
    steps = [(0.6, 66.0), (0.5, 58.0), (0.7, 72.0), (0.8, 75.0), (0.9, 47.5)]
    models = [71.0, 60.0, 80.0, 86.0, 89.0]
    if flip:
        tian, broken, steps, models = (values[::-1] for values in (tian, broken, steps, models))
    out = post.summary(figures_of(tian, broken), dict(enumerate(steps, 1)), models)
    assert out["pm_min_deg"] == 47.5
    assert out["agree_deg"] == 8.0
    assert out["model_agree_deg"] == 8.0
    assert math.isclose(out[f"step_pm_{5 if not flip else 1}"], 47.5)
