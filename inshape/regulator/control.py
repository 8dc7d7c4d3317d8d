# =============================================================================
# control.py : level shifters, VIN detector, gate hold and soft start
# =============================================================================

from inshape.core import figures
from inshape.primitives import divider, mos
from inshape.regulator.schematic import Block

PORTS = ["VIN", "VSS", "DVDD", "PD", "SS3", "SS2", "SS1", "SS0", "VINOK", "VREF", "REFSS", "GATE",
         "VOUT", "PDH"]

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def _mos(kind, w, l, fingers=1):
    return (mos.build, dict(kind=kind, w=w, l=l, fingers=fingers, dummies=False))


def _resistor(ratio, w, l):
    return (divider.build, dict(ratio=ratio, w=w, l=l, m=1))


# name                 cell
CELLS = {
    "ldo_ctrl_n":        _mos("nfet", 0.42, 0.5),
    "ldo_ctrl_p":        _mos("pfet", 0.42, 0.5),
    "ldo_ctrl_nshift":   _mos("nfet", 4, 0.5),
    "ldo_ctrl_platch":   _mos("pfet", 0.42, 2),
    "ldo_ctrl_nlong":    _mos("nfet", 0.42, 20),
    "ldo_ctrl_plong":    _mos("pfet", 0.42, 20),
    "ldo_ctrl_pmirror":  _mos("pfet", 2, 1),
    "ldo_ctrl_pleg":     _mos("pfet", 0.42, 2),
    "ldo_ctrl_hold":     _mos("pfet", 4, 0.5),
    "ldo_ctrl_clamp":    _mos("nfet", 4, 0.5),
    "ldo_ctrl_discharge": _mos("nfet", 4, 0.5, 2),
    "ldo_ctrl_rsense":   _resistor("5/7", 0.35, 135.605),
    "ldo_ctrl_rhyst":    _resistor("1/3", 0.35, 60.285),
    "ldo_ctrl_rseries":  _resistor("1/3", 2.85, 46.5),
    "ldo_ctrl_rstep1":   _resistor("1/3", 0.35, 40.7),
    "ldo_ctrl_rstep2":   _resistor("1/3", 0.35, 22.625),
    "ldo_ctrl_rstep3":   _resistor("2/5", 0.35, 40.7),
}


def _cells(*names):
    return {name: CELLS[name] for name in names}


# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------
# VP is the supply and the PMOS body, so one gate serves the VIN and the
# DVDD domains. NMOS bodies are always on VN.

INVERTER = Block(
    "ldo_ctrl_inv", ["A", "Y", "VP", "VN"],
    ["XP Y A VP VP ldo_ctrl_p",
     "XN Y A VN VN ldo_ctrl_n"],
    _cells("ldo_ctrl_n", "ldo_ctrl_p"), title="inverter")

NAND2 = Block(
    "ldo_ctrl_nand2", ["A", "B", "Y", "VP", "VN"],
    ["XPA Y A VP VP ldo_ctrl_p",
     "XPB Y B VP VP ldo_ctrl_p",
     "XNA Y A S VN ldo_ctrl_n",
     "XNB S B VN VN ldo_ctrl_n"],
    _cells("ldo_ctrl_n", "ldo_ctrl_p"), title="two-input NAND")

NOR2 = Block(
    "ldo_ctrl_nor2", ["A", "B", "Y", "VP", "VN"],
    ["XPA S A VP VP ldo_ctrl_p",
     "XPB Y B S VP ldo_ctrl_p",
     "XNA Y A VN VN ldo_ctrl_n",
     "XNB Y B VN VN ldo_ctrl_n"],
    _cells("ldo_ctrl_n", "ldo_ctrl_p"), title="two-input NOR")

NOR3 = Block(
    "ldo_ctrl_nor3", ["A", "B", "C", "Y", "VP", "VN"],
    ["XPA S1 A VP VP ldo_ctrl_p",
     "XPB S2 B S1 VP ldo_ctrl_p",
     "XPC Y C S2 VP ldo_ctrl_p",
     "XNA Y A VN VN ldo_ctrl_n",
     "XNB Y B VN VN ldo_ctrl_n",
     "XNC Y C VN VN ldo_ctrl_n"],
    _cells("ldo_ctrl_n", "ldo_ctrl_p"), title="three-input NOR")


# -----------------------------------------------------------------------------
# Level shifter
# -----------------------------------------------------------------------------
# XB follows A in the VIN domain and X is its complement. The pull-downs see
# only DVDD on their gates, so their W/L is about 40 times that of the latch
# PMOS, which lets them flip the latch at DVDD = 1.62 V and VIN = 3.6 V.

SHIFTER = Block(
    "ldo_ctrl_shift", ["A", "X", "XB", "VIN", "DVDD", "VSS"],
    ["XINV A AB DVDD VSS ldo_ctrl_inv",
     "XNA X A VSS VSS ldo_ctrl_nshift",
     "XNB XB AB VSS VSS ldo_ctrl_nshift",
     "XPA X XB VIN VIN ldo_ctrl_platch",
     "XPB XB X VIN VIN ldo_ctrl_platch"],
    _cells("ldo_ctrl_nshift", "ldo_ctrl_platch"), [INVERTER], "DVDD to VIN level shifter")


# -----------------------------------------------------------------------------
# VIN detector
# -----------------------------------------------------------------------------
# The comparator has no tail. M1 (VREF) and M2 (TAP) are matched and both sit
# on VSS, so OUT falls exactly when TAP passes VREF and the branch current is
# set by VREF alone. HYST shorts the bottom of the sense divider while VIN is
# low, so VGOOD rises at VREF x 7/5 (1.68 V) and falls at VREF x 25/19
# (1.58 V).
#
# REFBAD does not reliably detect a missing VREF. Its pull-up has only 2/7
# of VIN across it, so with VREF at 0 V VGOOD and VINOK can read high. DVBAD
# flags a missing DVDD. Their pull-ups are long PMOS with their gates on TAP,
# which keeps them at nA over the whole VIN range without VREF. DVBAD also
# takes about a tenth of the comparator current from a leg of its mirror,
# so it rises within microseconds when DVDD is lost, and its pull-up passes
# a PMOS gated by DVDD.

DETECTOR = Block(
    "ldo_ctrl_detect", ["VIN", "VSS", "VREF", "DVDD", "VGOOD", "VGOODB", "DVBAD"],
    [# sense divider with hysteresis
     "XRS VIN TAP BOTTOM VSS ldo_ctrl_rsense",
     "XRH BOTTOM HMID VSS VSS ldo_ctrl_rhyst",
     "XSH BOTTOM HYST VSS VSS ldo_ctrl_n",
     # comparator
     "XM1 REF1 VREF VSS VSS ldo_ctrl_nlong",
     "XM2 OUT TAP VSS VSS ldo_ctrl_nlong",
     "XP1 REF1 REF1 VIN VIN ldo_ctrl_pmirror",
     "XP2 OUT REF1 VIN VIN ldo_ctrl_pmirror",
     "XI1 OUT HIGH VIN VSS ldo_ctrl_inv",
     "XI2 HIGH HYST VIN VSS ldo_ctrl_inv",
     # VREF present
     "XPR REFBAD TAP VIN VIN ldo_ctrl_plong",
     "XNR REFBAD VREF VSS VSS ldo_ctrl_nlong",
     # DVDD present
     "XPD1 DV1 TAP VIN VIN ldo_ctrl_plong",
     "XPD2 DV1 REF1 VIN VIN ldo_ctrl_pleg",
     "XPD3 DVBAD DVDD DV1 VIN ldo_ctrl_plong",
     "XND1 DVBAD DVDD DV2 VSS ldo_ctrl_nlong",
     "XND2 DV2 DVDD VSS VSS ldo_ctrl_nlong",
     # outputs
     "XG HYST REFBAD VGOOD VIN VSS ldo_ctrl_nor2",
     "XGB VGOOD VGOODB VIN VSS ldo_ctrl_inv"],
    _cells("ldo_ctrl_rsense", "ldo_ctrl_rhyst", "ldo_ctrl_n", "ldo_ctrl_nlong", "ldo_ctrl_plong",
           "ldo_ctrl_pmirror", "ldo_ctrl_pleg"),
    [INVERTER, NOR2], "VIN detector with its own bias")


# -----------------------------------------------------------------------------
# Soft start
# -----------------------------------------------------------------------------
# The shunts sit on a series ladder, so each released switch adds the next
# rung: REFSS is VREF x 9/10, 14/15 and 29/30, then VREF once the last
# switch opens and no current flows.

SOFTSTART = Block(
    "ldo_ctrl_softstart", ["VREF", "REFSS", "VSS", "CLOSE0", "CLOSE1", "CLOSE2", "CLOSE3"],
    ["XR0 VREF MID0 REFSS VSS ldo_ctrl_rseries",
     "XR1 REFSS MID1 RUNG1 VSS ldo_ctrl_rstep1",
     "XR2 RUNG1 MID2 RUNG2 VSS ldo_ctrl_rstep2",
     "XR3 RUNG2 MID3 RUNG3 VSS ldo_ctrl_rstep3",
     "XS0 REFSS CLOSE0 VSS VSS ldo_ctrl_clamp",
     "XS1 RUNG1 CLOSE1 VSS VSS ldo_ctrl_n",
     "XS2 RUNG2 CLOSE2 VSS VSS ldo_ctrl_n",
     "XS3 RUNG3 CLOSE3 VSS VSS ldo_ctrl_n"],
    _cells("ldo_ctrl_rseries", "ldo_ctrl_rstep1", "ldo_ctrl_rstep2", "ldo_ctrl_rstep3", "ldo_ctrl_clamp",
           "ldo_ctrl_n"),
    title="soft-start ladder")


# -----------------------------------------------------------------------------
# Control
# -----------------------------------------------------------------------------

def block(tables):
    """The control block of the regulator.

    Its sizes are fixed and do not depend on the operating-point tables.
    """
    lines = [
        # level shifters; X is low while the input is high
        "XLPD PD PDX PDXB VIN DVDD VSS ldo_ctrl_shift",
        *(f"XLS{bit} SS{bit} SSX{bit} SSXB{bit} VIN DVDD VSS ldo_ctrl_shift" for bit in range(4)),
        "XDET VIN VSS VREF DVDD VGOOD VGOODB DVBAD ldo_ctrl_detect",

        # DVDD default: PD asserted, SS = 0000
        "XPDB PDXB DVBAD PDB VIN VSS ldo_ctrl_nor2",
        "XPDH PDB PDH VIN VSS ldo_ctrl_inv",
        *(f"XSSV{bit} SSX{bit} DVBAD SSV{bit} VIN VSS ldo_ctrl_nor2" for bit in range(4)),
        *(f"XSSB{bit} SSV{bit} SSB{bit} VIN VSS ldo_ctrl_inv" for bit in range(4)),

        # RESTART, set while VGOOD is low, reset by PD
        "XRQ VGOOD KEEP RESTART VIN VSS ldo_ctrl_nand2",
        "XRK PDB RESTART KEEP VIN VSS ldo_ctrl_nand2",

        # VINOK, shifted down with no static current
        "XOK VGOODB RESTART OKV VIN VSS ldo_ctrl_nor2",
        "XOKD OKV OKB DVDD VSS ldo_ctrl_inv",
        "XOKO OKB VINOK DVDD VSS ldo_ctrl_inv",

        # gate hold and first shunt
        "XHB PDH SSB0 RESTART HOLDB VIN VSS ldo_ctrl_nor3",
        "XHD HOLDB HOLD VIN VSS ldo_ctrl_inv",
        "XHOLD GATE HOLDB VIN VIN ldo_ctrl_hold",
        "XSS VREF REFSS VSS HOLD SSB1 SSB2 SSB3 ldo_ctrl_softstart",

        # VOUT discharge
        "XDIS VOUT PDH VSS VSS ldo_ctrl_discharge",
    ]
    return Block("ldo_ctrl", list(PORTS), lines, _cells("ldo_ctrl_hold", "ldo_ctrl_discharge"),
                 [SHIFTER, DETECTOR, INVERTER, NOR2, NAND2, NOR3, SOFTSTART],
                 "level shifters, VIN detector, gate hold and soft start")


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

RISE_LOW       = 1.5
RISE_HIGH      = 1.95
FALL_LOW       = 1.4
HYSTERESIS     = 0.05
FIRST_LEVEL    = 1.05
HOLD_LEVEL     = 0.03
LAST_LEVEL     = 0.005


class ControlError(ValueError):
    pass


def read_figures(output, names, source="control testbench output"):
    """The named scalars of an ngspice run, each printed exactly once."""
    return figures.read(output, names, source)


def detector_faults(rise, fall):
    """Every way in which VGOOD thresholds (V of VIN) miss the window."""
    faults = []
    if not RISE_LOW <= rise <= RISE_HIGH:
        faults.append(f"VGOOD rises at {rise:.3f} V, outside {RISE_LOW} V to {RISE_HIGH} V")
    if fall < FALL_LOW:
        faults.append(f"VGOOD falls at {fall:.3f} V, under {FALL_LOW} V")
    if rise - fall < HYSTERESIS:
        faults.append(f"VGOOD falls at {fall:.3f} V, less than {HYSTERESIS * 1000:.0f} mV "
                      f"under its rise at {rise:.3f} V")
    return faults


def softstart_faults(levels, vref):
    """Every way in which REFSS at codes 0000, 0001, 0011, 0111, 1111 misses its limits."""
    if len(levels) != 5:
        raise ControlError(f"{len(levels)} soft-start levels where 5 are needed")
    faults = []
    if levels[0] > HOLD_LEVEL:
        faults.append(f"REFSS is {levels[0]:.3f} V while held, over {HOLD_LEVEL} V")
    if levels[1] < FIRST_LEVEL:
        faults.append(f"first level {levels[1]:.3f} V is under {FIRST_LEVEL} V")
    for code, (low, high) in enumerate(zip(levels, levels[1:]), start=1):
        if high <= low:
            faults.append(f"level {code} ({high:.3f} V) does not rise above level {code - 1} ({low:.3f} V)")
    if abs(levels[4] - vref) > LAST_LEVEL:
        faults.append(f"REFSS is {levels[4]:.4f} V with every shunt open, not VREF = {vref} V")
    return faults
