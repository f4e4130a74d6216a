# ============================================================================
# tech.py  SG13G2 layers and layout rules used by Welt
# ============================================================================

DBU_UM  = 0.001
GRID_NM = 5

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}

PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# ----------------------------------------------------------------------------
# Rules in nm (SG13G2 Layout Rules, rule name in the comment)
# ----------------------------------------------------------------------------

CONT_SIZE          = 160   # Cnt.a
CONT_SPACE         = 180   # Cnt.b
ACTIV_OVER_CONT    = 70    # Cnt.c
POLY_OVER_CONT     = 70    # Cnt.d
POLY_CONT_TO_ACTIV = 140   # Cnt.e
CONT_TO_GATE       = 110   # Cnt.f
M1_ENDCAP_CONT     = 50    # M1.c1
ACTIV_MIN_WIDTH    = 150   # Act.a
SD_EXTENSION       = 230   # Act.c
GATE_ENDCAP        = 180   # Gat.c
POLY_SPACE         = 180   # Gat.b
POLY_TO_ACTIV      = 70    # Gat.d
M1_MIN_WIDTH       = 160   # M1.a
M1_SPACE           = 180   # M1.b
M1_WIDE_SPACE      = 220   # M1.e
MN_MIN_WIDTH       = 200   # Mn.a
MN_SPACE           = 210   # Mn.b
MN_WIDE_SPACE      = 240   # Mn.e
PSD_OVER_ACTIV_NW  = 180   # pSD.c
PSD_OVER_ACTIV_PW  = 30    # pSD.c1
PSD_TO_NACTIV_NW   = 30    # pSD.d1
PSD_OVER_HV_GATE   = 400   # pSD.i1
PSD_TO_HV_NGATE    = 400   # pSD.j1
PSD_MIN_WIDTH      = 310   # pSD.a
TGO_OVER_ACTIV     = 270   # TGO.a
TGO_TO_ACTIV       = 270   # TGO.b
TGO_OVER_GATE      = 340   # TGO.c
NW_OVER_PACTIV_HV  = 620   # NW.c1
NW_OVER_NTIE       = 240   # NW.e
NW_TO_PTIE         = 240   # NW.f
NW_TO_NACTIV_HV    = 620   # NW.d1

VIA_SIZE = {"Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190, "TopVia1": 420}

# plain spacing, and the spacing inside an array of more than 3 x 3 cuts
VIA_SPACE       = {"Via1": 220, "Via2": 220, "Via3": 220, "Via4": 220, "TopVia1": 420}
VIA_ARRAY_SPACE = {"Via1": 290, "Via2": 290, "Via3": 290, "Via4": 290, "TopVia1": 420}

# enclosure of a cut by the metal below and above; the endcap value is used
# on every side, so a cut may sit at any corner of its metal
VIA_BELOW_ENCLOSURE = {"Via1": 50, "Via2": 50, "Via3": 50, "Via4": 50, "TopVia1": 100}
VIA_ABOVE_ENCLOSURE = {"Via1": 50, "Via2": 50, "Via3": 50, "Via4": 50, "TopVia1": 420}

METAL_MIN_WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200,
                   "Metal5": 200, "TopMetal1": 1640}

# ----------------------------------------------------------------------------
# MOS devices drawn by Welt
# ----------------------------------------------------------------------------

# minimum drawn gate length (Gat.a3, Gat.a4) and finger width (Act.a)
DEVICES = {
    "sg13_hv_pmos": {"polarity": "p", "thick": True, "l_min": 400, "w_min": 300},
    "sg13_hv_nmos": {"polarity": "n", "thick": True, "l_min": 450, "w_min": 300},
}
