# LAYERS
# Lengths here are in um. The gdstk drawings and the lclayout post-pass share them.
NWELL = (64, 20)
NWELL_LABEL = (64, 5)
NWELL_PIN = (64, 16)
PWELL_LABEL = (64, 59)
PWELL_PIN = (122, 16)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
HVTP = (78, 44)
AREAID_SC = (81, 4)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PR_BOUNDARY = (235, 4)

# ROW
SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
LI1_RAIL_WIDTH = 0.17
MET1_RAIL_WIDTH = 0.48
RAIL_MCON_X = 0.145                 # first rail mcon, then one per site
NWELL_BOTTOM = 1.305
NWELL_TOP = 2.91
NWELL_OVERHANG = 0.19
NSDM_BOTTOM = -0.19
PSDM_TOP = 2.91
HVTP_BOTTOM = 1.25
NSDM_TOP_MAX = 1.015                # nsd.1 to the nsdm of an hd tap cell from 1.395

# RULES
GATE_LENGTH = 0.15
CUT = 0.17                          # licon.1, ct.1
POLY_ENDCAP = 0.13                  # poly.8
POLY_SPACING = 0.21                 # poly.2
DIFF_SPACING = 0.27                 # difftap.3
DIFF_LICON_ENCLOSURE = 0.04         # licon.5a
DIFF_LICON_END = 0.06               # licon.5c
LICON_TO_GATE = 0.05                # licon.11a
POLY_LICON_ENCLOSURE = 0.05         # licon.8
POLY_LICON_END = 0.08               # licon.8a
POLY_LICON_TO_DIFF = 0.19           # licon.14
POLY_TO_DIFF = 0.075                # poly.4
POLY_LICON_TO_PSDM = 0.11           # licon.9
NPC_ENCLOSURE = 0.1                 # licon.15
LI1_WIDTH = 0.17                    # li.1
LI1_SPACING = 0.17                  # li.3
LI1_LICON_END = 0.08                # li.5
MET1_SPACING = 0.14                 # m1.2
MET1_WIDTH = 0.14                   # m1.1
IMPLANT_ENCLOSURE = 0.125           # nsd.5a, psd.5a
NDIFF_TO_NWELL = 0.34               # difftap.9
NWELL_PDIFF_ENCLOSURE = 0.18        # difftap.8
MET1_MCON_ENCLOSURE = 0.03          # m1.4
MET1_MCON_END = 0.06                # m1.5
LI1_AREA = 0.0561                   # li.6
MET1_AREA = 0.083                   # m1.6
