import pytest

from enndz_meas.accuracy import tighten


def test_tolerances_and_step_at_a_tenth():
    deck = "title\n.option seed=1 method=gear reltol=1e-4\n.options reltol=2e-5 abstol=1p\n.tran 50p 1u\n.end\n"
    tight = tighten(deck)
    assert ".options reltol=2e-06 abstol=1e-13 vntol=1e-07 chgtol=1e-15\n" in tight
    assert ".tran 5e-12 1u" in tight
    assert tight.index("reltol=2e-06") > tight.index("reltol=2e-5")


def test_maximum_step_at_a_tenth():
    tight = tighten("title\n.options reltol=1e-5\n.tran 50p {stop_time} 0 0.5n\n.end\n")
    assert ".tran 5e-12 {stop_time} 0 5e-11\n" in tight


def test_defaults_where_the_deck_sets_nothing():
    tight = tighten("title\n.option seed=1\n.tran 1n 1u\n")
    assert "reltol=0.0001 abstol=1e-13 vntol=1e-07 chgtol=1e-15" in tight
    assert ".tran 1e-10 1u" in tight


@pytest.mark.parametrize("deck", ["title\n.tran 50p 1u\n", "title\n.option reltol=1e-4\n",
                                  "title\n.option reltol=1e-4\n.tran 50p 1u\n.tran 10p 1u\n",
                                  "title\n.option reltol=fast\n.tran 50p 1u\n"])
def test_decks_it_cannot_tighten_fail(deck):
    with pytest.raises(ValueError):
        tighten(deck)
