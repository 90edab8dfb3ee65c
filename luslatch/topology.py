from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@dataclass(frozen=True)
class Connection:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


COMPARATOR_PORTS = ("INP", "INN", "STR1", "STR2", "CALP", "CALN", "QP", "QN", "VDD", "VSS")

# devices in the order of Fig. 1(b) of the reference paper. Only the netlist writer reads this table,
# and the layout keeps its own, so that LVS compares two independent descriptions of the circuit.
COMPARATOR = (
    # first stage, on STR1
    Connection("M1", NFET, "TIP", "INP", "TAIL", "VSS"),
    Connection("M2", NFET, "TIN", "INN", "TAIL", "VSS"),
    Connection("M1c", NFET, "TIP", "CALP", "TAIL", "VSS"),
    Connection("M2c", NFET, "TIN", "CALN", "TAIL", "VSS"),
    Connection("M3", PFET, "TIP", "STR1", "VDD", "VDD"),
    Connection("M4", PFET, "TIN", "STR1", "VDD", "VDD"),
    Connection("M5", NFET, "TAIL", "STR1", "VSS", "VSS"),
    # second stage, on STR2
    Connection("M6", NFET, "QN", "QP", "TIP", "VSS"),
    Connection("M7", NFET, "QP", "QN", "TIN", "VSS"),
    Connection("M8", PFET, "QN", "QP", "VDD", "VDD"),
    Connection("M9", PFET, "QP", "QN", "VDD", "VDD"),
    Connection("M10", PFET, "QN", "STR2", "VDD", "VDD"),
    Connection("M11", PFET, "QP", "STR2", "VDD", "VDD"),
    # M12/M13 pull TIP/TIN to VSS once STR2 rises, bypassing the input pair and tail (Section II.B.b of
    # the paper, and Comparator design, "Assist pair")
    Connection("M12", NFET, "TIP", "STR2", "VSS", "VSS"),
    Connection("M13", NFET, "TIN", "STR2", "VSS", "VSS"),
)

CELLS = {"comparator": (COMPARATOR_PORTS, COMPARATOR)}
