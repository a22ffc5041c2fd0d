# ==============================================================================
#  test_blockbench.py
#  Fallback options of a block bench deck
# ==============================================================================

import pytest

from ulualf import blockbench

DECK = """title
.options method=trap rshunt=1e10
* fallback options: .options method=trap rshunt=1e9
R1 a 0 1
.end
"""


def test_fallback_replaces_the_options_line():
    text = blockbench.fallback_deck(DECK)
    assert ".options method=trap rshunt=1e9" in text.splitlines()
    assert ".options method=trap rshunt=1e10" not in text.splitlines()
    assert "R1 a 0 1" in text


def test_deck_without_fallback():
    assert blockbench.fallback_deck(DECK.replace("* fallback options: .options method=trap rshunt=1e9\n", "")) is None


@pytest.mark.parametrize("bad", [
    DECK.replace("* fallback options: .options", "* fallback options: .option"),
    DECK + "* fallback options: .options rshunt=1e8\n",
    DECK.replace(".options method=trap rshunt=1e10\n", ""),
    DECK + ".options reltol=1e-4\n",
])
def test_garbled_fallback_fails(bad):
    with pytest.raises(ValueError):
        blockbench.fallback_deck(bad)


def test_the_alf_deck_names_its_fallback():
    text = (blockbench.ROOT / "benches" / "alf.sp").read_text()
    assert "rshunt=1e9" in blockbench.fallback_deck(text)
