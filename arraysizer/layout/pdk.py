import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU_UM = 0.001
GRID_UM = 0.005  # grid: every edge on a 5 nm grid (rule deck geometry/3_1_offgrid.drc)

# Layers: (layer, datatype), from the kit's layer map libs.tech/klayout/tech/sg13g2.map;
# the label purpose 25 is the map's NAME Metal1/PIN.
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
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL1_LABEL = (8, 25)
METAL2_LABEL = (10, 25)
METAL3_LABEL = (30, 25)
METAL4_LABEL = (50, 25)
METAL5_LABEL = (67, 25)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}
LABELS = {"Metal1": METAL1_LABEL, "Metal2": METAL2_LABEL, "Metal3": METAL3_LABEL, "Metal4": METAL4_LABEL,
          "Metal5": METAL5_LABEL}
VIAS_ABOVE = {"Metal1": VIA1, "Metal2": VIA2, "Metal3": VIA3, "Metal4": VIA4}  # the via from this metal to the next

# The rules of "SG13G2 Layout Rules" (Rev. 0.4), sections 5, 6.1.3 and 7.2, with the numbers
# that the kit's KLayout deck reads from its rule file (rule Cnt.a is key Cnt_a there). Those
# marked "maximal deck" are numbers in the kit's maximal deck, with no key in the file.
# Design rules in um: 5.5 Activ, 5.8 GatPoly, 5.14 Cont, 5.16 Metal1, 5.17 Metal(n), 5.19 Via1, 5.20 Via(n),
# 5.1 NWell, 5.10 pSD, 5.7 ThickGateOx, 6.1.3 npn13G2, 7.2 latch-up.
ACTIV_W_UM = 0.15  # Act.a: min. Activ width
ACTIV_SPACE_UM = 0.21  # Act.b: min. Activ space or notch
GATPOLY_SPACE_UM = 0.18  # Gat.b: min. GatPoly space or notch
GATPOLY_ENDCAP_UM = 0.18  # Gat.c: min. GatPoly extension over Activ (end cap)
GATPOLY_ACTIV_SPACE_UM = 0.07  # Gat.d: min. GatPoly space to Activ
NMOSHV_L_MIN_UM = 0.45  # Gat.a3: min. GatPoly width for channel length of 3.3 V NFET
PMOSHV_L_MIN_UM = 0.40  # Gat.a4: min. GatPoly width for channel length of 3.3 V PFET
CONT_UM = 0.16  # Cnt.a: min. and max. Cont width
CONT_SPACE_UM = 0.18  # Cnt.b: min. Cont space
CONT_ACTIV_ENC_UM = 0.07  # Cnt.c: min. Activ enclosure of Cont
CONT_GATPOLY_ENC_UM = 0.07  # Cnt.d: min. GatPoly enclosure of Cont
CONT_GATPOLY_ACTIV_SPACE_UM = 0.14  # Cnt.e: min. Cont on GatPoly space to Activ
CONT_PSD_ENC_UM = 0.09  # Cnt.g2: min. pSD overlap of Cont on pSD-Activ
METAL1_W_UM = 0.16  # M1.a: min. Metal1 width
METAL1_SPACE_UM = 0.18  # M1.b: min. Metal1 space or notch
METAL1_CONT_ENDCAP_UM = 0.05  # M1.c1: min. Metal1 endcap enclosure of Cont
METAL1_AREA_UM2 = 0.09  # M1.d: min. Metal1 area
METAL1_WIDE_SPACE_UM = 0.22  # M1.e: min. space where one line is wider than 0.3 um over a parallel run above 1 um
METALN_W_UM = 0.20  # Mn.a: min. Metal2..5 width
METALN_SPACE_UM = 0.21  # Mn.b: min. Metal2..5 space or notch
METALN_AREA_UM2 = 0.144  # Mn.d: min. Metal2..5 area
VIA_UM = 0.19  # V1.a and Vn.a: min. and max. Via1..4 width
VIA_SPACE_UM = 0.22  # V1.b and Vn.b: min. Via1..4 space
VIA_ARRAY_SPACE_UM = 0.29  # V1.b1 and Vn.b1: min. space in one direction in an array of more than 3 x 3 vias
VIA_ARRAY_MIN_N = 3  # V1.b1_nr and Vn.b1_nr: the array size above which V1.b1 applies
VIA_METAL_ENDCAP_UM = 0.05  # V1.c1 and Vn.c1: min. metal endcap enclosure of a via (V1.c 0.01, Vn.c 0.005 elsewhere)
NWELL_W_UM = 0.62  # NW.a: min. NWell width
NWELL_SPACE_UM = 0.62  # NW.b: min. NWell space (same net)
NWELL_TIE_ENC_UM = 0.24  # NW.e: min. NWell enclosure of an NWell tie in N+Activ not inside ThickGateOx
NWELL_PACTIV_TGO_ENC_UM = 0.62  # NW.c1: min. NWell enclosure of P+Activ inside ThickGateOx
PSD_W_UM = 0.31  # pSD.a: min. pSD width
PSD_SPACE_UM = 0.31  # pSD.b: min. pSD space or notch
PSD_PACTIV_PWELL_ENC_UM = 0.03  # pSD.c1: min. pSD enclosure of P+Activ in PWell
PSD_NACTIV_SPACE_UM = 0.18  # pSD.d: min. pSD space to unrelated N+Activ in PWell
TGO_ACTIV_SPACE_UM = 0.27  # TGO.b: min. space between ThickGateOx and Activ outside it
NPN_NACTIV_TRANS_SPACE_UM = 1.21  # npnG2.d (maximal deck): min. unrelated N+Activ or NWell space to TRANS
NPN_CONT_TRANS_SPACE_UM = 0.27  # npnG2.e (maximal deck): min. unrelated Cont space to TRANS
LATCHUP_TIE_REACH_UM = 20.0  # LU.a and LU.b: max. space from a device's Activ to a well or substrate tie
TIE_ACTIV_CONT_REACH_UM = 6.0  # LU.d and LU.d1: max. extension of a tie's Activ beyond Cont

# The rules above by their names in the kit, for a comparison with the kit's own numbers.
RULES_UM = {
    "Act.a": ACTIV_W_UM, "Act.b": ACTIV_SPACE_UM,
    "Gat.b": GATPOLY_SPACE_UM, "Gat.c": GATPOLY_ENDCAP_UM, "Gat.d": GATPOLY_ACTIV_SPACE_UM,
    "Gat.a3": NMOSHV_L_MIN_UM, "Gat.a4": PMOSHV_L_MIN_UM,
    "Cnt.a": CONT_UM, "Cnt.b": CONT_SPACE_UM, "Cnt.c": CONT_ACTIV_ENC_UM, "Cnt.d": CONT_GATPOLY_ENC_UM,
    "Cnt.e": CONT_GATPOLY_ACTIV_SPACE_UM, "Cnt.g2": CONT_PSD_ENC_UM,
    "M1.a": METAL1_W_UM, "M1.b": METAL1_SPACE_UM, "M1.c1": METAL1_CONT_ENDCAP_UM, "M1.d": METAL1_AREA_UM2,
    "M1.e": METAL1_WIDE_SPACE_UM,
    "Mn.a": METALN_W_UM, "Mn.b": METALN_SPACE_UM, "Mn.d": METALN_AREA_UM2,
    "V1.a": VIA_UM, "Vn.a": VIA_UM, "V1.b": VIA_SPACE_UM, "Vn.b": VIA_SPACE_UM,
    "V1.b1": VIA_ARRAY_SPACE_UM, "Vn.b1": VIA_ARRAY_SPACE_UM, "V1.b1_nr": VIA_ARRAY_MIN_N, "Vn.b1_nr": VIA_ARRAY_MIN_N,
    "V1.c1": VIA_METAL_ENDCAP_UM, "Vn.c1": VIA_METAL_ENDCAP_UM,
    "NW.a": NWELL_W_UM, "NW.e": NWELL_TIE_ENC_UM, "NW.c1": NWELL_PACTIV_TGO_ENC_UM,
    "pSD.a": PSD_W_UM, "pSD.b": PSD_SPACE_UM, "pSD.c1": PSD_PACTIV_PWELL_ENC_UM, "pSD.d": PSD_NACTIV_SPACE_UM,
    "TGO.b": TGO_ACTIV_SPACE_UM,
    "LU.a": LATCHUP_TIE_REACH_UM, "LU.b": LATCHUP_TIE_REACH_UM,
    "LU.d": TIE_ACTIV_CONT_REACH_UM,
}
MAXIMAL_DECK_RULES_UM = {"npnG2.d.N_Activ": NPN_NACTIV_TRANS_SPACE_UM, "npnG2.d.NWell": NPN_NACTIV_TRANS_SPACE_UM,
                         "npnG2.e": NPN_CONT_TRANS_SPACE_UM}


class KitMissing(RuntimeError):
    """The kit or its PCell library can't be found."""


def kit_root():
    """The kit's folder, $PDK_ROOT/ihp-sg13g2; raises KitMissing when it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitMissing(f"the kit folder {kit} is missing (PDK_ROOT={root})")
    return kit


def kit_rule_file():
    """The rule values that the kit's KLayout deck reads."""
    path = kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not path.is_file():
        raise KitMissing(f"the kit's rule file {path} is missing")
    return path


def load_library():
    """The kit's PCell library SG13_dev, registered in this klayout.db; raises KitMissing when it can't be.

    Inside `klayout -zz` with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout it is registered already.
    """
    import klayout.db as db

    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    python = kit_root() / "libs.tech/klayout/python"
    api = python / "pycell4klayout-api/source/python"
    for folder in (python / "sg13g2_pycell_lib", api):
        if not folder.is_dir():
            raise KitMissing(f"the kit's PCell folder {folder} is missing")
    for folder in (str(api), str(python)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitMissing(f"importing sg13g2_pycell_lib from {python} registered no library {LIBRARY}")
    return library


def new_layout():
    """An empty layout of the kit's technology, with SG13_dev loaded."""
    import klayout.db as db

    load_library()
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, layer_datatype):
    """The layout's index of a (layer, datatype) pair, made if new."""
    import klayout.db as db

    return layout.layer(db.LayerInfo(*layer_datatype))
