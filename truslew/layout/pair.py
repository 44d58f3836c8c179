"""The input pair, M1 and M2 in ABBA rows, in its own n-well tied to tail."""

from truslew import sizing
from truslew.layout import placer, rows

NAME = "ota_pair"
PORTS = ["INP", "INN", "N1", "N2", "TAIL"]


def plan(design):
    first, second = design.devices["M1"], design.devices["M2"]
    return rows.plan(
        NAME, design, {"A": "M1", "B": "M2"},
        lambda: placer.pattern(first.fingers, second.fingers, sizing.LAYOUT_ROWS[NAME]),
        "ntap", PORTS,
    )
