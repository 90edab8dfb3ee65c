# Layout of the comparator

`luslatch.layout.comparator.build(point, gds_path)` writes `build/gds/comparator.gds` from the design point.
`floorplan(point)` gives the same width, height and area without writing a file.
Top cell `comparator`; units um; dbu 0.001 um; every vertex on the 5 nm grid.
The code is in `luslatch/layout/`: `rules.py` (layers, rules), `mos.py` (MOS rows), `comparator.py` (placement, wiring, rings, ports).
The wiring follows the layout's own connection table (`UPPER` in `comparator.py`), not `luslatch/topology.py`.

## Figures (designs/comparator.toml, as of this page)

| figure | value | condition |
|---|---|---|
| bounding box | 17.125 um x 19.62 um | rings, dummies and implants included |
| area | 336.0 um2 | bound 600 um2 |
| wiring capacitance | 66.3 fF | signoff pex, parasitics "c" |
| C(TIP) - C(TIN) | 0.01 % of 11.73 fF | extracted wiring, all couplings summed |
| C(QP) - C(QN) | 0.03 % of 6.86 fF | extracted wiring |
| C(INP) - C(INN) | 0.35 % of 5.06 fF | extracted wiring |
| largest unequal coupling pair | INP-TIP 0.438 fF, INN-TIN 0.416 fF | extracted wiring |

## Layers

| layer | GDS | use |
|---|---|---|
| diff | 65/20 | source, channel and drain of each row |
| tap | 65/44 | p+ ring (VSS) and n+ ring (VDD) |
| nwell | 64/20 | one well under the PMOS column and its n+ ring |
| poly | 66/20 | gates, gate pads |
| licon | 66/44 | diffusion, tap and poly contacts |
| npc | 95/20 | one rectangle over each row's poly contacts |
| nsdm | 93/44 | NMOS area inside the p+ ring; the n+ ring |
| psdm | 94/20 | the p+ ring; PMOS area inside the n+ ring |
| li1 | 67/20 | source/drain strips, gate-pad segments, dummy ties, rings |
| mcon | 67/44 | li1 to met1 |
| met1 | 68/20 | source/drain straps, gate pads, vertical lanes, rings |
| via | 68/44 | met1 to met2 |
| met2 | 69/20 | horizontal buses |
| met1 label/pin | 68/5, 68/16 | VDD, VSS on the rings |
| met2 label/pin | 69/5, 69/16 | INP INN STR1 STR2 CALP CALN QP QN on their buses |

## Rules that set each pitch

| pitch | value | set by |
|---|---|---|
| finger pitch | L + 0.28 um | licon.11 (0.055 um contact to gate) twice, licon.1 (0.17 um) |
| row end | 0.29 um of diffusion past the last gate | licon.11 + licon.1 + licon.5 (0.06 um), over poly.7 (0.25 um) |
| contacts in a source/drain | 0.34 um pitch, 0.06 um inside diffusion | licon.1, licon.2, licon.5 |
| first gate level | licon 0.25 um above diffusion | licon.14 (0.19 um), clear of the implant edge |
| gate level pitch | 0.47 um | poly.2 (0.21 um) across the diagonal of pads of neighbouring fingers |
| gate pad | 0.27 um x 0.33 um | licon.8 (0.05 um), licon.8a (0.08 um) |
| gate li segment | at least 0.35 um long | li.6 (0.0561 um2) |
| met1 strap and pad width | 0.26 um | via.4a (0.055 um each side of the via) |
| met1 strap end | 0.04 um past diffusion at most | m1.2 (0.14 um) to the gate pads above |
| met2 track pitch | 0.40 um | m2.4 (0.26 um wide), m2.2 (0.14 um) |
| met1 lane pitch | 0.40 um | via.4a, m1.2 |
| via end | 0.085 um of metal past the via | via.5a, m2.5 |
| ring tap | 0.29 um wide | licon.1 with 0.06 um each side; 0.12 um at the ends (licon.7) |
| implant | 0.125 um past diffusion and tap | nsd.5a, psd.5a; nsdm and psdm abut, never overlap |
| n-well | 0.18 um past the n+ ring tap | difftap.10 |
| rows to ring | 0.8 um | difftap.3 with room for gate pads and straps |

## Placement

| part | drawn |
|---|---|
| mirror axis | horizontal, y = 0; the lower half is the upper half mirrored with TIP/TIN, QP/QN, INP/INN, CALP/CALN swapped |
| input pair | row above the axis: dummy M1 M2 M2 M1 dummy (TIP A TAIL B TIN B TAIL A TIP); row below: dummy M2 M1 M1 M2 dummy |
| input pair, other nf | nf/2 fingers of each per row, pattern ABBAABBA...; an odd nf draws nf fingers of half width per row |
| M1c, M2c | nf odd (now nf = 1): M1c above the axis, M2c below, mirror pair with a dummy at each end; nf even: common centroid as the input pair |
| dummies | end fingers; gate, drain and source tied in li1 to the outer diffusion (TIP, TIN or TAIL) |
| M5 | half its fingers each side of the axis (one 2 um finger each now) |
| latch NMOS | M6 above the axis, M7 below; M12 above, M13 below |
| PMOS | one n-well: M10 M8 next to the axis (QN STR2 VDD QP QN QP VDD), M3 further out; M11 M9 and M4 mirrored below |
| columns, left to right | input rows; lanes; M5; latch NMOS; lanes; p+ ring side; n+ ring and PMOS |
| guard rings | p+ tap ring (psdm) around the NMOS, VSS; n+ tap ring (nsdm) in the n-well around the PMOS, VDD; each with li1 and a closed met1 ring |
| supplies | VSS buses end on the p+ ring's left side, VDD buses on the n+ ring's right side, each through a via |

## Wiring

| part | drawn |
|---|---|
| source/drain | one licon column, li1 strip and met1 strap per region; the strap runs towards the axis to its net's met2 bus |
| gates | poly runs away from the axis to a pad on its gate level; one li1 segment per net and level; one met1 pad per segment up to its met2 bus |
| channels | between rows: the gate buses of the inner row, then the source/drain buses of the outer row; tracks by left-edge interval packing |
| lanes | met1 verticals in the gaps between columns join one net's buses of different channels; lanes of shared nets (TAIL, STR1, STR2) reach the axis and meet their mirror |
| crossings | each differential net crosses the axis once on its own met1 lane (INP TIP TIN INN in one gap, QN QP in the other), nested so the swap reverses their order |
| crossing neighbours | each nested group sits between two lanes of one shared net (TAIL; STR1) |

## LVS facts found

| fact | seen |
|---|---|
| nf | signoff reads W of the schematic as the total width and ignores nf; Magic extracts one device per finger; parallel fingers merge by summing W |
| shorted dummy | signoff drops a device only when drain, gate and source are on one net; a dummy with its gate on VSS is kept and fails LVS (12 NMOS against 9) |
| bodies | NMOS bodies reach VSS through the p+ ring, PMOS bodies VDD through the n+ ring |

## Not done yet

| item | state |
|---|---|
| M1c/M2c common centroid at nf = 1 | a mirror pair: their centroids lie 2 rows apart in y |
| crossings | the six crossing lanes are the only parts off the mirror; INP-TIP and INN-TIN couplings differ by 0.02 fF |
| router | channel router with fixed lane gaps; no rip-up, no met3 |
| odd nf of M5 | drawn as nf fingers of half width each side; fails with a message when that width is under 0.42 um |
| LEF, xschem symbol, Verilog model | not built |
| own checks (centroid, guard ring) and the planted faults | not built (luslatch/checks/) |
| density, antennas | not checked by signoff for this cell |
