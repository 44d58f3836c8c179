"""The mirror load, M3 and M4 in ABBA rows, in a substrate ring on VSS."""

from truslew.layout import rows

NAME = "ota_mirror"
PORTS = ["N1", "N2", "VSS"]


def plan(design):
    return rows.matched(NAME, design, "M3", "M4", "ptap", PORTS)
