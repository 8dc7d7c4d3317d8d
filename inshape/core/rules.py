# =============================================================================
# rules.py : SKY130 layers and drawing rules
# =============================================================================
"""Layers and rule values of the 5 V devices, kept once by rule name.

Rules that the kit's KLayout deck (sky130A_mr.drc) checks carry the deck's
name and value.  The deck leaves out most 5 V rules, which Magic's technology
file checks under the periphery names, so those keep Magic's name.  Values
marked cif are the grows of Magic's GDS output for the same devices, which
the implants and markers copy.
"""

import math
import os
import re

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")

GRID_NM = 5

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li":         (67, 20),
    "li.label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.label": (68, 5),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2.label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.label": (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.label": (71, 5),
    "capm":       (89, 44),
    "poly.res":   (66, 13),
    "urpm":       (79, 20),
    "hvi":        (75, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "hvntm":      (125, 20),
    "boundary":   (235, 4),
}

# -----------------------------------------------------------------------------
# Rules (um): name, value, checker that names it
# -----------------------------------------------------------------------------

_RULES = [
    # diffusion and tap
    ("difftap.1_a",  0.15,  "deck",  "diff width"),
    ("difftap.1_c",  0.15,  "deck",  "tap width"),
    ("difftap.3",    0.27,  "deck",  "diff and tap spacing"),
    ("diff/tap.2",   0.42,  "magic", "transistor width"),
    ("diff/tap.14",  0.29,  "magic", "5 V diff width"),
    ("diff/tap.15a", 0.30,  "magic", "5 V diff spacing"),
    ("diff/tap.15b", 0.37,  "magic", "5 V n-diff to p-tap spacing"),
    ("diff/tap.17",  0.33,  "magic", "n-well enclosure of 5 V p-diff"),
    ("diff/tap.19",  0.33,  "magic", "n-well enclosure of 5 V n-tap"),
    # poly
    ("poly.1a",      0.15,  "deck",  "poly width"),
    ("poly.2",       0.21,  "deck",  "poly spacing"),
    ("poly.4",       0.075, "magic", "poly to diff spacing"),
    ("poly.5",       0.055, "magic", "poly to tap spacing"),
    ("poly.7",       0.25,  "magic", "diff extension past gate"),
    ("poly.8",       0.13,  "magic", "poly extension past diff"),
    ("poly.13",      0.50,  "magic", "5 V gate length"),
    # contacts
    ("licon.2",      0.17,  "deck",  "licon spacing"),
    ("licon.3",      0.17,  "deck",  "licon width"),
    ("licon.4",      0.09,  "deck",  "diff licon to npc spacing"),
    ("licon.5a",     0.04,  "magic", "diff enclosure of licon"),
    ("licon.5c",     0.06,  "magic", "diff enclosure of licon, one direction"),
    ("licon.7",      0.12,  "magic", "tap enclosure of licon, one direction"),
    ("licon.8",      0.05,  "magic", "poly enclosure of licon"),
    ("licon.8a",     0.08,  "magic", "poly enclosure of licon, one direction"),
    ("licon.9 + psdm.5a", 0.235, "magic", "poly licon to p-diff spacing"),
    ("licon.11",     0.055, "magic", "diff licon to gate spacing"),
    ("licon.14",     0.19,  "magic", "poly licon to diff spacing"),
    ("npc.1",        0.27,  "deck",  "npc width"),
    ("cif.npc",      0.10,  "cif",   "npc grown around poly licon"),
    # local interconnect
    ("li.1",         0.17,  "deck",  "li width"),
    ("li.3",         0.17,  "deck",  "li spacing"),
    ("li.5",         0.08,  "deck",  "li enclosure of licon, two adjacent edges"),
    ("li.6",         0.0561, "deck", "li area (um2)"),
    ("ct.1_a",       0.17,  "deck",  "mcon width"),
    ("ct.2",         0.19,  "deck",  "mcon spacing"),
    # metal 1 and via 1
    ("m1.1",         0.14,  "deck",  "met1 width"),
    ("m1.2",         0.14,  "deck",  "met1 spacing"),
    ("m1.5",         0.06,  "deck",  "met1 enclosure of mcon, two adjacent edges"),
    ("m1.6",         0.083, "deck",  "met1 area (um2)"),
    ("791_m1.4",     0.03,  "deck",  "met1 enclosure of mcon"),
    ("via.1a_a",     0.15,  "deck",  "via width"),
    ("via.2",        0.17,  "deck",  "via spacing"),
    ("via.4a",       0.055, "deck",  "met1 enclosure of via"),
    ("via.5a",       0.085, "deck",  "met1 enclosure of via, two adjacent edges"),
    # metal 2
    ("m2.1",         0.14,  "deck",  "met2 width"),
    ("m2.2",         0.14,  "deck",  "met2 spacing"),
    ("m2.4",         0.055, "deck",  "met2 enclosure of via"),
    ("m2.5",         0.085, "deck",  "met2 enclosure of via, two adjacent edges"),
    ("m2.6",         0.0676, "deck", "met2 area (um2)"),
    # via 2, metal 3, via 3 and metal 4
    ("via2.1a_a",    0.20,  "deck",  "via2 width"),
    ("via2.2",       0.20,  "deck",  "via2 spacing"),
    ("via2.4",       0.04,  "deck",  "met2 enclosure of via2"),
    ("via2.5",       0.085, "deck",  "met3 enclosure of via2, two adjacent edges"),
    ("m3.1",         0.30,  "deck",  "met3 width"),
    ("m3.2",         0.30,  "deck",  "met3 spacing"),
    ("m3.3cd",       0.40,  "deck",  "met3 spacing to met3 wider than 3 um"),
    ("m3.4",         0.065, "deck",  "met3 enclosure of via2"),
    ("m3.6",         0.24,  "deck",  "met3 area (um2)"),
    ("via3.1_a",     0.20,  "deck",  "via3 width"),
    ("via3.2",       0.20,  "deck",  "via3 spacing"),
    ("via3.4",       0.06,  "deck",  "met3 enclosure of via3"),
    ("via3.5",       0.09,  "deck",  "met3 enclosure of via3, two adjacent edges"),
    ("m4.1",         0.30,  "deck",  "met4 width"),
    ("m4.2",         0.30,  "deck",  "met4 spacing"),
    ("m4.5ab",       0.40,  "deck",  "met4 spacing to met4 wider than 3 um"),
    ("m4.3",         0.065, "deck",  "met4 enclosure of via3"),
    ("m4.4a",        0.24,  "deck",  "met4 area (um2)"),
    # MiM capacitor (mimarray)
    ("capm.1",       1.00,  "deck",  "capm width"),
    ("capm.2a",      0.84,  "deck",  "capm spacing"),
    ("capm.3",       0.14,  "deck",  "met3 enclosure of capm"),
    ("capm.4",       0.14,  "deck",  "capm enclosure of via3"),
    ("capm.5",       0.14,  "deck",  "capm spacing to via3"),
    # poly resistor (divider)
    ("poly.9",       0.48,  "magic", "poly resistor spacing to poly and diffusion"),
    ("licon.1c + li.5", 2.16, "magic", "poly resistor contact past its body"),
    ("urpm.1a",      1.27,  "deck",  "urpm width"),
    ("urpm.2",       0.84,  "deck",  "urpm spacing"),
    ("cif.xpc",      0.08,  "cif",   "resistor contact grown into the poly.res marker"),
    ("cif.urpm",     0.20,  "cif",   "urpm grown around resistor poly"),
    ("cif.npc.res",  0.095, "cif",   "npc grown around resistor poly"),
    ("cif.slot",     0.19,  "cif",   "resistor contact slot width"),
    ("cif.slot.space", 0.52, "cif",  "resistor contact slot spacing"),
    # implants and wells
    ("nsdm.1",       0.38,  "deck",  "nsdm spacing"),
    ("nsdm.2",       0.38,  "deck",  "nsdm width"),
    ("psdm.1",       0.38,  "deck",  "psdm spacing"),
    ("psdm.2",       0.38,  "deck",  "psdm width"),
    ("cif.sdm",      0.125, "cif",   "implant grown around diff and tap"),
    ("hvi.1",        0.60,  "deck",  "hvi width"),
    ("hvi.2a",       0.70,  "deck",  "hvi spacing"),
    ("cif.hvi",      0.185, "cif",   "hvi grown around diff and tap"),
    ("hvntm.1",      0.70,  "deck",  "hvntm width"),
    ("hvntm.2",      0.70,  "deck",  "hvntm spacing"),
    ("cif.hvntm",    0.185, "cif",   "hvntm grown around 5 V n-diff"),
    ("nwell.1",      0.84,  "deck",  "nwell width"),
    ("nwell.2a",     1.27,  "deck",  "nwell spacing"),
    ("nwell.8",      2.00,  "magic", "5 V nwell spacing"),
]

RULES = {name: value for name, value, _, _ in _RULES}
CHECKER = {name: checker for name, _, checker, _ in _RULES}
MEANING = {name: meaning for name, _, _, meaning in _RULES}

DECK = os.path.join(PDK, "libs.tech", "klayout", "drc", "sky130A_mr.drc")
TECH = os.path.join(PDK, "libs.tech", "magic", "sky130A.tech")


class RuleError(ValueError):
    pass


def nm(name):
    """Rule value in nanometres, rounded to the grid."""
    if name not in RULES:
        raise RuleError(f"unknown rule {name!r}")
    value = round(RULES[name] * 1000)
    if value % GRID_NM:
        raise RuleError(f"rule {name} = {RULES[name]} um is off the {GRID_NM} nm grid")
    return value


def nm2(name):
    """Area rule in square nanometres."""
    if name not in RULES:
        raise RuleError(f"unknown rule {name!r}")
    return round(RULES[name] * 1e6)


def layer(name):
    if name not in LAYERS:
        raise RuleError(f"unknown layer {name!r}")
    return LAYERS[name]


def to_nm(value_um, argument):
    """A size in um as whole nanometres on the grid, or a clear error."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise RuleError(f"{argument} must be a number of um, got {value_um!r}")
    if not math.isfinite(value_um):
        raise RuleError(f"{argument} = {value_um} must be a finite number of um")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise RuleError(f"{argument} = {value_um} um is off the {GRID_NM / 1000} um grid")
    return value


def snap_up(value):
    return -(-value // GRID_NM) * GRID_NM


# -----------------------------------------------------------------------------
# Cell names
# -----------------------------------------------------------------------------

# The GDSII stream format allows structure names of up to 32 characters.
NAME_LENGTH = 32
NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CellNameError(ValueError):
    pass


def check_name(name):
    """A cell name that is both a SPICE subcircuit name and a GDS structure name."""
    if not isinstance(name, str):
        raise CellNameError(f"cell name must be a string, got {name!r}")
    if not NAME_PATTERN.fullmatch(name):
        raise CellNameError(f"cell name {name!r} must start with a letter and hold only "
                            f"letters, digits and underscores")
    if len(name) > NAME_LENGTH:
        raise CellNameError(f"cell name {name!r} is {len(name)} characters long, "
                            f"over the {NAME_LENGTH} of a GDS structure name")
    return name


# -----------------------------------------------------------------------------
# Current density
# -----------------------------------------------------------------------------

# DC average limits at Tj = 90 C from the kit's standard-cell technology LEF,
# in mA per via for cuts and mA per um of width for metals. li1 and licon
# carry no limit there.
CURRENT_LEF = os.path.join(PDK, "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
LEF_KELVIN = 363.15

DC_LIMITS = {
    "mcon": (0.36, "via"),
    "met1": (2.8,  "um"),
    "via":  (0.29, "via"),
    "met2": (2.8,  "um"),
    "via2": (0.48, "via"),
    "met3": (6.8,  "um"),
    "via3": (0.48, "via"),
    "met4": (6.8,  "um"),
}

# The project derates the LEF limits to Tj = 125 C with Black's equation
# (Ea = 0.9 eV, n = 2). The kit states no limit at 125 C, so the derating is
# the project's assumption.
HOT_KELVIN     = 398.15
ACTIVATION_EV  = 0.9
BLACK_EXPONENT = 2
BOLTZMANN_EV   = 8.617333262e-5
DERATING = math.exp(-(ACTIVATION_EV / (BLACK_EXPONENT * BOLTZMANN_EV)) * (1 / LEF_KELVIN - 1 / HOT_KELVIN))


def current_limit(layer_name):
    """Derated DC limit at 125 C in A per via or A per um, and its unit."""
    if layer_name not in DC_LIMITS:
        raise RuleError(f"no current limit for layer {layer_name!r}, expected one of {sorted(DC_LIMITS)}")
    value, unit = DC_LIMITS[layer_name]
    return value * 1e-3 * DERATING, unit
