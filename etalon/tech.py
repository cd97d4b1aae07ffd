# Layer numbers follow the layer table of the SG13G2 layout rules (Section 2), which the
# kit's KLayout layer properties repeat. Rule values are in um, each with its rule name
# and section of the SG13G2 layout rules, Rev. 0.4.

import math

# GRID
DBU = 0.001                     # database unit, um
GRID = 0.005                    # drawing grid, Section 3.1

# LAYERS (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
VIA4 = (66, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
NWELL = (31, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
SUBSTRATE = (40, 0)
TEXT = (63, 0)
PR_BOUNDARY = (189, 4)

PIN_OF = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN, METAL4: METAL4_PIN,
          METAL5: METAL5_PIN, TOPMETAL1: TOPMETAL1_PIN, TOPMETAL2: TOPMETAL2_PIN}
TEXT_OF = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT, METAL4: METAL4_TEXT,
           METAL5: METAL5_TEXT, TOPMETAL1: TOPMETAL1_TEXT, TOPMETAL2: TOPMETAL2_TEXT}

# ACTIV, Section 5.5
ACT_A = 0.15                    # min width
ACT_B = 0.21                    # min space
ACT_C = 0.23                    # min drain/source extension past the gate

# GATPOLY, Section 5.8
GAT_A1 = 0.13                   # min gate length, 1.2 V NFET
GAT_B = 0.18                    # min space
GAT_C = 0.18                    # min end cap over Activ
GAT_D = 0.07                    # min space to Activ

# NWELL, Section 5.1
NW_C = 0.31                     # min enclosure of P+Activ

# PSD, Section 5.10
PSD_C1 = 0.03                   # min enclosure of P+Activ in PWell
PSD_I = 0.30                    # min enclosure of a PFET gate
PSD_D = 0.18                    # min space to unrelated N+Activ in PWell
PSD_J = 0.30                    # min space to an NFET gate
PSD_B = 0.31                    # min space or notch

# CONT, Section 5.14
CNT_A = 0.16                    # width, min and max
CNT_B = 0.18                    # min space
CNT_C = 0.07                    # min Activ enclosure
CNT_D = 0.07                    # min GatPoly enclosure
CNT_E = 0.14                    # min space of Cont on GatPoly to Activ
CNT_F = 0.11                    # min space of Cont on Activ to GatPoly
CNT_G2 = 0.09                   # min pSD overlap of Cont on P+Activ

# METAL1, Section 5.16
M1_A = 0.16                     # min width
M1_B = 0.18                     # min space
M1_C1 = 0.05                    # min endcap enclosure of Cont
M1_D = 0.09                     # min area, um2
M1_E = 0.22                     # min space beside a line wider than 0.3 um over 1 um of run

# METAL2 TO METAL5, Section 5.17
MN_A = 0.20                     # min width
MN_B = 0.21                     # min space
MN_C1 = 0.05                    # min endcap enclosure of the via below
MN_D = 0.144                    # min area, um2
MN_E = 0.24                     # min space beside a line wider than 0.39 um over 1 um of run
MN_F = 0.60                     # min space beside a line wider than 5 um over 10 um of run

# VIA1, Section 5.19
V1_A = 0.19                     # width, min and max
V1_B = 0.22                     # min space
V1_B1 = 0.29                    # min space in an array over 3 by 3
V1_C1 = 0.05                    # min Metal1 endcap enclosure

# VIA2 TO VIA4, Section 5.20
VN_A = 0.19                     # width, min and max
VN_B = 0.22                     # min space
VN_B1 = 0.29                    # min space in an array over 3 by 3
VN_C = 0.005                    # min enclosure by the metal below
VN_C1 = 0.05                    # min endcap enclosure by the metal below

# EXTBLOCK, Section 5.12
EXTB_A = 0.31                   # min width
EXTB_C = 0.31                   # min space to pSD

# SALBLOCK, Section 5.13
SAL_A = 0.42                    # min width
SAL_C = 0.20                    # min extension over GatPoly
SAL_D = 0.20                    # min space to unrelated Activ or GatPoly
SAL_E = 0.20                    # min space to Cont

# RPPD, Section 6.3
# The body is GatPoly under SalBlock and pSD. The kit's LVS and Magic also want EXTBlock over it,
# and the kit's LVS finds the device only under PolyRes.
RPPD_A = 0.50                   # min GatPoly width
RPPD_B = 0.18                   # min pSD enclosure of GatPoly
RPPD_C = 0.20                   # SalBlock space to Cont, min and max
RPPD_D = 0.18                   # min EXTBlock enclosure of GatPoly
RPPD_E = 0.50                   # min SalBlock length

# TOPVIA1, Section 5.21; Vmim takes its place inside a MIM (Section 6.11)
TV1_A = 0.42                    # width, min and max
TV1_B = 0.42                    # min space
TV1_C = 0.10                    # min Metal5 enclosure
TV1_D = 0.42                    # min TopMetal1 enclosure

# TOPMETAL1, Section 5.22
TM1_A = 1.64                    # min width
TM1_B = 1.64                    # min space or notch

# TOPVIA2, Section 5.24
TV2_A = 0.90                    # width, min and max
TV2_B = 1.06                    # min space
TV2_C = 0.50                    # min TopMetal1 enclosure
TV2_D = 0.50                    # min TopMetal2 enclosure

# TOPMETAL2, Section 5.25
TM2_A = 2.00                    # min width
TM2_B = 2.00                    # min space or notch

# MIM, Section 6.11
MIM_A = 1.14                    # min width
MIM_B = 0.60                    # min space
MIM_C = 0.60                    # min Metal5 enclosure
MIM_D = 0.36                    # min enclosure of TopVia1
MIM_E = 0.60                    # min TopMetal1 space to MIM
MIM_F = 1.30                    # min area per device, um2
MIM_G = 5625.0                  # max area per device, um2
MIM_I = 0.81                    # min space of Via4 to MIM; Rev. 0.4 dropped it, Magic's MIM rules keep it

# SUBSTRATE TIES, Section 7.2.2
LU_B = 20.0                     # max distance from N+Activ to a substrate tie

# AVERAGE CURRENT, from DCCURRENTDENSITY in the kit's technology LEF, which repeats the
# maximum current densities of the SG13G2 process specification (Section 2.15, for 11 years
# at 105 C). The kit gives no figure at 125 C, so the stage's own tail path takes half of them.
J_METAL1 = 1.0                  # mA per um of width
J_METAL2_TO_4 = 2.0             # mA per um of width, Metal2 to Metal5
I_VIA = 0.4                     # mA per cut, Via1 to Via4
I_TOPVIA1 = 1.4                 # mA per cut
J_TOPMETAL1 = 15.0              # mA per um of width
I_TOPVIA2 = 10.0                # mA per cut
HOT_DERATING = 0.5              # share of the 105 C figures that the stage's tail path takes at 125 C
J_RPPD = 1.2                    # mA per um of width, rppd (Section 2.8, 11 years at 105 C)

# MODEL LIMITS
NMOS_LV = "sg13_lv_nmos"
PMOS_LV = "sg13_lv_pmos"
W_MIN_KIT = 0.15                # the lv models' wmin and rule Act.a
RPPD = "rppd"
PTAP = "ptap1"                  # substrate tie, seen by the kit's LVS only
CMIM = "cap_cmim"
CMIM_AREA = 1.5                 # fF/um2, cap_carea of the typical corner
CMIM_PERIMETER = 0.04           # fF/um, CJSW of cmim_core


def snap_up(value):
    """Round a length in um up to the drawing grid."""
    return round(math.ceil(value / GRID - 1e-9) * GRID, 6)


def snap(value):
    """Round a length in um to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def dbu(value):
    """Length in um to integer database units, which must lie on the grid."""
    if not on_grid(value):
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return int(round(value / DBU))
