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

# Rules in um, named after the KLayout deck's rules in the comments
RULES = {
    # Activ
    "diff_width": 0.15,  # Act.a
    "diff_space": 0.21,  # Act.b
    "diff_extend_poly": 0.23,  # Act.c
    "diff_area": 0.122,  # Act.d
    # One contact in its Activ; taps are Activ too, so Act.b spaces them
    "tap_height": 0.36,  # Cnt.a and Cnt.c, with half of Cnt.b and M1.b at the edge for mirrored rows
    "diff_space_tap": 0.25,  # Act.b, with pSD.d and pSD.d1
    # NWell
    "nwell_width": 0.62,  # NW.a
    "nwell_space": 0.62,  # NW.b, same net
    "nwell_space_other_net": 1.80,  # NW.b1
    "nwell_enclose_pdiff": 0.31,  # NW.c
    "nwell_space_ndiff": 0.31,  # NW.d
    "nwell_enclose_ntap": 0.24,  # NW.e
    "nwell_space_ptap": 0.24,  # NW.f
    # GatPoly
    "poly_width": 0.13,  # Gat.a
    "poly_space": 0.18,  # Gat.b
    "poly_extend_diff": 0.18,  # Gat.c
    "poly_space_diff": 0.07,  # Gat.d
    "poly_area": 0.09,  # Gat.e
    # pSD
    "implant_width": 0.31,  # pSD.a
    "implant_space": 0.31,  # pSD.b
    "implant_enclose_diff": 0.18,  # pSD.c, P+Activ in NWell
    "implant_enclose_ptap": 0.03,  # pSD.c1, P+Activ in PWell
    "implant_space_ndiff": 0.18,  # pSD.d, N+Activ in PWell
    "implant_space_ntap": 0.03,  # pSD.d1, N+Activ in NWell
    "implant_enclose_gate": 0.30,  # pSD.i
    "implant_space_gate": 0.30,  # pSD.j
    "implant_area": 0.25,  # pSD.k
    # Cont
    "cont_size": 0.16,  # Cnt.a
    "cont_space": 0.18,  # Cnt.b
    "diff_enclose_cont": 0.07,  # Cnt.c
    "poly_enclose_cont": 0.07,  # Cnt.d
    "poly_cont_space_diff": 0.14,  # Cnt.e
    "poly_pad_space_diff": 0.07,  # Cnt.e less Cnt.d
    "cont_space_gate": 0.11,  # Cnt.f
    "implant_space_cont": 0.09,  # Cnt.g1
    "implant_enclose_cont": 0.09,  # Cnt.g2
    # Metal1
    "metal1_width": 0.16,  # M1.a
    "metal1_space": 0.18,  # M1.b
    "metal1_enclose_cont": 0.0,  # M1.c
    "metal1_enclose_cont_end": 0.05,  # M1.c1
    "metal1_area": 0.09,  # M1.d
    # Via1 and Metal2
    "via1_size": 0.19,  # V1.a
    "via1_space": 0.22,  # V1.b
    "metal1_enclose_via1": 0.01,  # V1.c
    "metal1_enclose_via1_end": 0.05,  # V1.c1
    "metal2_width": 0.20,  # M2.a
    "metal2_space": 0.21,  # M2.b
    "metal2_enclose_via1": 0.005,  # M2.c
    "metal2_enclose_via1_end": 0.05,  # M2.c1
    "metal2_area": 0.144,  # M2.d
}

# Transistor PCells and where the kit keeps them, under PDK_ROOT
PCELL_LIBRARY = "SG13_dev"
PCELL_PATHS = (
    "ihp-sg13g2/libs.tech/klayout/python",
    "ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python",
)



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
    models="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    model_section="mos_{process}",
    osdi="ihp-sg13g2/libs.tech/ngspice/osdi",
    layers=LAYERS,
    rules=RULES,
    minimum_width={"nmos": 0.15, "pmos": 0.15},
    minimum_length={"nmos": 0.13, "pmos": 0.13},
    hdl21_mos=hdl21_mos,
)
