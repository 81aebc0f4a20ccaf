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

ROUTING_LAYERS = ["Metal1", "Metal2", "Metal3"]
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}


def layer(layout: db.Layout, name: str) -> int:
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value: float) -> int:
    return int(round(value / DBU))
