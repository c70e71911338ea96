"""SG13G2 kit."""
from .base import Kit, Margin, Supply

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
    # Activ
    "diff_width": 0.15,
    "diff_space": 0.21,
    "diff_extend_poly": 0.23,
    "diff_area": 0.122,
    "tap_height": 0.36,
    "diff_space_tap": 0.25,
    # NWell
    "nwell_width": 0.62,
    "nwell_space": 0.62,
    "nwell_space_other_net": 1.80,
    "nwell_enclose_pdiff": 0.31,
    "nwell_space_ndiff": 0.31,
    "nwell_enclose_ntap": 0.24,
    "nwell_space_ptap": 0.24,
    # GatPoly
    "poly_width": 0.13,
    "poly_space": 0.18,
    "poly_extend_diff": 0.18,
    "poly_space_diff": 0.07,
    "poly_area": 0.09,
    # pSD
    "implant_width": 0.31,
    "implant_space": 0.31,
    "implant_enclose_diff": 0.18,
    "implant_enclose_ptap": 0.03,
    "implant_space_ndiff": 0.18,
    "implant_space_ntap": 0.03,
    "implant_enclose_gate": 0.30,
    "implant_space_gate": 0.30,
    "implant_area": 0.25,
    # Cont
    "cont_size": 0.16,
    "cont_space": 0.18,
    "diff_enclose_cont": 0.07,
    "poly_enclose_cont": 0.07,
    "poly_cont_space_diff": 0.14,
    "poly_pad_space_diff": 0.07,
    "poly_pad_space_pdiff": 0.07,
    "cont_space_gate": 0.11,
    "implant_space_cont": 0.09,
    "implant_enclose_cont": 0.09,
    # Metal1
    "metal1_width": 0.16,
    "metal1_space": 0.18,
    "metal1_enclose_cont": 0.0,
    "metal1_enclose_cont_end": 0.05,
    "metal1_area": 0.09,
    # Via1 and Metal2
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

# Decks that hold the rules, under PDK_ROOT
# The kit's main KLayout deck reads its values from the JSON table. The
# maximal deck also states the rules that the table leaves out.
RULE_DECKS = {
    "table": "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "maximal": "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
}

# Deck rule behind each value
RULE_SOURCES = {
    "diff_width": "Act.a",
    "diff_space": "Act.b",
    "diff_extend_poly": "Act.c",
    "diff_area": "Act.d",
    "tap_height": Margin("one contact in its Activ by Cnt.a and Cnt.c, with half of Cnt.b and M1.b "
                         "at the cell's edge for mirrored rows"),
    "diff_space_tap": Margin("0.04 um over Act.b between a device's Activ and its tap's, so that the "
                             "pSD edge between them can meet pSD.d and pSD.d1"),
    "nwell_width": "NW.a",
    "nwell_space": "NW.b",
    "nwell_space_other_net": "NW.b1",
    "nwell_enclose_pdiff": "NW.c",
    "nwell_space_ndiff": "NW.d",
    "nwell_enclose_ntap": "NW.e",
    "nwell_space_ptap": "NW.f",
    "poly_width": "Gat.a",
    "poly_space": "Gat.b",
    "poly_extend_diff": "Gat.c",
    "poly_space_diff": "Gat.d",
    "poly_area": "Gat.e",
    "implant_width": "pSD.a",
    "implant_space": "pSD.b",
    "implant_enclose_diff": "pSD.c",
    "implant_enclose_ptap": "pSD.c1",
    "implant_space_ndiff": "pSD.d",
    "implant_space_ntap": "pSD.d1",
    "implant_enclose_gate": "pSD.i",
    "implant_space_gate": "pSD.j",
    "implant_area": "pSD.k",
    "cont_size": "Cnt.a",
    "cont_space": "Cnt.b",
    "diff_enclose_cont": "Cnt.c",
    "poly_enclose_cont": "Cnt.d",
    "poly_cont_space_diff": "Cnt.e",
    "poly_pad_space_diff": "Cnt.e - Cnt.d",
    "poly_pad_space_pdiff": "Cnt.e - Cnt.d",
    "cont_space_gate": "Cnt.f",
    "implant_space_cont": "Cnt.g1",
    "implant_enclose_cont": "Cnt.g2",
    "metal1_width": "M1.a",
    "metal1_space": "M1.b",
    "metal1_enclose_cont": "M1.c",
    "metal1_enclose_cont_end": "M1.c1",
    "metal1_area": "M1.d",
    "via1_size": "V1.a",
    "via1_space": "V1.b",
    "metal1_enclose_via1": "V1.c",
    "metal1_enclose_via1_end": "V1.c1",
    "metal2_width": "Mn.a",
    "metal2_space": "Mn.b",
    "metal2_enclose_via1": "Mn.c",
    "metal2_enclose_via1_end": "maximal:M2.c1",
    "metal2_area": "Mn.d",
}

# Transistor PCells and where the kit keeps them, under PDK_ROOT
PCELL_LIBRARY = "SG13_dev"
PCELL_PATHS = (
    "ihp-sg13g2/libs.tech/klayout/python",
    "ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python",
)


def hdl21_mos(kind, width, length, low_threshold=False):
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
    models="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    model_section="mos_{process}",
    osdi="ihp-sg13g2/libs.tech/ngspice/osdi",
    layers=LAYERS,
    rules=RULES,
    rule_decks=RULE_DECKS,
    rule_sources=RULE_SOURCES,
    minimum_width={"nmos": 0.15, "pmos": 0.15},
    minimum_length={"nmos": 0.13, "pmos": 0.13},
    hdl21_mos=hdl21_mos,
)
