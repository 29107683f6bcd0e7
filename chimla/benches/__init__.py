"""Test benches: each module builds ngspice decks for one figure of the spec and measures it."""
