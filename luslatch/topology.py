from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# device flavours a design point may name; the standard devices are the default
FLAVOURS = {NFET: {"std": NFET, "lvt": NFET_LVT}, PFET: {"std": PFET}}


@dataclass(frozen=True)
class Connection:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


COMPARATOR_PORTS = ("INP", "INN", "STR1", "STR2", "CALP", "CALN", "QP", "QN", "VDD", "VSS")

# devices in the order of Fig. 1(b) of the reference paper, then the added output inverters. Only the
# netlist writer reads this table, and the layout keeps its own, so that LVS compares two independent
# descriptions of the circuit.
COMPARATOR = (
    # first stage, on STR1
    Connection("M1", NFET, "TIP", "INP", "TAIL", "VSS"),
    Connection("M2", NFET, "TIN", "INN", "TAIL", "VSS"),
    Connection("M1c", NFET, "TIP", "CALP", "TAIL", "VSS"),
    Connection("M2c", NFET, "TIN", "CALN", "TAIL", "VSS"),
    Connection("M3", PFET, "TIP", "STR1", "VDD", "VDD"),
    Connection("M4", PFET, "TIN", "STR1", "VDD", "VDD"),
    Connection("M5", NFET, "TAIL", "STR1", "VSS", "VSS"),
    # second stage, on STR2, with the latch nodes LN and LP
    Connection("M6", NFET, "LN", "LP", "TIP", "VSS"),
    Connection("M7", NFET, "LP", "LN", "TIN", "VSS"),
    Connection("M8", PFET, "LN", "LP", "VDD", "VDD"),
    Connection("M9", PFET, "LP", "LN", "VDD", "VDD"),
    Connection("M10", PFET, "LN", "STR2", "VDD", "VDD"),
    Connection("M11", PFET, "LP", "STR2", "VDD", "VDD"),
    # M12/M13 pull TIP/TIN to VSS once STR2 rises, bypassing the input pair and tail (Section II.B.b of
    # the paper, and Comparator design, "Assist pair")
    Connection("M12", NFET, "TIP", "STR2", "VSS", "VSS"),
    Connection("M13", NFET, "TIN", "STR2", "VSS", "VSS"),
    # output inverters, so the latch carries only their gates: QP = not LN, QN = not LP
    Connection("M14", NFET, "QP", "LN", "VSS", "VSS"),
    Connection("M15", PFET, "QP", "LN", "VDD", "VDD"),
    Connection("M16", NFET, "QN", "LP", "VSS", "VSS"),
    Connection("M17", PFET, "QN", "LP", "VDD", "VDD"),
)

CLOCKGEN_PORTS = ("CK", "STR1", "STR2", "VCLK", "VSS")

# clock drivers on their own supply VCLK. STR1 = CK or STR2, so it rises with CK and falls only once
# STR2 is low. STR2 = CK and DP, where DP is STR1 delayed by the dSTR line, so STR2 rises only after
# STR1 has risen at the comparator's pins.
CLOCKGEN = (
    # NOR of CK and STR2 into S1B; CK's PMOS sits next to VCLK
    Connection("MN1", NFET, "S1B", "CK", "VSS", "VSS"),
    Connection("MN2", NFET, "S1B", "STR2", "VSS", "VSS"),
    Connection("MP1", PFET, "X1", "CK", "VCLK", "VCLK"),
    Connection("MP2", PFET, "S1B", "STR2", "X1", "VCLK"),
    # STR1 driver
    Connection("MN3", NFET, "STR1", "S1B", "VSS", "VSS"),
    Connection("MP3", PFET, "STR1", "S1B", "VCLK", "VCLK"),
    # NAND of DP and CK into S2B; DP, the late input, takes the NMOS next to the output
    Connection("MN4", NFET, "S2B", "DP", "X2", "VSS"),
    Connection("MN5", NFET, "X2", "CK", "VSS", "VSS"),
    Connection("MP4", PFET, "S2B", "DP", "VCLK", "VCLK"),
    Connection("MP5", PFET, "S2B", "CK", "VCLK", "VCLK"),
    # STR2 driver
    Connection("MN6", NFET, "STR2", "S2B", "VSS", "VSS"),
    Connection("MP6", PFET, "STR2", "S2B", "VCLK", "VCLK"),
)

# one inverter of the dSTR line; a line of n pairs runs STR1, D0, D1, ... D(2n-2), DP
LINE_INVERTER = (
    Connection("MN", NFET, "Y", "A", "VSS", "VSS"),
    Connection("MP", PFET, "Y", "A", "VCLK", "VCLK"),
)

TOP_PORTS = ("INP", "INN", "CK", "CALP", "CALN", "QP", "QN", "STR1", "STR2", "VDD", "VCLK", "VSS")

CELLS = {"comparator": (COMPARATOR_PORTS, COMPARATOR)}
