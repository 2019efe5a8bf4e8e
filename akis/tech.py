"""SG13G2 layers and the rule values that the AKIS generators draw to."""

GRID = 0.005  # um

# LAYERS (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}

# RULES (um), named as in the SG13G2 layout rules
RULES = {
    # active and gate
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Gat.a3": 0.45,   # hv nmos channel length
    "Gat.a4": 0.40,   # hv pmos channel length
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly end cap over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "hv.wmin": 0.30,  # hv device width per finger (model range)
    "hv.wmax": 10.0,
    "hv.lmax": 10.0,
    # thick gate oxide
    "TGO.a": 0.27,    # ThickGateOx enclosure of Activ
    "TGO.b": 0.27,    # ThickGateOx space to Activ
    "TGO.c": 0.34,    # ThickGateOx enclosure of GatPoly over Activ
    "TGO.f": 0.86,    # ThickGateOx width
    # wells and implants
    "NW.a": 0.62,     # NWell width
    "NW.c1": 0.62,    # NWell enclosure of P+Activ in ThickGateOx
    "NW.d1": 0.62,    # NWell space to N+Activ in ThickGateOx
    "NW.e": 0.24,     # NWell enclosure of NWell tie
    "NW.f": 0.24,     # NWell space to substrate tie
    "pSD.c": 0.18,    # pSD enclosure of P+Activ
    "pSD.d": 0.18,    # pSD space to N+Activ
    # contacts
    "Cnt.a": 0.16,    # Cont size
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    # metals and vias
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,    # Metal1 end enclosure of Cont
    "M1.e": 0.22,     # Metal1 space beside a wide line
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,    # Metal1 end enclosure of Via1
    "Mx.a": 0.20,     # Metal2 to Metal5 width
    "Mx.b": 0.21,
    "Mx.e": 0.24,     # Metal2 to Metal5 space beside a wide line
    "Vx.a": 0.19,     # Via2 to Via4
    "Vx.b": 0.22,
    "Vx.c1": 0.05,    # metal end enclosure of Via2 to Via4
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,    # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    # rppd
    "Rppd.a": 0.50,   # body width
    "Rppd.e": 0.50,   # body length
    "Sal.c": 0.20,    # SalBlock enclosure of the body
    "Sal.e": 0.20,    # SalBlock space to Cont
    "Rppd.b": 0.18,   # pSD enclosure of GatPoly
    "EXTB.c": 0.31,   # EXTBlock enclosure of the resistor
    # cap_cmim
    "MIM.a": 1.14,    # MIM width
    "MIM.b": 0.60,    # MIM space
    "MIM.c": 0.60,    # Metal5 enclosure of MIM
    "MIM.d": 0.36,    # MIM enclosure of Vmim
    "MIM.f": 1.30,    # MIM area per device, um2
    "Vmim.a": 0.42,
    "Vmim.b": 0.84,   # Vmim pitch gap as the kit draws it
}

# MODELS
CMIM_AREA = 1.5e-15   # F/um2, typical
CMIM_PERIM = 40e-18   # F/um, typical
RPPD_SHEET = 260.0    # ohm/square, typical
RPPD_HEADS = 70e-6    # ohm m, both heads of one rppd together, divided by w
RPPD_GROW = 6e-9      # m, width bias of the rppd model
RPPD_TC1 = 170e-6     # 1/K about 27 C
RPPD_TC2 = 0.4e-6     # 1/K2
