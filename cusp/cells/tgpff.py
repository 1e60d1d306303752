"""cusp_tgpff_1: TG pulsed latch with an AND-type explicit pulse generator."""

NAME = "cusp_tgpff_1"
PORTS = ("CLK", "D", "Q")

# gate columns, (PMOS, NMOS); None leaves the row open, (None, None) breaks both
COLUMNS = [
    # clock input stage
    ("XP0", "XN0"), ("XP1", "XN1"), (None, None),
    # delay chain
    ("XP2", "XN2"), ("XP3", "XN3"), (None, None),
    ("XP4", "XN4"),
    # pulse NAND, then the pulse inverter sharing its supply with the output inverter
    ("XP5", "XN6"), ("XP6", "XN5"), (None, None),
    ("XP7", "XN7"), ("XP13", "XN13"), (None, None),
    # data input, transmission gate, feedback tri-state, storage inverter
    ("XP8", "XN8"), ("XP9", "XN9"), ("XP12", "XN12"), ("XP11", "XN11"), ("XP10", "XN10"),
]
