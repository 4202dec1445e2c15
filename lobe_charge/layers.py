"""The kit's drawing layers: one table for the layout scripts (layout/kit.py) and the checks
that read their GDS (lobe_charge.vias). Data only, so that it imports without the kit's PCells.

LY    GDS (layer, datatype) of each drawing layer; a pin shape is datatype 2 of its metal, a
      port's text datatype 25
CUTS  each cut layer and the metals it joins (Cont: Metal1 above it; a via: the metal below,
      then the one above)
"""

LY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
      "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
      "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
      "TopVia2": (133, 0), "TopMetal2": (134, 0),
      "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0), "nSD": (7, 0)}

CUTS = {"Cont": ("Metal1",),
        "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
        "TopVia2": ("TopMetal1", "TopMetal2")}
