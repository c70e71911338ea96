"""SG13G2 kit."""
from .base import Kit, Supply

# Layers as GDS layer and datatype
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_label": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_label": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_label": (30, 25),
    "boundary": (189, 4),
}

# Rules in um
RULES = {
    "metal1_width": 0.16,
    "metal1_space": 0.18,
    "metal1_area": 0.09,
    "via1_size": 0.19,
    "via1_space": 0.22,
    "metal1_enclose_via1": 0.01,
    "metal1_enclose_via1_end": 0.05,
    "metal2_width": 0.20,
    "metal2_space": 0.21,
    "metal2_enclose_via1": 0.005,
    "metal2_enclose_via1_end": 0.05,
    "metal2_area": 0.144,
}



def hdl21_mos(kind, width, length):
    import ihp_hdl21 as pdk

    device = {"nmos": pdk.primitives.LV_NMOS, "pmos": pdk.primitives.LV_PMOS}[kind]
    return device(pdk.IhpMosParams(w=width, l=length))


KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    vcc=Supply(1.08, 1.2, 1.32),
    spice_unit="m",
    models="libs.tech/ngspice",
    layers=LAYERS,
    rules=RULES,
    minimum_width={"nmos": 0.15, "pmos": 0.15},
    minimum_length={"nmos": 0.13, "pmos": 0.13},
    hdl21_mos=hdl21_mos,
)
