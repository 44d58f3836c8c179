"""The input pair, M1 and M2 in ABBA rows, in its own n-well tied to tail."""

from truslew.layout import rows

NAME = "ota_pair"
PORTS = ["INP", "INN", "N1", "N2", "TAIL"]


def plan(design):
    return rows.matched(NAME, design, "M1", "M2", "ntap", PORTS)
