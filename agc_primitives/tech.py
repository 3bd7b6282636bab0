"""SKY130 layers and the drawing rules the tiler keeps, in nm."""

GRID = 5

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "prbndry": (235, 4),
}

# contacts and vias, square cuts
LICON = 170
LICON_SPACE = 170
MCON = 170
MCON_SPACE = 190
VIA1 = 150
VIA1_SPACE = 170
VIA2 = 200
VIA2_SPACE = 200
VIA3 = 200
VIA3_SPACE = 200

# enclosures
DIFF_LICON = 60
TAP_LICON = 120
POLY_LICON = 90
NPC_LICON = 100
LI_LICON = 80
MET1_MCON = 30
MET1_MCON_END = 60
MET1_VIA1 = 55
MET1_VIA1_END = 85
MET2_VIA1 = 55
MET2_VIA1_END = 85
MET2_VIA2 = 50
MET2_VIA2_END = 85
MET3_VIA2 = 65
IMPLANT_DIFF = 125
NWELL_DIFF = 180
LVTN_GATE = 180

# spacings and widths
LICON_GATE = 55
PCON_DIFF = 190
POLY_ENDCAP = 130
DIFF_SPACE = 270
MET1_SPACE = 140
MET2_SPACE = 140
MET3_SPACE = 300
LI_SPACE = 170
LI_WIDTH = 170
NWELL_WIDTH = 840
