"""cusp_cgpff_1: clock-gated adaptive pulse-triggered flip-flop."""

from cusp.layout.stack import PASS

NAME = "cusp_cgpff_1"
PORTS = ("CLK", "D", "Q")
# first seed of the router's net order that closes every net
SEED = 22
# dn, x and Q run back over the replica and the pulse generator to the K pull-down,
# where Metal1 has one level too few
METAL2 = True

# XP9 has XP11 on its left, while its replica XP20 follows a pass column, so a
# dummy poly line stands there to give the replica the latch's poly neighbourhood
DUMMY_POLY = (("XP20", "XP9"),)

COLUMNS = [
    # clock input stage and window delay
    ("XP0", "XN0"), ("XP1", "XN1"), (None, None),
    ("XP2", "XN2"), ("XP3", "XN3"), (None, None), ("XP4", "XN4"), (None, None),
    # K precharge and evaluation, data input
    ("XP30", "XN34"), (None, "XN35"), (None, "XN30"), (None, "XN31"), (None, "XN33"),
    (None, "XN32"), (None, None),
    ("XP8", "XN8"),
    # keeper: XP37 has a longer gate than XN37, so the two take a column each
    ("XP37", None), (None, "XN37"), ("XP36", "XN36"), PASS,
    # replica transmission gate with its reset and load, replica inverter
    ("XP20", "XN20"), (None, "XN22"), ("XP23", "XN23"), ("XP21", "XN21"), PASS,
    # replica keeper, pulse NAND and inverter
    ("XP38", None), ("XP5", "XN6"), ("XP6", "XN5"), ("XP7", "XN7"), PASS,
    # latch
    ("XP12", "XN9"), ("XP11", "XN11"), ("XP9", "XN12"), PASS,
    # output and storage inverters
    ("XP13", "XN13"), ("XP10", "XN10"),
]
