import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.startup import convergence  # noqa: E402
from tools import rfmeas  # noqa: E402

SEARCH_DECK = ROOT / "benches" / "startup" / "search.sp"


def test_variant_replaces_the_numerics_line():
    deck = SEARCH_DECK.read_text()
    line = convergence.numerics_line(deck)
    changed = convergence.variant(deck, "reltol=1e-4 method=trap")
    assert line not in changed
    assert ".option reltol=1e-4 method=trap\n" in changed
    assert len(changed.splitlines()) == len(deck.splitlines())


def test_empty_setting_leaves_the_header_numerics():
    changed = convergence.variant(SEARCH_DECK.read_text(), "")
    assert ".option" not in changed.split("* NUMERICS")[1].split(".control")[0]


def test_step_replaces_the_maximum_step_only():
    deck = SEARCH_DECK.read_text()
    changed = convergence.variant(deck, None, "25p")
    assert convergence.TRAN.findall(changed)[0][0] + "25p" in changed
    assert convergence.numerics_line(changed) == convergence.numerics_line(deck)


def test_deck_without_numerics_is_refused():
    with pytest.raises(rfmeas.MeasurementError):
        convergence.variant("title\n.option reltol=1e-3\ntran 1n 10n 0 25p\n", "reltol=1e-4")


def test_deck_with_two_tran_lines_is_refused_a_step():
    deck = "* NUMERICS\n.option reltol=1e-3\ntran 1n 10n 0 25p\ntran 1n 20n 0 25p\n"
    with pytest.raises(rfmeas.MeasurementError):
        convergence.variant(deck, None, "12.5p")
