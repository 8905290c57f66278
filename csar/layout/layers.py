# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)

# NET LABELS
# Labels go on datatype 25 of their metal, where both KLayout's LVS deck and
# Magic's CIF input read them (Metal1 labels are 8/25).
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
METAL3_TEXT = (30, 25)
METAL4_TEXT = (50, 25)
METAL5_TEXT = (67, 25)
TEXT_OF = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT,
           METAL4: METAL4_TEXT, METAL5: METAL5_TEXT}
LABEL_LAYERS = set(TEXT_OF.values())

GRID = 5  # nm

# DESIGN RULES (nm)
# Values are from the SG13G2 Layout Rules. Every drawn coordinate is on GRID.
CNT = 160             # Cnt.a contact size
CNT_SP = 180          # Cnt.b
ACT_CNT = 70          # Cnt.c Activ enclosure of Cont
POLY_CNT = 70         # Cnt.d GatPoly enclosure of Cont
CNT_POLY_ACT = 140    # Cnt.e Cont on GatPoly to Activ
CNT_ACT_POLY = 110    # Cnt.f Cont on Activ to GatPoly
ACT_W = 150           # Act.a
ACT_SP = 210          # Act.b
GAT_MIN_L = 130       # Gat.a
GAT_SP = 180          # Gat.b
GAT_EXT = 180         # Gat.c end cap over Activ
GAT_ACT = 70          # Gat.d GatPoly to Activ
M1_W = 160            # M1.a
M1_SP = 180           # M1.b
M1_WIDE = 300         # M1.e, wider lines need M1_SP_WIDE
M1_SP_WIDE = 220
M1_END = 50           # M1.c1 / V1.c1 endcap
MN_W = 200            # Mn.a
MN_SP = 210           # Mn.b
MN_END = 50           # Mn.c1 endcap over a via
VIA = 190             # V1.a, Vn.a
VIA_SP = 220          # V1.b
V1_M1_ENC = 10        # V1.c
VN_ENC = 5            # Mn.c
PSD_ENC_P_NW = 180    # pSD.c
PSD_ENC_P_PW = 30     # pSD.c1
PSD_GATE = 300        # pSD.i enclosure of a PFET gate, pSD.j space to an NFET gate
PSD_W = 310           # pSD.a
NW_ENC_P = 310        # NW.c
NW_SP_N = 310         # NW.d
NW_ENC_NTIE = 240     # NW.e
NW_SP_PTIE = 240      # NW.f
LU_DIST = 20000       # LU.a / LU.b

# THICK OXIDE, MIM AND TOP METAL
THICKGATEOX = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TEXT_OF[TOPMETAL1] = TOPMETAL1_TEXT
LABEL_LAYERS.add(TOPMETAL1_TEXT)
