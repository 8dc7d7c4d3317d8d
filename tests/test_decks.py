# =============================================================================
# test_decks.py : one ngspice thread in every bench deck
# =============================================================================

import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DECKS = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp")))

# control commands that start an analysis; run starts the deck's dot cards
ANALYSES = ("op", "dc", "ac", "tran", "noise", "pz", "tf", "sens", "disto", "run")
THREADS = re.compile(r"set\s+num_threads\s*=\s*(\S+)\s*$", re.I)


class DeckError(ValueError):
    pass


def threads_check(path):
    """Line number of the deck's first analysis, which must run on one thread.

    Dot-card analyses run when the control block has ended, so they need the
    thread count set somewhere in it.
    """
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise DeckError(f"{path}: no such deck") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: unreadable ({error})") from None

    inside = False
    threads = None
    cards = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif inside and THREADS.match(line.strip()):
            threads = THREADS.match(line.strip()).group(1)
        elif inside and command in ANALYSES:
            if threads != "1":
                raise DeckError(f"{path}, line {number}: {command} runs before set num_threads=1")
            return number
        elif not inside and command.startswith(".") and command[1:] in ANALYSES:
            cards.append(number)
    if not cards:
        raise DeckError(f"{path}: no analysis, so its thread count cannot be judged")
    if threads != "1":
        raise DeckError(f"{path}, line {cards[0]}: {lines[cards[0] - 1].split()[0]} runs without set num_threads=1")
    return cards[0]


# -----------------------------------------------------------------------------
# Bench decks
# -----------------------------------------------------------------------------

def test_every_bench_deck_is_found():
    assert [os.path.basename(path) for path in DECKS] == ["dc.sp", "dropout.sp", "linestep.sp", "loadstep.sp",
                                                          "loopgain.sp", "noise.sp", "psrr.sp"]


@pytest.mark.parametrize("path", DECKS, ids=os.path.basename)
def test_every_bench_deck_sets_one_thread_before_its_first_analysis(path):
    threads_check(path)


# -----------------------------------------------------------------------------
# Planted and bad decks
# -----------------------------------------------------------------------------

def test_deck_without_the_line_fails():
    with pytest.raises(DeckError, match=r"deck_no_threads\.sp, line 7: op runs before set num_threads=1"):
        threads_check(os.path.join(CASES, "deck_no_threads.sp"))


def test_deck_with_the_line_after_its_first_analysis_fails():
    with pytest.raises(DeckError, match=r"deck_threads_late\.sp, line 8: op runs before set num_threads=1"):
        threads_check(os.path.join(CASES, "deck_threads_late.sp"))


def write(tmp_path, *lines):
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(["* deck", "V1 a 0 1", "R1 a 0 1k", *lines, ".end"]) + "\n")
    return str(path)


def test_line_before_the_first_analysis_passes(tmp_path):
    assert threads_check(write(tmp_path, ".control", "set num_threads = 1", "* op", "tran 1n 1u", ".endc")) == 7


def test_other_thread_count_fails(tmp_path):
    with pytest.raises(DeckError, match="line 6: op runs before"):
        threads_check(write(tmp_path, ".control", "set num_threads=4", "op", ".endc"))
    with pytest.raises(DeckError, match="line 7: ac runs before"):
        threads_check(write(tmp_path, ".control", "set num_threads=1", "set num_threads=2", "ac lin 1 1k 1k",
                            ".endc"))


def test_dot_card_analysis_needs_the_line_in_the_control_block(tmp_path):
    assert threads_check(write(tmp_path, ".op", ".control", "set num_threads=1", ".endc")) == 4
    with pytest.raises(DeckError, match=r"line 4: \.op runs without set num_threads=1"):
        threads_check(write(tmp_path, ".op"))
    with pytest.raises(DeckError, match="line 6: run runs before"):
        threads_check(write(tmp_path, ".tran 1n 1u", ".control", "run", "set num_threads=1", ".endc"))


def test_deck_without_an_analysis_fails(tmp_path):
    with pytest.raises(DeckError, match="no analysis"):
        threads_check(write(tmp_path, ".control", "set num_threads=1", "echo none", ".endc"))


def test_missing_or_unreadable_deck_fails(tmp_path):
    with pytest.raises(DeckError, match=r"none\.sp: no such deck"):
        threads_check(str(tmp_path / "none.sp"))
    with pytest.raises(DeckError, match="unreadable"):
        threads_check(str(tmp_path))
    garbled = tmp_path / "garbled.sp"
    garbled.write_bytes(b"* deck\n\xff\xfe op\n")
    with pytest.raises(DeckError, match="unreadable"):
        threads_check(str(garbled))
