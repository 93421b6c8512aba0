# SG13G2 layers and rules

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
PR_BOUNDARY = (189, 4)

# Port labels sit on the metal itself, datatype 25
LABEL_DATATYPE = 25
PIN_DATATYPE = 2

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
METAL_LAYER = {
    "Metal1": METAL1,
    "Metal2": METAL2,
    "Metal3": METAL3,
    "Metal4": METAL4,
    "Metal5": METAL5,
    "TopMetal1": TOPMETAL1,
}
# Cut between a metal and the one above it
VIA_ABOVE = {
    "Metal1": VIA1,
    "Metal2": VIA2,
    "Metal3": VIA3,
    "Metal4": VIA4,
    "Metal5": TOPVIA1,
}

GRID = 0.005

# Widths, spaces and enclosures in um, from the kit's layout rules
RULES = {
    "Act.a": 0.15,      # Activ width
    "Act.b": 0.21,      # Activ space
    "Gat.a": 0.13,      # GatPoly width
    "Gat.b": 0.18,      # GatPoly space
    "Gat.c": 0.18,      # GatPoly extension over Activ
    "Gat.d": 0.07,      # GatPoly space to Activ
    "Cnt.a": 0.16,      # Cont size
    "Cnt.b": 0.18,      # Cont space
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "Cnt.d": 0.07,      # GatPoly enclosure of Cont
    "Cnt.e": 0.14,      # Cont on GatPoly space to Activ
    "pSD.c1": 0.03,     # pSD enclosure of pActiv
    "NW.c": 0.31,       # NWell enclosure of pActiv
    "NW.d": 0.31,       # NWell space to nActiv
    "NW.e": 0.24,       # NWell enclosure of nActiv tie
    "NW.f": 0.24,       # NWell space to pActiv tie
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,      # Metal1 end enclosure of Cont
    "M1.d": 0.09,       # Metal1 area, um2
    "M1.e": 0.22,       # Metal1 space next to a line wider than 0.3 um
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "Mn.a": 0.2,
    "Mn.b": 0.21,
    "Mn.d": 0.144,      # Metal2 to Metal5 area, um2
    "Mn.e": 0.24,       # space next to a line wider than 0.39 um
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.1,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
}
