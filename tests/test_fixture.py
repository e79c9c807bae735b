# Analog fixture: the master forcing is the fixture's, and every small-signal run closes it
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import kriq_cmfb  # noqa: E402
import kriq_extract  # noqa: E402
import kriq_response  # noqa: E402
import kriq_trim  # noqa: E402

FIXTURE = ROOT / "benches" / "analog_fixture.spice"
HEADER = "* corner\n.temp 27\n.param vdd=1.2\n"
SMALL_SIGNAL = re.compile(r"^(ac|noise|op)\b", re.I)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setattr(kriq_trim, "ROOT", ROOT)
    monkeypatch.setattr(kriq_cmfb, "ROOT", ROOT)


def expand(text):
    """A deck with the fixture's text in place of its .include line."""
    include = re.compile(r"^\.include (\S*analog_fixture\.spice)$", re.M)
    return include.sub(lambda match: FIXTURE.read_text(), text)


def netlist_lines(text):
    """Element lines outside .control, comments left out."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word and word[0] not in "*.+":
            lines.append(line.split())
    return lines


def control_lines(text):
    match = re.search(r"^\.control$(.*?)^\.endc$", text, flags=re.M | re.S)
    assert match, "the deck has no .control section"
    return [line.strip() for line in match.group(1).splitlines()]


def forcing(text):
    return [words for words in netlist_lines(text) if words[0].lower() in ("rforce", "vforce")]


def closed_before_small_signal(text):
    """True when rforce = 1 and vforce's dc are set before the first run after the transient."""
    lines = control_lines(text)
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    closed = set()
    for line in lines[transient + 1:]:
        if line == "alter rforce = 1":
            closed.add("rforce")
        elif line.startswith("alter vforce dc ="):
            closed.add("vforce")
        elif SMALL_SIGNAL.match(line):
            return closed == {"rforce", "vforce"}
    raise AssertionError("no small-signal run after the transient")


# The fixture

def test_fixture_forcing_is_open_until_a_bench_closes_it():
    lines = forcing(FIXTURE.read_text())
    assert [words[0] for words in lines] == ["rforce", "vforce"]
    rforce, vforce = lines
    assert rforce[1:3] == ["xdut.mp", "mpf"] and float(rforce[3]) >= 1e15
    assert vforce[1:3] == ["mpf", "xdut.mn"]
    assert re.search(r"\bdc 0\b", " ".join(vforce)) and re.search(r"\bac 0\b", " ".join(vforce))


def test_fixture_holds_sit_side_by_side():
    names = [words[0] for words in netlist_lines(FIXTURE.read_text())]
    assert names[-4:] == ["rhold", "vhold", "rforce", "vforce"]


# Checks of the checks

def test_check_sees_an_open_forcing():
    deck = "x\n.control\ntran 2n 16u\nalter rhold = 1\nac dec 10 1k 1meg\n.endc\n"
    assert not closed_before_small_signal(deck)
    deck = deck.replace("alter rhold = 1", "alter rforce = 1\nalter vforce dc = $&v0_signed")
    assert closed_before_small_signal(deck)


def test_check_sees_a_second_forcing():
    deck = expand(".include benches/analog_fixture.spice\nrforce xdut.mp mpf 1e15\n")
    assert len(forcing(deck)) == 3


# Decks built on the fixture

def sp_deck(name):
    return expand((ROOT / "benches" / name).read_text())


SMALL_SIGNAL_DECKS = {
    "acq.sp": lambda: sp_deck("acq.sp"),
    "noise.sp": lambda: sp_deck("noise.sp"),
    "trim point": lambda: kriq_trim.point_deck(HEADER, "cells.spice", 8),
    "trim loop": lambda: kriq_trim.loop_deck(HEADER, "cells.spice"),
    "response curve": lambda: kriq_response.curve_deck(HEADER, "cells.spice", 8),
    "cmfb ac": lambda: kriq_cmfb.ac_deck(HEADER, "cells.spice"),
}
TRANSIENT_DECKS = {
    "hd3.sp": lambda: sp_deck("hd3.sp"),
    "offset.sp": lambda: sp_deck("offset.sp"),
    "headroom.sp": lambda: sp_deck("headroom.sp"),
    "cmfb step": lambda: kriq_cmfb.step_deck(HEADER, "cells.spice"),
    "model node": lambda: kriq_extract.node_deck(HEADER, "cells.spice", 8),
}


@pytest.mark.parametrize("name", list(SMALL_SIGNAL_DECKS) + list(TRANSIENT_DECKS))
def test_deck_has_the_fixture_forcing_once(name):
    deck = {**SMALL_SIGNAL_DECKS, **TRANSIENT_DECKS}[name]()
    assert [words[0] for words in forcing(deck)] == ["rforce", "vforce"]


@pytest.mark.parametrize("name", list(SMALL_SIGNAL_DECKS))
def test_small_signal_deck_closes_the_forcing(name):
    assert closed_before_small_signal(SMALL_SIGNAL_DECKS[name]())
