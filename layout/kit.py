"""SKY130 layers, rules and extraction resistances for the layout scripts."""

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# rules, um
NWELL_SPACE = 1.27
NWELL_ENCLOSURE = 0.18
TAP_WIDTH = 0.41

# Sheet resistance in ohm a square and cut resistance in ohm a cut, as Magic's sky130A
# technology description gives them in its extraction section (there in milliohm).
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT = {"licon_pdiff": 585.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}


def snap(value):
    return round(round(value / GRID) * GRID, 3)
