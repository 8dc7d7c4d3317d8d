# =============================================================================
# test_steps_post.py : load-step and line-step post script on made records
# =============================================================================

import importlib.util
import math
import os
import re

import pytest

from inshape.core.figures import FigureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("steps_post", os.path.join(ROOT, "benches", "steps_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

LIGHT   = 1.805       # settled VOUT at the light load or resting VIN, V
HEAVY   = 1.803       # settled VOUT at the heavy load or far VIN, V
TAU     = 0.8e-6      # time constant of the made response, s
STEP    = 1e-8        # sample step of the made records, s


# -----------------------------------------------------------------------------
# Made records
# -----------------------------------------------------------------------------

def target(time, first, second, before, after):
    """Settled level that a made response heads for at time."""
    if time < first:
        return before
    if time < second:
        return after
    return before


def response(dip, first=post.FIRST, second=post.SECOND, before=LIGHT, after=HEAVY, tau=TAU):
    """VOUT that falls by dip during the first edge and rises by dip during the second, then settles."""
    times = [index * STEP for index in range(int(round(post.END / STEP)) + 1)]
    values = []
    for time in times:
        level = target(time, first, second, before, after)
        for start, sign, base in ((first, -1, after), (second, +1, before)):
            if start <= time < start + post.EDGE:
                level = base + sign * dip * (time - start) / post.EDGE
            elif start + post.EDGE <= time and (start == second or time < second):
                level = base + sign * dip * math.exp(-(time - start - post.EDGE) / tau)
        values.append(level)
    return times, values


def write(path, times, values):
    path.write_text("".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values)))
    return str(path)


def log(folder, state=1, **levels):
    lines = [f"state_on = {state}"] + [f"{name} = {value * 1e3:.6f}" for name, value in levels.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def settle_of(dip, band=post.BAND, tau=TAU):
    """Settling time of a made response, from the start of its edge."""
    return post.EDGE + tau * math.log(dip / band) if dip > band else 0.0


# -----------------------------------------------------------------------------
# One edge
# -----------------------------------------------------------------------------

def test_edge_reads_fall_rise_and_settling():
    times, values = response(0.2)
    up = post.edge(times, values, post.FIRST, post.SECOND, LIGHT, HEAVY)
    down = post.edge(times, values, post.SECOND, post.END, HEAVY, LIGHT)
    assert up["fall"] == pytest.approx(0.2 + LIGHT - HEAVY, abs=1e-6)
    assert down["rise"] == pytest.approx(0.2 + LIGHT - HEAVY, abs=1e-6)
    assert up["settle"] == pytest.approx(settle_of(0.2), rel=1e-3)
    assert down["settle"] == pytest.approx(settle_of(0.2), rel=1e-3)


def test_edge_that_stays_just_inside_the_band_settles_at_once():
    times, values = response(post.BAND - 1e-4)
    assert post.edge(times, values, post.FIRST, post.SECOND, LIGHT, HEAVY)["settle"] == 0


def test_edge_just_past_the_band_has_a_settling_time():
    times, values = response(post.BAND + 1e-4)
    settle = post.edge(times, values, post.FIRST, post.SECOND, LIGHT, HEAVY)["settle"]
    assert 0.9 * post.EDGE < settle < post.EDGE + TAU * 0.02


def test_edge_still_outside_the_band_at_its_end_fails():
    times, values = response(0.2, tau=5e-6)
    with pytest.raises(post.PostError, match="outside the 18 mV band, so it settles after the record's window"):
        post.edge(times, values, post.SECOND, post.END, HEAVY, LIGHT)


def test_record_that_starts_off_the_checked_point_fails():
    times, values = response(0.2)
    post.started(times, values, LIGHT + post.START - 1e-5, "made")
    with pytest.raises(post.PostError, match="the tran started elsewhere"):
        post.started(times, values, LIGHT + post.START + 1e-5, "made")


# -----------------------------------------------------------------------------
# Load step
# -----------------------------------------------------------------------------

def test_load_step_figures(tmp_path):
    write(tmp_path / "loadstep.txt", *response(0.15))
    log(tmp_path, vout_light_mv=LIGHT, vout_heavy_mv=HEAVY)
    found = post.loadstep(str(tmp_path))
    assert found["undershoot_mv"] == pytest.approx(152, abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(152, abs=0.01)
    assert found["settle_up_us"] == pytest.approx(settle_of(0.15) * 1e6, rel=1e-3)
    assert found["settle_down_us"] == pytest.approx(settle_of(0.15) * 1e6, rel=1e-3)


def test_load_step_with_a_swapped_sense_reads_no_undershoot(tmp_path):
    """A record that rises on the step up shows its excursion as a rise, not as undershoot."""
    times, values = response(0.15)
    flipped = [2 * LIGHT - value for value in values]
    write(tmp_path / "loadstep.txt", times, flipped)
    log(tmp_path, vout_light_mv=LIGHT, vout_heavy_mv=2 * LIGHT - HEAVY)
    found = post.loadstep(str(tmp_path))
    assert found["undershoot_mv"] < 1
    assert found["overshoot_mv"] < 1


def test_load_step_not_in_on_prints_failing_figures(tmp_path):
    log(tmp_path, state=0, vout_light_mv=0, vout_heavy_mv=0)
    assert post.loadstep(str(tmp_path)) == dict(undershoot_mv=post.OFF, overshoot_mv=post.OFF,
                                                settle_up_us=post.OFF, settle_down_us=post.OFF)


# -----------------------------------------------------------------------------
# Line step
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dips", [(0.3, 0.2), (0.2, 0.3)], ids=["light larger", "heavy larger"])
def test_line_step_takes_the_larger_load_in_either_order(tmp_path, dips):
    for number, dip in enumerate(dips, 1):
        write(tmp_path / f"linestep_{number}.txt", *response(dip))
    log(tmp_path, vout_light_mv=LIGHT, vout_light_far_mv=HEAVY, vout_heavy_mv=LIGHT, vout_heavy_far_mv=HEAVY)
    found = post.linestep(str(tmp_path))
    light, heavy = (dip * 1e3 + (LIGHT - HEAVY) * 1e3 for dip in dips)
    assert found["deviation_light_mv"] == pytest.approx(light, abs=0.01)
    assert found["deviation_heavy_mv"] == pytest.approx(heavy, abs=0.01)
    assert found["deviation_mv"] == pytest.approx(max(light, heavy), abs=0.01)
    assert found["settle_us"] == pytest.approx(settle_of(max(dips)) * 1e6, rel=1e-3)
    assert found["settle_us"] == max(found["settle_light_us"], found["settle_heavy_us"])


def test_line_step_not_in_on_prints_failing_figures(tmp_path):
    log(tmp_path, state=0, vout_light_mv=0, vout_light_far_mv=0, vout_heavy_mv=0, vout_heavy_far_mv=0)
    found = post.linestep(str(tmp_path))
    assert sorted(found) == sorted(["deviation_light_mv", "settle_light_us", "deviation_heavy_mv", "settle_heavy_us",
                                    "deviation_mv", "settle_us"])
    assert set(found.values()) == {post.OFF}


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_bad_records_fail(tmp_path):
    times, values = response(0.1)
    rows = [f"{time:.9e} {value:.9e}" for time, value in zip(times, values)]
    for name, text, message in (
            ("three.txt", rows[0] + " 1\n" + "\n".join(rows[1:]), "3 columns"),
            ("nan.txt", "\n".join(rows[:5] + ["5e-8 nan"] + rows[6:]), "not finite"),
            ("word.txt", "\n".join(rows[:5] + ["5e-8 high"] + rows[6:]), "unreadable"),
            ("back.txt", "\n".join(rows[:5] + [rows[3]] + rows[6:]), "does not rise"),
            ("short.txt", "\n".join(rows[:50]), "50 rows"),
            ("cut.txt", "\n".join(rows[:len(rows) // 2]), "not 0 to")):
        path = tmp_path / name
        path.write_text(text + "\n")
        with pytest.raises(post.PostError, match=message):
            post.record(str(path))
    with pytest.raises(post.PostError, match="no such record"):
        post.record(str(tmp_path / "none.txt"))


def test_missing_or_garbled_run_log_fails(tmp_path):
    write(tmp_path / "loadstep.txt", *response(0.15))
    with pytest.raises(FigureError, match="no such file"):
        post.loadstep(str(tmp_path))
    for text, message in (("state_on = 1\nvout_light_mv = 1805\n", "vout_heavy_mv is missing"),
                          ("state_on = 0.5\nvout_light_mv = 1805\nvout_heavy_mv = 1803\n", "not 0 or 1"),
                          ("state_on = 1\nvout_light_mv = 1805\nvout_heavy_mv = nan\n", "not a finite number"),
                          ("state_on = 1\nstate_on = 1\nvout_light_mv = 1805\nvout_heavy_mv = 1803\n",
                           "printed twice")):
        (tmp_path / "run.log").write_text(text)
        with pytest.raises((post.PostError, FigureError), match=message):
            post.loadstep(str(tmp_path))


def test_line_step_in_on_without_its_records_fails(tmp_path):
    log(tmp_path, vout_light_mv=LIGHT, vout_light_far_mv=HEAVY, vout_heavy_mv=LIGHT, vout_heavy_far_mv=HEAVY)
    write(tmp_path / "linestep_1.txt", *response(0.2))
    with pytest.raises(post.PostError, match=r"linestep_2\.txt: no such record"):
        post.linestep(str(tmp_path))


def test_main_prints_figures_or_fails(tmp_path, capsys):
    write(tmp_path / "loadstep.txt", *response(0.15))
    log(tmp_path, vout_light_mv=LIGHT, vout_heavy_mv=HEAVY)
    assert post.main(["loadstep"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert re.search(r"^undershoot_mv = 152(\.0+)?$", capsys.readouterr().out, re.M)
    assert post.main(["linestep"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "steps_post:" in capsys.readouterr().err
    assert post.main(["loadstep"], {}) == 1
    assert post.main(["noise"], {"SIGNOFF_DIR": str(tmp_path)}) == 2


# -----------------------------------------------------------------------------
# Deck timing against the post script
# -----------------------------------------------------------------------------

def deck_text(name):
    with open(os.path.join(ROOT, "benches", name)) as stream:
        return stream.read()


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_load_step_deck_matches_the_post_script():
    text = deck_text("loadstep.sp")
    pulse = re.search(r"^Istep vout 0 pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text, re.M)
    assert pulse, "the deck's Istep pulse was not found"
    low, high, delay, rise, fall, width, _ = pulse.groups()
    assert (seconds(low), seconds(high)) == (0, 19.5e-3)
    assert seconds(delay) == pytest.approx(post.FIRST)
    assert seconds(rise) == pytest.approx(post.EDGE) and seconds(fall) == pytest.approx(post.EDGE)
    assert seconds(delay) + seconds(rise) + seconds(width) == pytest.approx(post.SECOND)
    assert re.search(r"^Rload vout 0 3\.6k$", text, re.M)
    stop = re.search(r"^\s*tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert seconds(stop.group(2)) == pytest.approx(post.END)


def test_line_step_deck_matches_the_post_script():
    text = deck_text("linestep.sp")
    pwl = re.search(r"^Vin\s+vin\s+0 pwl\((.*)\)$", text, re.M)
    assert pwl, "the deck's VIN waveform was not found"
    words = re.findall(r"\{[^}]*\}|\S+", pwl.group(1))
    times = [seconds(word) for word in words[0::2]]
    assert times == pytest.approx([0, post.FIRST, post.FIRST + post.EDGE, post.SECOND, post.SECOND + post.EDGE])
    stop = re.search(r"^\s*tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert seconds(stop.group(2)) == pytest.approx(post.END)
