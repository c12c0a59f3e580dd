"""hvfill_1 layout recipe: one site of the row's edges (rails, NWell, pSD, thick oxide, DigiBnd),
no devices."""
SITES = 1
DEVICES = []


def draw(b, dev):
    b.finish()
