"""The circuits' connections: one row a device, in the order of Fig. 1(b) of the reference paper.

The netlist writer reads this table. The layout generator draws its wires by its own code, so that
LVS compares two independent descriptions of the same circuit.
"""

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

# First stage, clocked by STR1: input pair, calibration loads in triode, tail, precharge.
# Second stage, clocked by STR2: latch NMOS fed at their sources by TIP/TIN, cross-coupled PMOS,
# precharge, and the NMOS assist pair M12/M13: STR2 opens a pull-down path from TIP/TIN that bypasses
# the input pair and tail (Section II.B.b; docs/design.md).
COMPARATOR = (
    Connection("M1", NFET, "TIP", "INP", "TAIL", "VSS"),
    Connection("M2", NFET, "TIN", "INN", "TAIL", "VSS"),
    Connection("M1c", NFET, "TIP", "CALP", "TAIL", "VSS"),
    Connection("M2c", NFET, "TIN", "CALN", "TAIL", "VSS"),
    Connection("M3", PFET, "TIP", "STR1", "VDD", "VDD"),
    Connection("M4", PFET, "TIN", "STR1", "VDD", "VDD"),
    Connection("M5", NFET, "TAIL", "STR1", "VSS", "VSS"),
    Connection("M6", NFET, "QN", "QP", "TIP", "VSS"),
    Connection("M7", NFET, "QP", "QN", "TIN", "VSS"),
    Connection("M8", PFET, "QN", "QP", "VDD", "VDD"),
    Connection("M9", PFET, "QP", "QN", "VDD", "VDD"),
    Connection("M10", PFET, "QN", "STR2", "VDD", "VDD"),
    Connection("M11", PFET, "QP", "STR2", "VDD", "VDD"),
    Connection("M12", NFET, "TIP", "STR2", "VSS", "VSS"),
    Connection("M13", NFET, "TIN", "STR2", "VSS", "VSS"),
)

CELLS = {"comparator": (COMPARATOR_PORTS, COMPARATOR)}
