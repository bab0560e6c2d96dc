"""The model bench's block decks carry rx_open's wire-load estimates.

The decks stand apart from rx_open, so a load added to one and not the other
moves the model against the transistors (design note "Model bandwidth missed
by 12.6 % at tt after the coil-node wire loads"). Each deck must hold every
estimate of rx_open under the same name and value, except those on nodes
that the deck does not have or cuts away.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ESTIMATE = re.compile(r"^(Cw_\w+)\s+\S+\s+\S+\s+(\S+)\s*$", re.I)

# the post-amplifier run drives the post-amplifier from sources, with the
# TIA's input side biased but cut from it, so the sink's route plays no part
DECKS = {
    "benches/model/tia.sp": set(),
    "benches/model/tia_hd.sp": set(),
    "benches/model/postamp.sp": {"Cw_sink"},
}
# the coil run holds only the coils, each with its own route
COIL_DECK = "benches/model/coil.sp"
COIL_ESTIMATES = {"Cw_lp", "Cw_lm"}


def estimates(text):
    found = {}
    for line in text.splitlines():
        match = ESTIMATE.match(line.strip())
        if match:
            assert match.group(1) not in found, f"{match.group(1)} twice"
            found[match.group(1)] = match.group(2).lower()
    return found


def rx_open_estimates():
    text = (ROOT / "spice/rx_frontend.spice").read_text()
    body = text[text.index(".subckt rx_open"):text.index(".ends rx_open")]
    return estimates(body)


def test_rx_open_has_estimates():
    found = rx_open_estimates()
    assert {"Cw_ped", "Cw_lm", "Cw_lr", "Cw_lp", "Cw_ln"} <= set(found)


def test_block_decks_carry_rx_open_estimates():
    expected = rx_open_estimates()
    for deck, left_out in DECKS.items():
        found = estimates((ROOT / deck).read_text())
        wanted = {name: value for name, value in expected.items() if name not in left_out}
        assert {name: found.get(name) for name in wanted} == wanted, deck


def test_coil_deck_carries_the_coil_routes():
    expected = rx_open_estimates()
    found = estimates((ROOT / COIL_DECK).read_text())
    assert found == {name: expected[name] for name in COIL_ESTIMATES}


def test_a_deck_without_the_coil_routes_is_seen():
    expected = rx_open_estimates()
    text = (ROOT / "benches/model/tia.sp").read_text()
    cut = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Cw_l"))
    found = estimates(cut)
    assert {name: found.get(name) for name in expected} != expected
