"""sky130A design-rule values the layout generators use, in um.

Each value names its rule as the kit states it: libs.tech/magic/sky130A.tech (drc section, the
rule name in brackets of each message) unless marked [klayout], which is
libs.tech/klayout/drc/sky130A_mr.drc. Where the two decks differ the stricter value is kept.
Derived values (sums of rules) say how they are built.
"""
from __future__ import annotations

GRID = 0.005                 # "gridlimit 5" (nm), magic tech cifoutput; x.1b offgrid [klayout]

# Diffusion and taps (5 V, under hvi)
DIFF_MV_W = 0.29             # diff/tap.14 MV diffusion width
FET_W_MIN = 0.42             # diff/tap.2 transistor width
MV_NDIFF_TO_PTAP = 0.37      # diff/tap.15b MV N-diffusion to MV P-tap
MV_DIFF_TO_TAP = 0.27        # diff/tap.3 MV diffusion to MV tap
WELL_DIFF_TO_PTAP = 0.76     # diff/tap.20+17,19: MV N-tap / P-diff in N-well to P-tap
NWELL_MV_SPACE = 2.0         # nwell.8 HV N-well to any other N-well (magic drc(full) "cifspacing mvnwell")
NWELL_ENC_MV = 0.33          # diff/tap.17, diff/tap.19: N-well overlap of MV P-diff and MV N-tap
HVI_TO_LV_NWELL = 0.70       # hvi.5 HVI to HVI or LV N-well (magic drc(full) "nwell_or_hvi")
MV_DIFF_TO_LV_NWELL = 0.825  # hvi.5 + nsd/psd.5 MV diffusion to LV N-well (magic drc(full))

# Poly
LMIN_MV = 0.50               # poly.13 (also blockade.pdk.LMIN_5V)
LMIN_LV = 0.15               # poly.1a: thin-oxide (nfet_01v8 / pfet_01v8) gate length
POLY_TO_DIFF = 0.075         # poly.4
POLY_TO_TAP = 0.055          # poly.5
POLY_ENDCAP = 0.13           # poly.8 poly overhang of transistor
SD_OVERHANG = 0.25           # poly.7 diffusion overhang of transistor

# licon (contact to diff/tap/poly)
LICON_W = 0.17               # licon.1
LICON_SPACE = 0.17           # licon.2
LICON_DIFF_ENC_DIR = 0.06    # licon.5c (in one direction)
LICON_TAP_ENC_DIR = 0.12     # licon.7 (in one direction)
LICON_TO_GATE = 0.055        # licon.11 diffusion contact to gate
POLY_LICON_ENC = 0.05        # licon.8
POLY_LICON_ENC_DIR = 0.08    # licon.8a
PC_TO_DIFF = 0.19            # licon.14 poly contact to diffusion
PC_TO_PDIFF = 0.235          # licon.9 + psdm.5a poly contact to P-diffusion
NPC_ENC_PC = 0.10            # magic cifoutput "layer NPC pc ... grow 100"

# Implants
SDM_ENC = 0.125              # nsd/psd enclosure of diff and tap (magic cifoutput grows basexSDM by 125)
SDM_SPACE = 0.38             # nsdm.1 / psdm.1 [klayout]
HVI_ENC = 0.185              # magic cifoutput "templayer thkox_area ... grow 185" around MV diffusion
HVNTM_ENC = 0.185            # magic cifoutput "layer HVNTM ... grow 185" around MV N-diffusion
HVNTM_SPACE = 0.70           # hvntm.2

# Local interconnect, mcon, metals, vias
LI_W = 0.17                  # li.1
LI_SPACE = 0.17              # li.3
LI_LICON_ENC_DIR = 0.08      # li.5
LI_AREA_MIN = 0.0561         # li.6
MCON_W = 0.17                # mcon.1 / ct.1
MCON_SPACE = 0.19            # mcon.2 / ct.2
M1_MCON_ENC = 0.03           # met1.4
M1_MCON_ENC_DIR = 0.06       # met1.5
M1_SPACE = 0.14              # met1.2
M1_WIDE_SPACE = 0.28         # met1.3b (> 3 um wide) and met1.3a halo
VIA1_W = 0.15                # via.1a [klayout] (magic: v1/m1 0.26 = 0.15 + 2 * 0.055)
VIA1_SPACE = 0.17            # via.2 [klayout]
VIA1_ENC = 0.085             # via.5a / m2.5 [klayout]: 0.085 on two adjacent edges; kept on all four
M2_SPACE = 0.14              # met2.2
VIA2_W = 0.20                # via2.1a [klayout]
VIA2_SPACE = 0.20            # via2.2 [klayout]
VIA2_ENC = 0.085             # via2.5 [klayout] on two adjacent edges / magic v2/m2 0.04+0.045; kept on all four
M3_W = 0.30                  # met3.1 [klayout]
M3_SPACE = 0.30              # met3.2 [klayout]
VIA2_M3_ENC = 0.065          # m3.4 [klayout]: met3 enclosure of via2
M3_WIDE_SPACE = 0.40         # met3.3d
M3_MIN_AREA = 0.24           # met3.6 [klayout] (um2)
WIDE_METAL = 3.0             # width above which the wide-metal spacing applies (met1.3b: 3.005 um)

# Precision poly resistor res_xhigh_po (Magic layer uhrpoly: urpm + poly.res + poly + npc)
XHRPO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # magic "device rsubcircuit sky130_fd_pr__res_xhigh_po_*" widths
XHRPO_HEAD = 2.16            # poly contact extends the resistor by >= 2.16 (licon.1c + li.5)
XHRPO_SPACE = 0.48           # poly.9 resistor to poly/diffusion spacing; gencell pitch 0.83 for w 0.35
URPM_ENC = 0.20              # magic cifoutput "layer URPM ... grow 200"
URPM_W = 1.27                # urpm.1a [klayout]
NPC_ENC_RES = 0.095          # magic cifoutput "xpc surrounds precision_resistor by 0.095um"
RES_TO_POLY = 0.48           # poly.9
RES_TO_DIFF = 0.48           # poly.9

# Latch-up: every N-diffusion within this distance of a P-tap contact, and P-diffusion of an
# N-tap contact (LU.2 / LU.3: "must be < 15.0um").
LATCHUP_REACH = 15.0

# Conductor thickness, um: libs.tech/magic/sky130A.tech extract section, "height <layer> <z> <thickness>".
THICKNESS = {"li1": 0.10, "met1": 0.36, "met2": 0.36, "met3": 0.845, "met4": 0.845, "met5": 1.26}
VIA2_M2_ENC = 0.04           # via2.4 [klayout]: met2 enclosure of via2 (0.085 kept in one direction, magic)

# Upper metals (the tile's power rails and routes), [klayout] deck sections via3/m4/via4/m5.
VIA3_W = 0.20                # via3.1_a
VIA3_SPACE = 0.20            # via3.2
VIA3_M3_ENC = 0.09           # via3.5 (0.09 on two adjacent edges; kept on all four, via3.4 is 0.06)
VIA3_M4_ENC = 0.065          # m4.3
M4_W = 0.30                  # m4.1
M4_SPACE = 0.30              # m4.2
M4_WIDE_SPACE = 0.40         # m4.5ab (metal wider than 3 um)
VIA4_W = 0.80                # via4.1_a (and at most 0.8: via4.1_b)
VIA4_SPACE = 0.80            # via4.2
VIA4_M4_ENC = 0.19           # via4.4
VIA4_M5_ENC = 0.31           # m5.3
M5_W = 1.60                  # m5.1
M5_SPACE = 1.60              # m5.2
M5_AREA_MIN = 4.0            # m5.4

# LV (no hvi) wells and diffusion, used by the PNP array.
DIFF_SPACE_LV = 0.27         # diff/tap.3 diffusion (and tap) spacing
NWELL_SPACE = 1.27           # nwell.2a
NWELL_ENC_NTAP = 0.18        # diff/tap.10 N-well overlap of N-tap
PTAP_TO_NWELL = 0.13         # diff/tap.11 P-tap spacing to N-well
MV_TO_LV_NWELL = 2.0         # nwell.8 HV N-well to LV N-well
MVDIFF_TO_LV_NWELL = 0.825   # hvi.5 + nsd/psd.5: MV diffusion to LV N-well
HVI_TO_LV_NWELL = 0.70       # hvi.5
# PNP device: libs.tech/magic/sky130A.tech "device msubcircuit sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp
# *pdiff pwell,space/w a1>11.55 a1<11.57": the emitter is 3.40 x 3.40 um.
PNP_EMITTER = 3.40

# MIM capacitor cap_mim_m3_1 (Magic: mimcap = met3 and CAPM; top plate met4 through via3).
CAPM_W_MIN = 1.0             # capm.1
CAPM_W_MAX = 30.0            # libs.tech/magic/sky130A.tcl cap_mim_m3_1 defaults "wmax 30.0 lmax 30.0"
CAPM_SPACE = 0.84            # capm.2a
M3_BOT_PLATE_SPACE = 1.2     # capm.2b [klayout]: capm grown by 0.14 (the bottom plates) apart by 1.2
M3_ENC_CAPM = 0.14           # capm.3
CAPM_ENC_VIA3 = 0.14         # capm.4 [klayout] (magic: mimcc 0.08 around via3 grown 0.06)
CAPM_TO_M3 = 1.34            # magic capm.11 "MiM cap spacing to unrelated metal3" (klayout: 0.5)
CAPM_TO_VIA2 = 0.10          # capm.8
M3_W = 0.30                  # m3.1 [klayout]
M3_SPACE = 0.30              # m3.2 [klayout]
MV_DIFF_SPACE = 0.30         # diff/tap.15a MV diffusion spacing
