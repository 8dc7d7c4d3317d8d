# =============================================================================
# search.py : design search of the current-amplifier LDO
# =============================================================================

import argparse
import functools
import math
import os
import sys
from dataclasses import asdict, dataclass, replace

import numpy as np

from inshape.sizing import damping, loopmodel, oppoints, point
from inshape.sizing.loopmodel import Elements

# -----------------------------------------------------------------------------
# Operating conditions
# -----------------------------------------------------------------------------

VINS = (2.1, 3.6)
LOADS = (50e-6, 200e-6, 1e-3, 5e-3, 20e-3)
CLOADS = (100e-12, 500e-12)
VOUT = 1.8
VREF = 1.2
BETA = 2 / 3
DIVIDER = 360e3

# xhigh_po is 2 kOhm per square, +-15 % at the corners
RESISTOR = {"typ": 1.0, "high": 1.15, "low": 0.85}

# MiM area coefficient at the corners, the kit's sw_cap_mim_ca over 2 fF/um2
CAPACITOR = {"typ": 1.0, "high": 1.115, "low": 0.89}

# Bias current at each corner over its value at tt: the NMOS unit current of
# ldo_bias at VIN = 2.1 V, from tests/test_bias.py (test_unit_current_spread).
# It falls with temperature, because ngspice gives the kit's xhigh_po body no
# temperature coefficient and the generator's current follows a VGS.
BIAS_SPREAD = {"tt": 1.0, "tt_cold": 1.092, "tt_hot": 0.855, "ss_cold": 0.968,
               "ss_hot": 0.760, "ff_cold": 1.261, "ff_hot": 0.986}

# The bias generator draws about ten of its own units from VIN (four on M1
# and the resistor, one each on Q, PC, NB and PB, and the rest in the
# start-up chain and the devices' own VDS dependence): 2.49 uA with units of
# 250 nA and 4.73 uA with units of 500 nA at tt and 3.6 V in its testbench.
BIAS_GENERATOR_UNITS = 9.9
BIAS_GENERATOR_MAX = 5e-6

# fixed consumer at tt, before the bias spread
DETECTOR = 1e-6

# mismatch of the threshold, V m
AVT = {"nfet": 8.2e-9, "pfet": 12e-9}

# characterised drain-source voltages
VDS_LOW, VDS_HIGH = oppoints.UNIT_VDS[0], oppoints.UNIT_VDS[-1]

# -----------------------------------------------------------------------------
# Fixed devices
# -----------------------------------------------------------------------------

# EA input finger: kind, w and l (um)
EA_PAIR = ("nfet", 10, 4)
CG_FINGERS = 2
FOLD_FINGERS = 4

# CA input level at Ib (V), set by the resistor under the common-gate replica
CA_INPUT_LEVEL = 0.3

# Gate capacitance on NB of the bias generator's four start-up pull-ups, which
# are 0.42 um by 20 um and fully on, so the unit table does not hold them.
# 87 fF at tt, 3.6 V and 50 uA in the .op of tests/test_model_nodes.py.
START_UP_GATES = 87e-15

# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------

PM_LOWEST_LOAD = 55.0
PM_EVERY_LOAD = 45.0
Q_MAX = 0.9
Q_FLAT = 1 / math.sqrt(2)
MIRROR_OVER_INTERNAL = 5.0
DOUBLET_OVER_CROSSOVER = 5.0
GATE_GAIN_MIN = 100.0
NOISE_MAX = 200e-9
OFFSET_MAX = 6e-3
IQ_MAX = 70e-6

# The least closed-loop damping ratio gives the step-equivalent margin that
# the loopgain bench reads. The schematic is sized for 50 deg of it, and the
# model's least damping read up to 0.06 above the bench's step fit at 50 uA
# and 200 uA, so the model is held that much higher.
STEP_MARGIN = 50.0
DAMPING_GAP = 0.06


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    i_ea: float               # EA tail current at tt, A
    k: int                    # CA mirror ratio
    ib: float                 # CA input branch current at tt, A
    unit: tuple               # CA finger (w, l), um
    cc: float = 0.0           # F
    cm: float = 0.0           # F
    pair_fingers: int = 4     # EA input fingers a side, 10 um by 4 um
    load_unit: tuple = (4, 4) # EA load finger (w, l), um
    load_fingers: int = 4     # EA load fingers a side

    def inputs(self):
        """Fingers of the 1:K mirror's input side: one pair for an even ratio, two for an odd one."""
        return 2 if self.k % 2 == 0 else 4


@dataclass(frozen=True)
class Point:
    corner: str
    vin: float
    load: float
    cload: float

    def __str__(self):
        return f"{self.corner}, {self.vin:g} V, {_si(self.load, 'A')}, {_si(self.cload, 'F')}"


# -----------------------------------------------------------------------------
# Device look-ups
# -----------------------------------------------------------------------------

class Kit:
    """The committed operating-point tables, with cached look-ups."""

    def __init__(self, folder=None):
        self.folder = folder or os.path.join(_root(), "tests", "cases")
        self.pass_table, self.unit_table = oppoints.load(self.folder)
        self.corners = sorted({row["corner"] for row in _rows(self.pass_table)}, key=_corner_order)
        self.resistor = {row["corner"]: RESISTOR[_corner_res(row["corner"])] for row in _rows(self.pass_table)}
        self.capacitor = {row["corner"]: CAPACITOR[_corner_cap(row["corner"])] for row in _rows(self.pass_table)}
        missing = sorted(set(self.corners) ^ set(BIAS_SPREAD))
        if missing:
            raise SizingError(f"{self.folder}: corners {', '.join(missing)} are not both in the table "
                              f"and in the bias spread")

    @functools.lru_cache(maxsize=None)
    def passing(self, corner, vin, load):
        return dict(oppoints.pass_point(self.pass_table, corner, vin, load))

    @functools.lru_cache(maxsize=None)
    def unit(self, corner, kind, w, l, current, vds):
        return dict(oppoints.unit_point(self.unit_table, corner, kind, w, l, current, vds))


def _rows(table):
    return table if isinstance(table, list) else [dict(zip(table.dtype.names, row)) for row in table]


def _root():
    return os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def _corner_res(name):
    return _corner_setting(name, "res")


def _corner_cap(name):
    return _corner_setting(name, "cap")


def _corner_setting(name, key):
    for corner in oppoints.spec_corners():
        if corner["name"] == name:
            return corner.get(key, "typ")
    raise SizingError(f"corner {name} is not in the specification's corner list")


def _corner_order(name):
    names = [corner["name"] for corner in oppoints.spec_corners()]
    if name not in names:
        raise SizingError(f"corner {name} is not in the specification's corner list")
    return names.index(name)


def _clamp(vds, notes):
    if vds < VDS_LOW:
        notes.add(f"drain-source voltage {vds:.2f} V taken at {VDS_LOW} V, which understates its gds")
        return VDS_LOW
    return min(vds, VDS_HIGH)


# -----------------------------------------------------------------------------
# Element values
# -----------------------------------------------------------------------------

def elements(kit, design, point, ratio=None, notes=None):
    """Loop elements at one point; ratio replaces K, as the mirror fault does.

    A ratio of 0 removes the CA from the gate node, which gives the
    plain-Miller comparison.
    """
    notes = set() if notes is None else notes
    k = design.k if ratio is None else ratio
    spread = BIAS_SPREAD[point.corner]
    corner = point.corner
    passing = kit.passing(corner, point.vin, point.load)
    vgate = passing["vgate"]

    # error amplifier
    amplifier = balanced_ota(kit, design, point, notes)
    gm1 = amplifier["gm1"]
    conductance = amplifier["conductance"]
    capacitance = amplifier["capacitance"]

    # current amplifier
    w, l = design.unit
    ib = design.ib * spread
    inputs = design.inputs()
    cg = kit.unit(corner, "nfet", w, l, ib / CG_FINGERS, 0.6)
    fold_vgs = kit.unit(corner, "pfet", w, l, ib / FOLD_FINGERS, 0.6)["vgs"]
    fold = kit.unit(corner, "pfet", w, l, ib / FOLD_FINGERS, _clamp(fold_vgs, notes))
    sink_vgs = kit.unit(corner, "nfet", w, l, ib / inputs, 0.6)["vgs"]
    sink = kit.unit(corner, "nfet", w, l, ib / inputs, _clamp(sink_vgs, notes))
    gca = CG_FINGERS * (cg["gm"] + cg["gmb"])
    cx = CG_FINGERS * (cg["cgg"] - cg["cgd_gate"] + cg["cdd"])
    gmp = FOLD_FINGERS * fold["gm"]
    cp = (2 * FOLD_FINGERS * fold["cgg"] + FOLD_FINGERS * (fold["cdd"] - fold["cgd_gate"])
          + CG_FINGERS * cg["cdd"])
    gmn = inputs * sink["gm"]
    cn = (inputs * (1 + k) * sink["cgg"] + inputs * (sink["cdd"] - sink["cgd_gate"])
          + FOLD_FINGERS * fold["cdd"])
    gate = input_gate(kit, design, point, cg, notes)
    lines = bias_lines(kit, design, point, amplifier, gate, notes)
    if k:
        output = kit.unit(corner, "nfet", w, l, ib / inputs, _clamp(vgate, notes))
        cancel = kit.unit(corner, "pfet", w, l, ib / FOLD_FINGERS, _clamp(point.vin - vgate, notes))
        conductance += inputs * k * output["gds"] + FOLD_FINGERS * k * cancel["gds"]
        capacitance += inputs * k * output["cdd"] + FOLD_FINGERS * k * cancel["cdd"]

    # divider tap, loaded by the whole gate of the pair's fingers on FBMID
    divider = DIVIDER * kit.resistor[corner]
    tap = 1 / (BETA * (1 - BETA) * divider * amplifier["input"])

    # pass device and a resistive load, as the benches draw it
    return Elements(
        gm1=gm1, R1=1 / conductance, C1=passing["cgg"] - passing["cgd_gate"] + capacitance,
        gca=gca, Cx=cx, K=k, gmp=gmp, Cp=cp, gmn=gmn, Cn=cn,
        Cc=design.cc * kit.capacitor[corner] if k else 0.0, Cm=design.cm * kit.capacitor[corner],
        gm2=passing["gm"], R2=1 / (passing["gds"] + 1 / divider + point.load / VOUT),
        C2=point.cload + passing["cdd"] - passing["cgd_gate"], Cgd=passing["cgd_gate"], beta=BETA,
        gcg=CG_FINGERS * cg["gm"], Gb=gate["conductance"], Cb=gate["capacitance"],
        Cgs=CG_FINGERS * cg["cgs_gate"],
        Cdg=passing["cgd"], Pea=amplifier["pmos_pole"], Nea=amplifier["nmos_pole"], Pfb=tap, **lines)


def input_gate(kit, design, point, cg, notes=None):
    """Conductance and capacitance of the common-gate input's gate node (CAB).

    The replica is a diode standing on the level resistor, whose top
    follows the gate by a share R gm / (1 + R (gm + gmb)). The replica's
    gate and drain are seen across the rest of that share, their
    capacitance to the bulk in full, and the source of Ib adds its drain.
    """
    notes = set() if notes is None else notes
    corner = point.corner
    w, l = design.unit
    ib = design.ib * BIAS_SPREAD[corner]
    resistor = CA_INPUT_LEVEL / design.ib * kit.resistor[corner]
    replica = kit.unit(corner, "nfet", w, l, ib / CG_FINGERS, _clamp(cg["vgs"], notes))
    source = kit.unit(corner, "pfet", w, l, ib, _clamp(point.vin - ib * resistor - cg["vgs"], notes))
    diode = CG_FINGERS * (replica["gm"] + replica["gds"])
    body = CG_FINGERS * replica["gmb"]
    follows = resistor * diode / (1 + resistor * (diode + body))
    own = replica["cgg"] + replica["cdd"] - replica["cgd_gate"] - replica["cgd"]
    bulk = replica["cgg"] - replica["cgd_gate"] - replica["cgs_gate"] + replica["cdd"] - replica["cgd_gate"]
    return {
        "conductance": diode / (1 + resistor * (diode + body)) + source["gds"],
        "capacitance": CG_FINGERS * (cg["cgg"] + (1 - follows) * own + follows * bulk) + source["cdd"],
        "source": source,
        "level": ib * resistor,
    }


def bias_lines(kit, design, point, amplifier, gate, notes=None):
    """Cline, Pnb and Ppb of the path from the EA input through NB and PB into the common-gate gate.

    The tail follows the EA input by the share that balanced_ota gives and
    drives NB through the tail units' gate-drain capacitance. NB sits on a
    diode unit and is mirrored by one unit into PB, which sits on a PMOS
    diode unit and sets the source of Ib on the common-gate gate. gate is
    what input_gate gives.
    """
    notes = set() if notes is None else notes
    corner = point.corner
    w, l = design.unit
    ib = design.ib * BIAS_SPREAD[corner]
    k = design.k
    vgate = kit.passing(corner, point.vin, point.load)["vgate"]
    units = round(design.i_ea / design.ib)

    # NB: diode, tail units, CA sink, the mirror into PB and the start-up pull-ups
    tail = kit.unit(corner, "nfet", w, l, ib, _clamp(amplifier["tail"], notes))
    vgs = kit.unit(corner, "nfet", w, l, ib, 0.6)["vgs"]
    diode_n = kit.unit(corner, "nfet", w, l, ib, _clamp(vgs, notes))
    sink = kit.unit(corner, "nfet", w, l, ib, _clamp(gate["level"], notes))
    vsg = kit.unit(corner, "pfet", w, l, ib, 0.6)["vgs"]
    mirror = kit.unit(corner, "nfet", w, l, ib, _clamp(point.vin - vsg, notes))
    conductance_n = diode_n["gm"] + diode_n["gds"]
    capacitance_n = (units * tail["cgg"] + sink["cgg"] + mirror["cgg"] + START_UP_GATES
                     + diode_n["cgg"] + diode_n["cdd"] - diode_n["cgd_gate"] - diode_n["cgd"])

    # PB: diode, the K cancelling fingers and the source of Ib
    diode_p = kit.unit(corner, "pfet", w, l, ib, _clamp(vsg, notes))
    cancel = kit.unit(corner, "pfet", w, l, ib, _clamp(point.vin - vgate, notes))
    source = gate["source"]
    conductance_p = diode_p["gm"] + diode_p["gds"]
    capacitance_p = (k * cancel["cgg"] + source["cgg"] + mirror["cdd"]
                     + diode_p["cgg"] + diode_p["cdd"] - diode_p["cgd_gate"] - diode_p["cgd"])

    drive = amplifier["tail_share"] * units * tail["cgd_gate"]
    return {
        "Cline": drive * mirror["gm"] * source["gm"] / (conductance_n * conductance_p),
        "Pnb": conductance_n / capacitance_n,
        "Ppb": conductance_p / capacitance_p,
    }


def balanced_ota(kit, design, point, notes=None):
    """Small-signal figures of the balanced EA at one point.

    Each input drain sits on a PMOS diode. One diode is mirrored 1:1 to the
    PMOS output, the other through a PMOS copy and an NMOS diode to the NMOS
    output, and both outputs drive the gate node. Returns gm1, the gate
    capacitance of one input side, the two output devices' conductance and
    capacitance on the gate node, and the angular frequencies of the PMOS and
    NMOS diode nodes.
    """
    notes = set() if notes is None else notes
    spread = BIAS_SPREAD[point.corner]
    corner = point.corner
    vgate = kit.passing(corner, point.vin, point.load)["vgate"]
    w, l = design.load_unit
    fingers = design.load_fingers
    current = design.i_ea / 2 * spread / fingers

    # diode loads
    pmos_vsg = kit.unit(corner, "pfet", w, l, current, 0.6)["vgs"]
    pmos_diode = kit.unit(corner, "pfet", w, l, current, _clamp(pmos_vsg, notes))
    nmos_vgs = kit.unit(corner, "nfet", w, l, current, 0.6)["vgs"]
    nmos_diode = kit.unit(corner, "nfet", w, l, current, _clamp(nmos_vgs, notes))
    pmos_copy = kit.unit(corner, "pfet", w, l, current, _clamp(point.vin - nmos_vgs, notes))

    # input pair
    kind, pair_w, pair_l = EA_PAIR
    pair_current = design.i_ea / 2 * spread / design.pair_fingers
    # the pair's sources stand above the bulk, which raises its VGS by gmb / gm of the rise
    lifted = kit.unit(corner, kind, pair_w, pair_l, pair_current, 0.6)
    tail = (VREF - lifted["vgs"]) / (1 + lifted["gmb"] / lifted["gm"])
    pair = kit.unit(corner, kind, pair_w, pair_l, pair_current,
                    _clamp(point.vin - pmos_vsg - tail, notes))

    # outputs on the gate node
    pmos_out = kit.unit(corner, "pfet", w, l, current, _clamp(point.vin - vgate, notes))
    nmos_out = kit.unit(corner, "nfet", w, l, current, _clamp(vgate, notes))

    # diode nodes, each diode's gate with the gate of its copy
    pmos_node = (2 * fingers * pmos_diode["cgg"] + fingers * (pmos_diode["cdd"] - pmos_diode["cgd_gate"])
                 + design.pair_fingers * pair["cdd"])
    nmos_node = (2 * fingers * nmos_diode["cgg"] + fingers * (nmos_diode["cdd"] - nmos_diode["cgd_gate"])
                 + fingers * pmos_copy["cdd"])
    return {
        "gm1": design.pair_fingers * pair["gm"],
        "input": design.pair_fingers * pair["cgg"],
        "tail": tail,
        "tail_share": pair["gm"] / (2 * (pair["gm"] + pair["gmb"])),
        "conductance": fingers * (pmos_out["gds"] + nmos_out["gds"]),
        "capacitance": fingers * (pmos_out["cdd"] + nmos_out["cdd"]),
        "pmos_pole": fingers * pmos_diode["gm"] / pmos_node,
        "nmos_pole": fingers * nmos_diode["gm"] / nmos_node,
    }


def points(kit):
    return [Point(corner, vin, load, cload) for corner in kit.corners for vin in VINS
            for load in LOADS for cload in CLOADS]


# -----------------------------------------------------------------------------
# Figures over every point
# -----------------------------------------------------------------------------

@dataclass
class Figure:
    value: float
    where: object

    def __str__(self):
        return f"{self.value:.4g} at {self.where}"


def lowest(pairs):
    """The least value and where it occurs, from (value, where) pairs."""
    return _pick(pairs, min)


def highest(pairs):
    """The greatest value and where it occurs, from (value, where) pairs."""
    return _pick(pairs, max)


def _pick(pairs, choose):
    pairs = list(pairs)
    if not pairs:
        raise SizingError("no figures to choose from")
    value, where = choose(pairs, key=lambda pair: pair[0])
    return Figure(value, where)


def batch(kit, design, at, ratio=None, notes=None):
    """Elements at every point as one array-valued Elements."""
    return loopmodel.stack(elements(kit, design, point, ratio, notes) for point in at)


def capacitor_scale(kit, at):
    """MiM value at each point's corner over its nominal value."""
    return np.array([kit.capacitor[point.corner] for point in at])


def capacitors(values, design, scale):
    """The design's Cc and Cm at each point's corner, Cc dropped where K is 0."""
    return np.where(values.K > 0, design.cc * scale, 0.0), design.cm * scale


def with_capacitors(values, design, scale):
    """Array elements with the design's Cc and Cm at each point's corner, Cc dropped where K is 0."""
    cc, cm = capacitors(values, design, scale)
    return replace(values, Cc=cc, Cm=cm)


def margins(kit, design, at, ratio=None, values=None):
    values = batch(kit, design, at, ratio) if values is None else \
        with_capacitors(values, design, capacitor_scale(kit, at))
    found, _ = loopmodel.batch_phase_margin(values)
    return list(zip(found.tolist(), at))


def qualities(kit, design, at, values=None):
    values = batch(kit, design, at) if values is None else with_capacitors(values, design, capacitor_scale(kit, at))
    return list(zip(loopmodel.batch_internal_quality(values).tolist(), at))


def mirror_room(kit, design, at, values=None):
    """Lower CA mirror pole over the internal loop's crossover.

    Above its input pole gca / Cc the CA's current falls with frequency. At
    heavy loads the internal loop crosses over far above that pole, carried
    by Cm, and there the CA input pole is the frequency that the mirror poles
    are measured against.
    """
    values = batch(kit, design, at) if values is None else values
    crossover = loopmodel.batch_internal_crossover(values, "inner")
    reach = np.minimum(np.where(crossover > 0, crossover, np.inf), values.gca / np.where(values.Cc > 0, values.Cc, 1e-30))
    pole = np.minimum(*loopmodel.mirror_poles(values))
    return list(zip((pole / reach).tolist(), at))


def doublet_ratios(pmos, nmos, crossover):
    """Lower EA diode-node pole over the outer loop's crossover, point by point."""
    arrays = [np.asarray(value, dtype=float) for value in (pmos, nmos, crossover)]
    for name, values in zip(("PMOS diode pole", "NMOS diode pole", "outer-loop crossover"), arrays):
        if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise SizingError(f"{name} must be a positive finite frequency at every point")
    pmos, nmos, crossover = np.broadcast_arrays(*arrays)
    return np.minimum(pmos, nmos) / crossover


def ea_doublets(kit, design, at):
    """Angular frequencies of the EA's PMOS and NMOS diode nodes at each point."""
    found = [balanced_ota(kit, design, point) for point in at]
    return (np.array([entry["pmos_pole"] for entry in found]),
            np.array([entry["nmos_pole"] for entry in found]))


def doublet_room(kit, design, at, values=None, response=None):
    """Lower EA diode-node pole over the highest outer-loop crossover.

    The two diode nodes form a pole-zero doublet that the five-node model
    leaves out, so they are held well above the loop's crossover instead.
    values and response, where given, are the design's elements at the
    points and their loop gain.
    """
    values = batch(kit, design, at) if values is None else values
    response = loopmodel.batch_response(values) if response is None else response
    crossover = loopmodel.highest_crossovers(response)
    return list(zip(doublet_ratios(values.Pea, values.Nea, crossover).tolist(), at))


def ca_return_ratio(kit, design, at):
    """Largest magnitude over frequency of the CA output current's return ratio.

    Under 1 the CA's own loop has no crossover, so its mirror poles cannot
    make it ring, and mirror_room measures them against the stricter of the
    internal loop's crossover and the CA input pole.
    """
    values = batch(kit, design, at)
    found = np.abs(loopmodel.batch_response(values, "ca")).max(axis=1)
    return list(zip(found.tolist(), at))


def closed_loop_damping(kit, design, at):
    """Least damping ratio of the closed-loop poles, negative for a pole in the right half plane."""
    return list(zip(batch_damping(batch(kit, design, at)).tolist(), at))


def batch_damping(values):
    return loopmodel.batch_damping(loopmodel.batch_closed_loop_poles(values))


def damping_for(margin):
    """Damping ratio whose step-equivalent margin is margin degrees."""
    most = damping.equivalent_margin(1.0)
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 < margin <= most:
        raise SizingError(f"step-equivalent margin {margin!r} must lie above 0 and at most {most:.1f} deg")
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if damping.equivalent_margin(middle) < margin:
            low = middle
        else:
            high = middle
    return high


DAMPING_MIN = damping_for(STEP_MARGIN) + DAMPING_GAP


def gate_gains(kit, design):
    """EA gain to the gate at VIN = 2.1 V, ss_hot and ff_hot, CA output devices included."""
    found = []
    for corner in ("ss_hot", "ff_hot"):
        for load in LOADS:
            point = Point(corner, 2.1, load, CLOADS[0])
            values = elements(kit, design, point)
            found.append((values.gm1 * values.R1, point))
    return found


def ca_noise(kit, design, corner, vin=2.1):
    """CA noise at VOUT at 10 kHz, 1.5 sqrt(K^2 sum(i_in^2) + sum(i_out^2)) / gm1, V/rtHz.

    The input side is the bias sink of the common-gate branch, both sides of
    the PMOS fold, the 1:K mirror's input and the PB reference (the bias
    generator's NMOS unit and PMOS diode), each multiplied by K at the gate,
    the last through the K units of the cancelling source. The common-gate device's own noise is left out, because its source
    sees the high impedance of the sink and Cc at 10 kHz.
    """
    spread = BIAS_SPREAD[corner]
    w, l = design.unit
    ib = design.ib * spread
    inputs = design.inputs()

    def density(kind, fingers, current):
        return fingers * kit.unit(corner, kind, w, l, current / fingers, 0.6)["noise_10k"] ** 2

    input_side = (density("nfet", CG_FINGERS, ib) + 2 * density("pfet", FOLD_FINGERS, ib)
                  + density("nfet", inputs, ib) + density("nfet", 1, ib) + density("pfet", 1, ib))
    output_side = (density("nfet", inputs * design.k, design.k * ib)
                   + density("pfet", FOLD_FINGERS * design.k, design.k * ib))
    gm1 = balanced_ota(kit, design, Point(corner, vin, LOADS[0], CLOADS[0]))["gm1"]
    return 1 / BETA * math.sqrt(design.k ** 2 * input_side + output_side) / gm1


def ca_offset(kit, design, corner="tt", vin=3.6):
    """Sigma of VOUT from CA mismatch, 1.5 K sigma(delta I) / gm1, V.

    Four current copies set the net current into the gate: the sink of the
    common-gate branch against its reference, the PMOS fold, the 1:K mirror
    and the cancelling source against its reference. The references are
    taken as large as the devices they feed.
    """
    w, l = design.unit
    area = w * l * 1e-12
    ib = design.ib * BIAS_SPREAD[corner]
    inputs = design.inputs()

    def relative(kind, fingers_in, fingers_out, current):
        unit = kit.unit(corner, kind, w, l, current, 0.6)
        return unit["gm"] / current * AVT[kind] * math.sqrt(1 / (fingers_in * area) + 1 / (fingers_out * area))

    errors = [relative("nfet", CG_FINGERS, CG_FINGERS, ib / CG_FINGERS),
              relative("pfet", FOLD_FINGERS, FOLD_FINGERS, ib / FOLD_FINGERS),
              relative("nfet", inputs, inputs * design.k, ib / inputs),
              relative("pfet", FOLD_FINGERS, FOLD_FINGERS * design.k, ib / FOLD_FINGERS)]
    sigma = design.k * ib * math.sqrt(sum(error ** 2 for error in errors))
    gm1 = balanced_ota(kit, design, Point(corner, vin, LOADS[0], CLOADS[0]))["gm1"]
    return 1 / BETA * sigma / gm1


def generator_current(design, corner):
    """VIN current of the bias generator at a corner, A."""
    return BIAS_GENERATOR_UNITS * design.ib * BIAS_SPREAD[corner]


def generator_worst(design):
    return highest((generator_current(design, corner), corner) for corner in BIAS_SPREAD)


def quiescent(kit, design, corner="ff_hot", vin=3.6):
    """VIN current at 50 uA of load less the load, A.

    The EA draws twice its tail current, because the PMOS copy and the
    output branch each carry half of it again.
    """
    spread = BIAS_SPREAD[corner]
    divider = VOUT / (DIVIDER * kit.resistor[corner])
    return (generator_current(design, corner) + spread * (DETECTOR + 2 * design.i_ea + (design.k + 2) * design.ib)
            + divider)


# -----------------------------------------------------------------------------
# Design procedure
# -----------------------------------------------------------------------------

def flat_cm(values, design, scale, target=Q_FLAT, least=None, high=80e-12, steps=10, sweep=None):
    """Least Cm that holds the internal loop's Q at or under target at every point, or None.

    With least set, the closed-loop damping ratio must also reach it at
    every point. sweep, where given, is loopmodel.Sweep(values).
    """
    sweep = loopmodel.Sweep(values) if sweep is None else sweep

    def holds(cm):
        return sweep.damped(*capacitors(values, replace(design, cm=cm), scale), target, least)

    if not holds(high):
        return None
    low = 0.0
    if holds(low):
        return low
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def starting_cc(kit, design, margin=PM_LOWEST_LOAD):
    """Cc from the no-buffer design equations at 50 uA and 500 pF.

    The outer loop's second pole is gm2 / CL once the internal loop has
    closed, and its unity-gain frequency is beta gm1 / Ceq, so a margin PM
    needs Ceq = beta gm1 CL tan(PM) / gm2. A flat internal loop takes
    Cm + Cgd = K Cc, so Ceq = 2 K Cc.
    """
    needed = []
    for corner in kit.corners:
        for vin in VINS:
            point = Point(corner, vin, LOADS[0], CLOADS[-1])
            values = elements(kit, design, point)
            needed.append(BETA * values.gm1 * values.C2 * math.tan(math.radians(margin)) / values.gm2)
    return max(needed) / (2 * design.k)


def size(kit, design, at=None, margin=PM_LOWEST_LOAD, steps=6):
    """Cc and Cm of one CA operating point: the least Cc whose flat, damped Cm meets the margin.

    Returns the design with cc and cm set, or None where no Cc up to four
    times the starting value meets it.
    """
    at = at or points(kit)
    values = batch(kit, design, at)
    sweep = loopmodel.Sweep(values)
    scale = capacitor_scale(kit, at)
    lowest_load = np.array([point.load == LOADS[0] and point.cload == CLOADS[-1] for point in at])
    if not lowest_load.any():
        raise SizingError("the points hold no point at the lowest load and the largest load capacitance")
    limits = np.where(lowest_load, max(margin, PM_EVERY_LOAD), PM_EVERY_LOAD)
    start = starting_cc(kit, design, margin)
    low, high = start / 4, start * 4

    def trial(cc):
        cm = flat_cm(values, replace(design, cc=cc), scale, least=DAMPING_MIN, sweep=sweep)
        if cm is None:
            return None
        sized = replace(design, cc=cc, cm=cm)
        return sized if sweep.margins_meet(*capacitors(values, sized, scale), limits) else None

    best = trial(high)
    if best is None:
        return None
    for _ in range(steps):
        middle = math.sqrt(low * high)
        found = trial(middle)
        if found is None:
            low = middle
        else:
            high, best = middle, found
    return best


def plain_miller(kit, design, target, at=None, steps=30):
    """Cm with no CA (K = 0) whose lowest margin equals target, or None above 1 nF."""
    at = at or points(kit)
    values = batch(kit, design, at, ratio=0)
    scale = capacitor_scale(kit, at)

    def worst(cm):
        found, _ = loopmodel.batch_phase_margin(with_capacitors(values, replace(design, cc=0.0, cm=cm), scale))
        return float(found.min())

    low, high = 0.0, 1e-9
    if worst(high) < target:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if worst(middle) >= target:
            high = middle
        else:
            low = middle
    return high


# -----------------------------------------------------------------------------
# Compensation levers
# -----------------------------------------------------------------------------

LEVER_FACTOR = 1.5
# the lightest load plus the bleeder is the pass table's 200 uA row
BLEEDER = LOADS[1] - LOADS[0]
STRETCH_CAPACITANCE = 4e-12


@dataclass
class Lever:
    name: str
    damping: float
    margin: float
    quiescent: float
    drawn: float


def drawn_capacitance(design):
    """Cc plus Cm as the MiM arrays draw them, nominal, F."""
    from inshape.primitives import mimarray

    return sum(mimarray.choose(value).value for value in (design.cc, design.cm) if value > 0)


def least_damped(kit, design, at=None):
    """The point of least closed-loop damping."""
    at = at or points(kit)
    return lowest(closed_loop_damping(kit, design, at)).where


def levers(kit, design, where, plain=None):
    """Each lever alone at one point, beside the design itself.

    The bleeder is a resistor on VOUT, counted in the quiescent current, and
    applies only at the lightest load, where the pass table has the sum. The
    plain-Miller case draws no CA branch current, and its bias generator stays.
    """
    if where.load != LOADS[0]:
        raise SizingError(f"levers are set at the lightest load, {_si(LOADS[0], 'A')}, not at {where}")
    grown = LEVER_FACTOR
    cases = [
        ("design point", design, where, 0.0, None),
        (f"Cm x {grown:g}", replace(design, cm=design.cm * grown), where, 0.0, None),
        (f"Cc x {grown:g}", replace(design, cc=design.cc * grown), where, 0.0, None),
        (f"Ib x {grown:g}", replace(design, ib=design.ib * grown), where, 0.0, None),
        (f"K x {grown:g}", replace(design, k=round(design.k * grown)), where, 0.0, None),
        (f"bleeder of {_si(BLEEDER, 'A')}", design, replace(where, load=where.load + BLEEDER), BLEEDER, None),
    ]
    if plain is not None:
        cases.append(("plain Miller, K = 0", replace(design, cc=0.0, cm=plain), where, 0.0, 0))
    found = []
    for name, changed, point, bleeder, ratio in cases:
        values = batch(kit, changed, [point], ratio=ratio)
        margin, _ = loopmodel.batch_phase_margin(values)
        current = quiescent(kit, changed) + bleeder
        if ratio == 0:
            current -= BIAS_SPREAD["ff_hot"] * (changed.k + 2) * changed.ib
        found.append(Lever(name, float(batch_damping(values)[0]), float(margin[0]), current,
                           drawn_capacitance(changed)))
    return found


def lever_lines(found, where):
    lines = [f"  Each lever alone at the least damped point ({where}); quiescent current at ff_hot, 3.6 V", "",
             f"  {'lever':<22} {'damping':>8} {'margin deg':>11} {'Iq':>9} {'drawn Cc + Cm':>14}"]
    for lever in found:
        lines.append(f"  {lever.name:<22} {lever.damping:>8.3f} {lever.margin:>11.1f} "
                     f"{_si(lever.quiescent, 'A'):>9} {_si(lever.drawn, 'F'):>14}")
    return lines


def stretch_line(design):
    drawn = drawn_capacitance(design)
    verdict = "met" if drawn <= STRETCH_CAPACITANCE else f"not met ({drawn / STRETCH_CAPACITANCE:.1f} times)"
    label = f"compensation_capacitance, {_si(STRETCH_CAPACITANCE, 'F')}"
    return f"  {label:<34} {_si(drawn, 'F')} drawn, {verdict}"


# -----------------------------------------------------------------------------
# Check of a sized design
# -----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: Figure
    limit: str
    passed: bool


def doublet_row(pairs):
    figure = lowest(pairs)
    return Row("EA mirror pole over outer crossover", figure, f">= {DOUBLET_OVER_CROSSOVER:g}",
               figure.value >= DOUBLET_OVER_CROSSOVER)


def check(kit, design, at=None):
    """Every constraint of the design point, with its worst value and where it occurs."""
    at = at or points(kit)
    notes = set()
    values = batch(kit, design, at, notes=notes)
    response = loopmodel.batch_response(values)
    found, _, _ = loopmodel.response_margins(response)
    quality, damped = loopmodel.batch_quality_and_damping(values)
    rows = []

    figure = lowest((margin, point) for margin, point in zip(found.tolist(), at)
                    if point.load == LOADS[0] and point.cload == CLOADS[-1])
    rows.append(Row("phase margin, 50 uA and 500 pF", figure, f">= {PM_LOWEST_LOAD:g} deg",
                    figure.value >= PM_LOWEST_LOAD))
    figure = lowest(zip(found.tolist(), at))
    rows.append(Row("phase margin, every point", figure, f">= {PM_EVERY_LOAD:g} deg",
                    figure.value >= PM_EVERY_LOAD))
    figure = highest(zip(quality.tolist(), at))
    rows.append(Row("internal-loop Q", figure, f"<= {Q_MAX:g}", figure.value <= Q_MAX))
    figure = lowest(zip(damped.tolist(), at))
    rows.append(Row("closed-loop damping ratio", figure, f">= {DAMPING_MIN:.3g}", figure.value >= DAMPING_MIN))
    figure = lowest(mirror_room(kit, design, at, values))
    rows.append(Row("CA mirror pole over internal crossover", figure, f">= {MIRROR_OVER_INTERNAL:g}",
                    figure.value >= MIRROR_OVER_INTERNAL))
    rows.append(doublet_row(doublet_room(kit, design, at, values, response)))
    figure = lowest(gate_gains(kit, design))
    rows.append(Row("gate-node gain", figure, f">= {GATE_GAIN_MIN:g}", figure.value >= GATE_GAIN_MIN))
    figure = highest((ca_noise(kit, design, corner, vin), f"{corner}, {vin:g} V")
                     for corner in kit.corners for vin in VINS)
    rows.append(Row("CA noise at VOUT, 10 kHz (V/rtHz)", figure, f"< {NOISE_MAX:g}", figure.value < NOISE_MAX))
    figure = Figure(ca_offset(kit, design), "tt, 3.6 V")
    rows.append(Row("CA offset sigma at VOUT (V)", figure, f"< {OFFSET_MAX:g}", figure.value < OFFSET_MAX))
    figure = Figure(quiescent(kit, design), "ff_hot, 3.6 V")
    rows.append(Row("quiescent current (A)", figure, f"< {IQ_MAX:g}", figure.value < IQ_MAX))
    figure = generator_worst(design)
    rows.append(Row("bias generator current (A)", figure, f"<= {BIAS_GENERATOR_MAX:g}",
                    figure.value <= BIAS_GENERATOR_MAX))
    return rows, sorted(notes)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

EA_SEARCH = {
    "i_ea": (6e-6, 8e-6, 10e-6, 12e-6),
    "pair_fingers": (4, 8),
    "load": (((4, 4), 4), ((4, 4), 8), ((4, 8), 8)),
}
CA_SEARCH = {
    "k": (2, 4, 6, 8),
    "ib": (0.15e-6, 0.25e-6, 0.5e-6, 1e-6),
    "unit": ((4, 4), (2, 4), (4, 8)),
}
AMPLIFIERS_KEPT = 2
CAPACITANCE_STEP = 0.5e-12

# Designs that leave this share of the CA noise, CA offset and gate-gain
# budgets free come first. At the least capacitance alone the schematic's
# output sigma came out at 8 mV of its 10 mV, twice the sizing's CA term.
BUDGET_SHARE = 0.7


def cheap_rows(kit, design):
    """Constraints that do not depend on Cc and Cm, as (name, value, passed)."""
    noise = max(ca_noise(kit, design, corner, vin) for corner in kit.corners for vin in VINS)
    offset = ca_offset(kit, design)
    gain = lowest(gate_gains(kit, design)).value
    current = quiescent(kit, design)
    generator = generator_worst(design).value
    return [("CA noise", noise, noise < NOISE_MAX), ("CA offset", offset, offset < OFFSET_MAX),
            ("gate-node gain", gain, gain >= GATE_GAIN_MIN), ("quiescent current", current, current < IQ_MAX),
            ("bias generator current", generator, generator <= BIAS_GENERATOR_MAX)]


def budget_share(kit, design):
    """Largest share of the CA noise, CA offset and gate-gain budgets that a design uses."""
    rows = {name: value for name, value, _ in cheap_rows(kit, design)}
    return max(rows["CA noise"] / NOISE_MAX, rows["CA offset"] / OFFSET_MAX, GATE_GAIN_MIN / rows["gate-node gain"])


def amplifiers(kit, grid=EA_SEARCH):
    """EA sizes by their least gate-node gain, best first, with a nominal CA on the node."""
    found = []
    for i_ea in grid["i_ea"]:
        for fingers in grid["pair_fingers"]:
            for unit, count in grid["load"]:
                design = Design(i_ea, 4, 0.25e-6, (4, 4), pair_fingers=fingers, load_unit=unit,
                                load_fingers=count)
                found.append((lowest(gate_gains(kit, design)).value, design))
    found.sort(key=lambda pair: -pair[0])
    return found


def search(kit, ea_grid=EA_SEARCH, ca_grid=CA_SEARCH, log=None):
    """Sized designs of the grid with the constraints each fails, fewest failures first.

    The EA sizes that meet the gate-node gain are kept, or the best few where
    none does. Each CA point on each is then sized for Cc and Cm and checked.
    Among designs that fail the same number of constraints, those within
    BUDGET_SHARE of every budget come first, then the least compensation
    capacitance, counted in steps of 0.5 pF, and then the least quiescent
    current.
    """
    at = points(kit)
    ranked = amplifiers(kit, ea_grid)
    kept = [design for gain, design in ranked if gain >= GATE_GAIN_MIN] or \
        [design for _, design in ranked[:AMPLIFIERS_KEPT]]
    results = []
    rejected = {}
    for amplifier in kept:
        for k in ca_grid["k"]:
            for ib in ca_grid["ib"]:
                for unit in ca_grid["unit"]:
                    design = replace(amplifier, k=k, ib=ib, unit=unit)
                    failed = [name for name, _, passed in cheap_rows(kit, design) if not passed]
                    if set(failed) - {"gate-node gain"}:
                        for name in failed:
                            rejected[name] = rejected.get(name, 0) + 1
                        continue
                    sized = size(kit, design, at)
                    if sized is None:
                        rejected["phase margin"] = rejected.get("phase margin", 0) + 1
                        continue
                    rows, _ = check(kit, sized, at)
                    bad = [row.name for row in rows if not row.passed]
                    for name in bad:
                        rejected[name] = rejected.get(name, 0) + 1
                    results.append((sized, bad))
                    if log:
                        log(f"{_describe(design)}: {', '.join(bad) or 'meets every constraint'}")
    results.sort(key=lambda pair: rank(kit, *pair))
    return results, rejected, ranked


def rank(kit, sized, failed):
    """Sort key of a sized design: failures, then budget room, capacitance and quiescent current."""
    return (len(failed), budget_share(kit, sized) > BUDGET_SHARE, round((sized.cc + sized.cm) / CAPACITANCE_STEP),
            quiescent(kit, sized))


def _describe(design):
    return (f"EA {_si(design.i_ea, 'A')} ({design.pair_fingers} input fingers, {design.load_fingers} load "
            f"fingers of {design.load_unit[0]:g} by {design.load_unit[1]:g} um), K = {design.k}, "
            f"Ib = {_si(design.ib, 'A')}, CA fingers {design.unit[0]:g} by {design.unit[1]:g} um")


def _si(value, unit):
    for scale, prefix in ((1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(kit, design, results=None, rejected=None, ranked=None, plain=None):
    """Lines of the sizing report of one design point."""
    at = points(kit)
    rows, notes = check(kit, design, at)
    typical = elements(kit, design, Point("tt", 3.6, LOADS[0], CLOADS[-1]))
    worst = lowest(margins(kit, design, at))
    quarter = lowest(margins(kit, design, at, ratio=design.k / 4))
    lines = ["Design point", ""]
    table = [
        ("EA tail current at tt", _si(design.i_ea, "A")),
        ("EA input fingers a side", f"{design.pair_fingers} of 10 um by 4 um"),
        ("EA load fingers a side", f"{design.load_fingers} of {design.load_unit[0]:g} um by "
                                   f"{design.load_unit[1]:g} um"),
        ("gm1 at tt, 3.6 V", _si(typical.gm1, "S")),
        ("CA mirror ratio K", f"{design.k}"),
        ("CA input branch current at tt", _si(design.ib, "A")),
        ("CA finger", f"{design.unit[0]:g} um by {design.unit[1]:g} um"),
        ("gca at tt", _si(typical.gca, "S")),
        ("Cc", _si(design.cc, "F")),
        ("Cm", _si(design.cm, "F")),
        ("K Cc + Cm + Cgd at tt", _si(design.k * design.cc + design.cm + typical.Cgd, "F")),
        ("drawn compensation, Cc + Cm", _si(design.cc + design.cm, "F")),
    ]
    lines += [f"  {name:<34} {value}" for name, value in table]
    lines += ["", "Outer loop", ""]
    lines.append(f"  {'lowest phase margin':<34} {worst.value:.1f} deg at {worst.where}")
    lines.append(f"  {'lowest margin with K / 4':<34} {quarter.value:.1f} deg at {quarter.where}")
    if plain is not None:
        lines.append(f"  {'plain Miller Cm, same margin':<34} {_si(plain, 'F')}, against "
                     f"{_si(design.cc + design.cm, 'F')} drawn here")
    lines.append(stretch_line(design))
    pmos, nmos = ea_doublets(kit, design, at)
    slowest = lowest(zip(np.minimum(pmos, nmos).tolist(), at))
    lines.append(f"  {'lowest EA mirror pole':<34} {slowest.value / (2e6 * math.pi):.3g} MHz at {slowest.where}")
    ca_loop = highest(ca_return_ratio(kit, design, at))
    lines.append(f"  {'largest CA return ratio':<34} {ca_loop.value:.2f} at {ca_loop.where}")
    lines += ["", "Levers", ""]
    where = least_damped(kit, design, at)
    lines += lever_lines(levers(kit, design, where, plain), where)
    lines += ["", "Constraints", ""]
    lines.append(f"  {'constraint':<40} {'worst':>10}  {'limit':<12} {'result':<6} where")
    for row in rows:
        lines.append(f"  {row.name:<40} {row.figure.value:>10.4g}  {row.limit:<12} "
                     f"{'pass' if row.passed else 'FAIL':<6} {row.figure.where}")
    lines += ["", "Phase margin and internal-loop Q at each load, worst corner and VIN", ""]
    lines.append(f"  {'load':>8} {'CL':>7} {'margin deg':>11} {'Q':>6}  where")
    for load in LOADS:
        for cload in CLOADS:
            at_load = [point for point in at if point.load == load and point.cload == cload]
            margin = lowest(margins(kit, design, at_load))
            quality = highest(qualities(kit, design, at_load))
            lines.append(f"  {_si(load, 'A'):>8} {_si(cload, 'F'):>7} {margin.value:>11.1f} "
                         f"{quality.value:>6.2f}  {margin.where.corner}, {margin.where.vin:g} V")
    if results is not None:
        lines += ["", "Search", ""]
        met = sum(1 for _, bad in results if not bad)
        lines.append(f"  {len(results)} designs of the grid were sized, and {met} meet every constraint")
        for name, count in sorted((rejected or {}).items()):
            lines.append(f"  {count} failed on {name}")
        passing = [sized for sized, bad in results if not bad]
        within = [sized for sized in passing if budget_share(kit, sized) <= BUDGET_SHARE]
        lines.append(f"  {len(within)} of those use at most {BUDGET_SHARE:g} of the CA noise, CA offset and "
                     f"gate-gain budgets")
        if passing:
            least = min(passing, key=lambda sized: sized.cc + sized.cm)
            lines += ["  least capacitance of any design that meets every constraint:",
                      f"    {_describe(least)}",
                      f"    Cc {_si(least.cc, 'F')}, Cm {_si(least.cm, 'F')}, budget share "
                      f"{budget_share(kit, least):.2f}"]
        for name in unmet_everywhere(results):
            best = max(ranked, key=lambda pair: pair[0])[0] if name == "gate-node gain" and ranked else None
            text = f"  no sized design meets {name}"
            if best is not None:
                text += f"; the best EA of the grid reaches {best:.1f} against {GATE_GAIN_MIN:g}"
            lines.append(text)
    if notes:
        lines += ["", "Notes", ""]
        lines += [f"  {note}" for note in notes]
    lines += ["", "Bias current over its tt value, from the bias generator's own test:",
              "  " + ", ".join(f"{corner} {factor:g}" for corner, factor in BIAS_SPREAD.items())]
    return lines


def unmet_everywhere(results):
    """Constraints that every sized design fails."""
    if not results:
        return []
    common = set(results[0][1])
    for _, bad in results[1:]:
        common &= set(bad)
    return sorted(common)


def write_point(path, design, command):
    text = ["# " + "=" * 77,
            f"# {os.path.basename(path)} : regulator design point",
            "# " + "=" * 77,
            f"# generated by {command}; do not edit",
            "",
            "[design]",
            f"i_ea = {design.i_ea!r}",
            f"k    = {design.k!r}",
            f"ib   = {design.ib!r}",
            f"unit = [{design.unit[0]!r}, {design.unit[1]!r}]",
            f"cc   = {design.cc!r}",
            f"cm   = {design.cm!r}",
            "",
            "[error_amplifier]",
            f"pair_fingers = {design.pair_fingers!r}",
            f"load_unit    = [{design.load_unit[0]!r}, {design.load_unit[1]!r}]",
            f"load_fingers = {design.load_fingers!r}",
            ""]
    temporary = path + ".tmp"
    with open(temporary, "w") as stream:
        stream.write("\n".join(text))
    os.replace(temporary, path)


def read_point(path):
    """The committed design point, or a clear error."""
    try:
        table = point.tables(path)
    except point.PointError as error:
        raise SizingError(str(error)) from None
    values = table["design"]
    amplifier = table["error_amplifier"]
    return Design(values["i_ea"], values["k"], values["ib"], tuple(values["unit"]), values["cc"], values["cm"],
                  amplifier["pair_fingers"], tuple(amplifier["load_unit"]), amplifier["load_fingers"])


def compare(committed, found, tolerance=1e-3):
    """Fields in which two design points differ; capacitors within a relative tolerance."""
    differences = []
    for name, value in asdict(committed).items():
        other = asdict(found)[name]
        if name in ("cc", "cm"):
            same = math.isclose(value, other, rel_tol=tolerance)
        else:
            same = tuple(value) == tuple(other) if isinstance(value, (tuple, list)) else value == other
        if not same:
            differences.append(f"{name} {value!r} against {other!r}")
    return differences


POINT_FILE = point.FILE
REPORT_FILE = os.path.join(_root(), "doc", "sizing_report.rst")


def write_report(path, lines, command, revision=None):
    revision = revision or _revision()
    title = "Sizing report"
    text = [title, "=" * len(title), "",
            f"This report was generated by ``{command}`` on commit {revision}, from the",
            "operating-point tables in tests/cases/. It is replaced whole on every run.", "",
            "::", ""]
    text += [f"  {line}" if line else "" for line in lines]
    temporary = path + ".tmp"
    with open(temporary, "w") as stream:
        stream.write("\n".join(text) + "\n")
    os.replace(temporary, path)


def _revision():
    import subprocess
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=_root(), capture_output=True,
                               text=True, timeout=20)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=_root(),
                               capture_output=True, text=True, timeout=20)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (git did not answer)"
    if found.returncode:
        return "unknown (not a git tree)"
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inshape.sizing")
    parser.add_argument("--tables", default=None, help="folder of the operating-point tables")
    parser.add_argument("--write", action="store_true", help="write the design point and the report")
    parser.add_argument("--check", action="store_true",
                        help="fail unless the committed design point is the one found")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args(argv)
    try:
        kit = Kit(args.tables)
        results, rejected, ranked = search(kit, log=print if args.verbose else None)
        if not results:
            print("no CA point of the grid could be sized")
            for name, count in sorted(rejected.items()):
                print(f"  {count} rejected on {name}")
            return 1
        design, _ = results[0]
        plain = plain_miller(kit, design, lowest(margins(kit, design, points(kit))).value)
        lines = report(kit, design, results, rejected, ranked, plain)
    except (SizingError, oppoints.OpPointError, loopmodel.ModelError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if args.check:
        try:
            differences = compare(read_point(POINT_FILE), design)
        except SizingError as error:
            print(f"{parser.prog}: {error}", file=sys.stderr)
            return 2
        if differences:
            print(f"{parser.prog}: the committed design point differs from the one found: "
                  + ", ".join(differences), file=sys.stderr)
            return 1
        print(f"\nThe committed design point {os.path.relpath(POINT_FILE, _root())} is the one found.")
    if args.write:
        # the revision is read before the point file changes the tree
        revision = _revision()
        write_point(POINT_FILE, design, parser.prog + " --write")
        write_report(REPORT_FILE, lines, parser.prog + " --write", revision)
    return 0


if __name__ == "__main__":
    sys.exit(main())
