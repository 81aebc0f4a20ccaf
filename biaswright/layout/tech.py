"""IHP SG13G2 layers and layout rules."""

import klayout.db as db

DBU = 0.001

# layer: (number, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "PolyRes": (128, 0),
}

# Rules in um, from the kit's layout rules
GRID = 0.005
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.07
CONT_GATPOLY_ENCLOSURE = 0.07
CONT_TO_GATE = 0.11
GATPOLY_WIDTH = 0.13
GATPOLY_SPACE = 0.18
GATPOLY_EXTENSION = 0.18
GATPOLY_TO_ACTIV = 0.07
ACTIV_WIDTH = 0.15
ACTIV_SPACE = 0.21
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_AREA = 0.09
METAL1_CONT_ENCLOSURE = 0.05
METAL_WIDTH = 0.2
METAL_SPACE = 0.21
METAL_AREA = 0.144
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05
NWELL_WIDTH = 0.62
NWELL_SPACE = 0.62
NWELL_ACTIV_ENCLOSURE = 0.31
NWELL_TO_NACTIV = 0.31
SD_ACTIV_ENCLOSURE = 0.18
PSD_SPACE = 0.31
PSD_GATE_ENCLOSURE = 0.30
NWELL_TIE_ENCLOSURE = 0.24

# MIM, rppd and upper-metal rules in um
MIM_MIN_SIDE = 1.14
MIM_MAX_AREA = 5625.0
MIM_METAL5_ENCLOSURE = 0.6
METAL5_WIDE_SPACE = 0.6
RPPD_MIN_WIDTH = 0.5
RPPD_MIN_LENGTH = 0.5

# cut: size, enclosure below, enclosure above, least pad below, least pad above
CUT_RULES = {
    "Via1": (0.19, 0.05, 0.05, 0.30, 0.39),
    "Via2": (0.19, 0.05, 0.05, 0.39, 0.39),
    "Via3": (0.19, 0.05, 0.05, 0.39, 0.39),
    "Via4": (0.19, 0.05, 0.05, 0.39, 0.39),
    "TopVia1": (0.42, 0.10, 0.42, 0.62, 1.64),
    "TopVia2": (0.90, 0.50, 0.50, 1.90, 2.00),
}

ROUTING_LAYERS = ["Metal1", "Metal2", "Metal3"]
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}


def layer(layout: db.Layout, name: str) -> int:
    if name not in LAYERS:
        raise ValueError(f"layer {name!r} is not known")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value: float) -> int:
    return int(round(value / DBU))
