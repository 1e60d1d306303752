"""cusp_rppff_1: replica-path pulse-triggered flip-flop."""

from cusp.layout.stack import PASS

NAME = "cusp_rppff_1"
PORTS = ("CLK", "D", "Q")
# first seed of the router's net order that closes every net
SEED = 1

# Each replica device sits among neighbours like the latch device it copies:
# XN20 and XN9 have gates on both sides, XP20 and XP9 only on the left,
# XP21, XN21, XP10 and XN10 only on the left.
COLUMNS = [
    # clock input stage, replica transmission gate with its reset and load, replica inverter
    ("XP0", "XN0"), ("XP1", "XN1"), ("XP20", "XN20"), (None, "XN22"),
    ("XP23", "XN23"), ("XP21", "XN21"), PASS,
    # replica keeper, pulse NAND and inverter
    ("XP24", None), ("XP6", "XN5"), ("XP5", "XN6"), ("XP7", "XN7"), PASS,
    # latch
    ("XP8", "XN8"), ("XP12", "XN9"), ("XP11", "XN11"), ("XP9", "XN12"), PASS,
    # output and storage inverters
    ("XP13", "XN13"), ("XP10", "XN10"),
]
