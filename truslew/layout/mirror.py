"""The mirror load, M3 and M4 in ABBA rows, in a substrate ring on VSS."""

from truslew import sizing
from truslew.layout import placer, rows

NAME = "ota_mirror"
PORTS = ["N1", "N2", "VSS"]


def plan(design):
    first, second = design.devices["M3"], design.devices["M4"]
    return rows.plan(
        NAME, design, {"A": "M3", "B": "M4"},
        lambda: placer.pattern(first.fingers, second.fingers, sizing.LAYOUT_ROWS[NAME]),
        "ptap", PORTS,
    )
