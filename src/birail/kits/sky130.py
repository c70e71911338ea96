"""SKY130 kit."""
from .base import Kit, Supply

# Layers as GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "metal1": (68, 20),
    "metal1_label": (68, 5),
    "metal1_pin": (68, 16),
    "via1": (68, 44),
    "metal2": (69, 20),
    "metal2_label": (69, 5),
    "metal2_pin": (69, 16),
    "via2": (69, 44),
    "metal3": (70, 20),
    "metal3_label": (70, 5),
    "metal3_pin": (70, 16),
    "boundary": (235, 4),
}

# Periphery rules in um
RULES = {
    "diff_width": 0.15,
    "diff_space": 0.27,
    "tap_height": 0.41,
    "diff_space_tap": 0.27,
    "nwell_width": 0.84,
    "nwell_space": 1.27,
    "nwell_enclose_pdiff": 0.18,
    "nwell_enclose_ntap": 0.18,
    "nwell_space_ndiff": 0.34,
    "nwell_space_ptap": 0.13,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_space_diff": 0.075,
    "poly_extend_diff": 0.13,
    "diff_extend_poly": 0.25,
    "licon_size": 0.17,
    "licon_space": 0.17,
    "diff_enclose_licon": 0.04,
    "diff_enclose_licon_end": 0.06,
    "tap_enclose_licon": 0.12,
    "poly_enclose_licon": 0.05,
    "poly_enclose_licon_end": 0.08,
    "licon_space_gate": 0.055,
    "poly_licon_space_diff": 0.19,
    "npc_enclose_licon": 0.1,
    "poly_pad_space_diff": 0.14,
    "implant_enclose_diff": 0.125,
    "implant_width": 0.38,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_enclose_licon_end": 0.08,
    "li_area": 0.0561,
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "metal1_width": 0.14,
    "metal1_space": 0.14,
    "metal1_enclose_mcon": 0.03,
    "metal1_enclose_mcon_end": 0.06,
    "metal1_area": 0.083,
    "via1_size": 0.15,
    "via1_space": 0.17,
    "metal1_enclose_via1": 0.055,
    "metal1_enclose_via1_end": 0.085,
    "metal2_width": 0.14,
    "metal2_space": 0.14,
    "metal2_enclose_via1": 0.055,
    "metal2_enclose_via1_end": 0.085,
    "metal2_area": 0.0676,
}



def hdl21_mos(kind, width, length):
    import sky130_hdl21 as pdk

    device = {"nmos": pdk.primitives.NMOS_1p8V_STD, "pmos": pdk.primitives.PMOS_1p8V_STD}[kind]
    return device(pdk.Sky130MosParams(w=width, l=length))


KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    vcc=Supply(1.62, 1.8, 1.98),
    spice_unit="um",
    models="sky130A/libs.tech/combined/sky130.lib.spice",
    model_section="{process}",
    layers=LAYERS,
    rules=RULES,
    minimum_width={"nmos": 0.42, "pmos": 0.42},
    minimum_length={"nmos": 0.15, "pmos": 0.15},
    hdl21_mos=hdl21_mos,
)
