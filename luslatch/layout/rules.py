"""The kit's layer map and the drawn rules the generator keeps, in nm (dbu 0.001 um).

Layer numbers come from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map; rule names are the
kit's (sky130A_mr.drc and Magic's sky130A.tech).
"""

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

GRID = 5                      # x.1b: every vertex on 5 nm

CONTACT = 170                 # licon.1, ct.1: licon and mcon squares
LICON_SPACE = 170             # licon.2
MCON_SPACE = 190              # ct.2
LICON_TO_GATE = 55            # licon.11: diffusion contact to gate
DIFF_OVER_LICON = 60          # licon.5a/5c: 0.04 um, 0.06 um on one pair of sides; 0.06 kept all round
SD_WIDTH = LICON_TO_GATE * 2 + CONTACT          # 280: contacted diffusion between two gates
END_WIDTH = 290               # 0.055 + 0.17 + 0.06 rounded up; also poly.7 (0.25 um diff past gate)
ENDCAP = 130                  # poly.8: poly past diffusion
POLY_SPACE = 210              # poly.2
POLY_OVER_LICON = 50          # licon.8
POLY_OVER_LICON_END = 80      # licon.8a: on one pair of sides
GATE_LICON_TO_DIFF = 250      # licon.14 is 0.19 um; 0.25 um also clears the implant edge (0.125 um)
NPC_OVER_LICON = 100          # licon.15
LEVEL_PITCH = 470             # pad of the next gate level: poly.2 across the diagonal of two pads
LI_OVER_LICON_END = 80        # li.5
LI_MIN_LENGTH = 350           # li.6: 0.0561 um2 at 0.17 um width
LI_SPACE = 170                # li.3
MET1_WIDTH = 260              # via.4a: 0.055 um each side of a 0.15 um via
MET1_OVER_MCON_END = 60       # m1.5
VIA_SIZE = 150                # via.1a
VIA_END = 85                  # via.5a, m2.5: enclosure on one pair of sides
MET2_WIDTH = 260              # m2.4: 0.055 um each side of the via
METAL_SPACE = 140             # m1.2, m2.2
TRACK_PITCH = MET2_WIDTH + METAL_SPACE       # 400
LANE_PITCH = MET1_WIDTH + METAL_SPACE        # 400
DIFF_SPACE = 270              # difftap.3
IMPLANT_OVER_DIFF = 125       # nsd.5a, psd.5a
NWELL_OVER_DIFF = 180         # difftap.8, difftap.10
IMPLANT_SPACE = 380           # nsdm.1, psdm.1
TAP_WIDTH = 290               # licon in tap with 0.06 um each side
