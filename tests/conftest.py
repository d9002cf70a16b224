"""Shared simulations of the measurement tests."""

import pytest

from helpers import simulate


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    """Simulate each stand-in deck once per session."""
    cache = {}

    def get(deck):
        if deck not in cache:
            cache[deck] = simulate(deck, tmp_path_factory.mktemp(deck.split(".")[0]))
        return cache[deck]

    return get
