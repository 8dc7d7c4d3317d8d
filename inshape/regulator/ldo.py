# =============================================================================
# ldo.py : transistor-level netlist of the regulator
# =============================================================================

import argparse
import math
import os
import sys

from inshape.primitives import cells, diffpair, divider, mirror, mos
from inshape.core import figures, ngspice
from inshape.sizing import oppoints, point
from inshape.regulator import schematic
from inshape.sizing.search import CA_INPUT_LEVEL, CG_FINGERS, FOLD_FINGERS, Design

NAME = "ldo"
PORTS = ["VIN", "VSS", "VOUT", "VFB", "VREF", "DVDD", "PD", "SS3", "SS2", "SS1", "SS0", "VINOK"]
# inner nets that benches probe as v(xdut.NAME)
NETS = ["GATE", "REFSS", "FBMID", "CAX", "PDH", "NB", "PB"]

BIAS = ("bias", "ldo_bias", ["VIN", "VSS", "PDH", "NB", "PB"])
CONTROL = ("control", "ldo_ctrl", ["VIN", "VSS", "DVDD", "PD", "SS3", "SS2", "SS1", "SS0", "VINOK", "VREF",
                                   "REFSS", "GATE", "VOUT", "PDH"])

# the core alone, for benches that stand in for the bias and control blocks
CORE = "ldo_core"
CORE_PORTS = ["VIN", "VSS", "VOUT", "VFB", "REFSS", "GATE", "FBMID", "CAX", "NB", "PB"]
PROBE = "ldo_core_probe"
PROBE_PORTS = CORE_PORTS + ["CAOUT"]

# regulator sizes of the signed-off cells
SIGNED_OFF = {name: arguments for name, _, arguments, _ in cells.CELLS}
BUILDERS = {name: builder for name, builder, _, _ in cells.CELLS}

EA_PAIR = dict(kind="nfet", w=10, l=4)

# CA input level from four xhigh_po units in series
LEVEL          = dict(ratio="1/2", w=0.35, m=2)
LEVEL_UNITS    = 4

# relative error allowed when the tail current is counted in bias units
WHOLE = 1e-6


class LdoError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def _number(table, key, where, positive=True):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and value <= 0):
        raise LdoError(f"design point: [{where}] {key} = {value!r} must be a positive number")
    return value


def _count(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LdoError(f"design point: [{where}] {key} = {value!r} must be a whole number of at least 1")
    return value


def _size(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, list) or len(value) != 2 or any(
            isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item <= 0
            for item in value):
        raise LdoError(f"design point: [{where}] {key} = {value!r} must be [w, l] in um")
    return tuple(value)


def design(tables):
    """The sizes of the EA and CA from the tables of a design-point file."""
    if not isinstance(tables, dict):
        raise LdoError(f"design point must be a table, got {type(tables).__name__}")
    values = tables.get("design")
    amplifier = tables.get("error_amplifier")
    if not isinstance(values, dict):
        raise LdoError("design point: no [design] table")
    if not isinstance(amplifier, dict):
        raise LdoError("design point: no [error_amplifier] table")
    found = Design(i_ea=_number(values, "i_ea", "design"), k=_count(values, "k", "design"),
                   ib=_number(values, "ib", "design"), unit=_size(values, "unit", "design"),
                   cc=_number(values, "cc", "design"), cm=_number(values, "cm", "design"),
                   pair_fingers=_count(amplifier, "pair_fingers", "error_amplifier"),
                   load_unit=_size(amplifier, "load_unit", "error_amplifier"),
                   load_fingers=_count(amplifier, "load_fingers", "error_amplifier"))
    tail_units(found)
    return found


def tail_units(found):
    """EA tail current as a count of bias units of Ib."""
    units = found.i_ea / found.ib
    if abs(units - round(units)) > WHOLE * units or round(units) < 2:
        raise LdoError(f"design point: i_ea = {found.i_ea:g} A is not a whole number (2 or more) of "
                       f"bias units of ib = {found.ib:g} A")
    return round(units)


# -----------------------------------------------------------------------------
# Error amplifier
# -----------------------------------------------------------------------------

def error_amplifier(found):
    """Balanced OTA: NMOS pair, PMOS diode loads, one side folded through an NMOS diode.

    REFSS is the non-inverting input. A rise of FBMID steers current into
    EAD2, whose copy sources into GATE, and away from EAD1, whose copy sinks
    from GATE, so VOUT above its target pulls the PMOS pass gate up.
    """
    w, l = found.unit
    load_w, load_l = found.load_unit
    cells_used = {
        "ldo_ea_pair": (diffpair.build, dict(EA_PAIR, fingers=found.pair_fingers)),
        "ldo_ea_tail": (mos.build, dict(kind="nfet", w=w, l=l, fingers=tail_units(found))),
        "ldo_ea_load_p": (mirror.build, dict(kind="pfet", w=load_w, l=load_l, ratio=1, units=found.load_fingers)),
        "ldo_ea_load_n": (mirror.build, dict(kind="nfet", w=load_w, l=load_l, ratio=1, units=found.load_fingers)),
    }
    lines = [
        "XEAPAIR EAD1 EAD2 REFSS FBMID EATAIL VSS ldo_ea_pair",
        "XEATAIL EATAIL NB VSS VSS ldo_ea_tail",
        "XEALOAD1 EAD1 EANX VIN VIN ldo_ea_load_p",
        "XEALOAD2 EAD2 GATE VIN VIN ldo_ea_load_p",
        "XEASINK EANX GATE VSS VSS ldo_ea_load_n",
    ]
    return lines, cells_used


# -----------------------------------------------------------------------------
# Current amplifier
# -----------------------------------------------------------------------------

def current_amplifier(found, output="GATE"):
    """Common-gate input at CAX, PMOS 1:1 fold, NMOS 1:K sink and a cancelling source.

    A rise of VOUT pushes current through Cc into CAX, which takes it from
    the common-gate device. The fold and the 1:K mirror each invert, so the
    sink from GATE falls by K times that current and the net current into
    GATE leads VOUT by 90 degrees, as a Miller capacitor's would.

    The common-gate gate comes from a diode-connected replica of the input
    at Ib from one PB unit, standing on a resistor that sets CAX near
    CA_INPUT_LEVEL. A unit NMOS diode in place of the resistor would put CAX
    one VGS up, and at ss, -40 C and VIN = 2.1 V that left the input device
    77 mV between drain and source.

    output names the net that the CA drives, GATE in the regulator.
    """
    w, l = found.unit
    cells_used = {
        "ldo_ca_unit_n": (mos.build, dict(kind="nfet", w=w, l=l, fingers=1)),
        "ldo_ca_unit_p": (mos.build, dict(kind="pfet", w=w, l=l, fingers=1)),
        "ldo_ca_cg": (mos.build, dict(kind="nfet", w=w, l=l, fingers=CG_FINGERS)),
        "ldo_ca_fold": (mirror.build, dict(kind="pfet", w=w, l=l, ratio=1, units=FOLD_FINGERS)),
        "ldo_ca_mirror": (mirror.build, dict(kind="nfet", w=w, l=l, ratio=found.k, units=found.inputs())),
        "ldo_ca_cancel": (mos.build, dict(kind="pfet", w=w, l=l, fingers=found.k)),
        "ldo_ca_level": (divider.build, dict(LEVEL, l=divider.length_for(
            LEVEL["w"], CA_INPUT_LEVEL / found.ib / LEVEL_UNITS))),
    }
    lines = [
        # input branch and its bias
        "XCASINK CAX NB VSS VSS ldo_ca_unit_n",
        "XCAIN CAF CAB CAX VSS ldo_ca_cg",
        "XCASOURCE CAB PB VIN VIN ldo_ca_unit_p",
        "XCAREPLICA CAB CAB CARS VSS ldo_ca_cg",
        "XCALEVEL CARS CARM VSS VSS ldo_ca_level",
        # fold, 1:K sink and cancelling source
        "XCAFOLD CAF CAM VIN VIN ldo_ca_fold",
        f"XCAMIRROR CAM {output} VSS VSS ldo_ca_mirror",
        f"XCACANCEL {output} PB VIN VIN ldo_ca_cancel",
    ]
    return lines, cells_used


# -----------------------------------------------------------------------------
# Pass device, capacitors and divider
# -----------------------------------------------------------------------------

def output_stage(path=point.FILE):
    """Pass array, Cc, Cm and the feedback divider.

    The met3 bottom plate of a MiM array carries about four times the
    substrate capacitance of its met4 top plate (19 fF against 5 fF on Cc,
    83 fF against 11 fF on Cm, in Magic's extraction), so both bottom plates
    go to VOUT, where 100 pF of load hides them. On CAX the bottom plate of
    Cc would add half again to the CA input capacitance, and on GATE that
    of Cm would load the dominant node.
    """
    capacitors = {}
    table = point.tables(path)
    for name, key in (("ldo_cc", "mimarray_cc"), ("ldo_cm", "mimarray_cm")):
        arguments = dict(SIGNED_OFF[key], table=table, source=path)
        capacitors[name] = (BUILDERS[key], arguments)
    cells_used = {
        "ldo_pass": (BUILDERS["passarray"], dict(SIGNED_OFF["passarray"])),
        "ldo_divider": (BUILDERS["divider"], dict(SIGNED_OFF["divider"])),
        **capacitors,
    }
    lines = [
        "XPASS VOUT GATE VIN VIN ldo_pass",
        "XCC CAX VOUT ldo_cc",
        "XCM GATE VOUT ldo_cm",
        "XDIVIDER VFB FBMID VSS VSS ldo_divider",
    ]
    return lines, cells_used


def core(tables, path=point.FILE, ca_output="GATE"):
    """Instance lines and cells of the EA, CA, pass device, capacitors and divider."""
    found = design(tables)
    lines = []
    cells_used = {}
    for part in (error_amplifier(found), current_amplifier(found, ca_output), output_stage(path)):
        lines += part[0]
        cells_used.update(part[1])
    return lines, cells_used


def core_block(path=point.FILE, probe=False):
    """The core as a block of its own, with the bias lines and REFSS as ports.

    With probe set, the CA drives a port CAOUT of its own instead of GATE,
    so a bench can pass its output current through an ammeter.
    """
    if probe:
        lines, cells_used = core(point.tables(path), path, "CAOUT")
        return schematic.Block(PROBE, PROBE_PORTS, lines, cells_used,
                               title="regulator core with the CA output on a port of its own")
    lines, cells_used = core(point.tables(path), path)
    return schematic.Block(CORE, CORE_PORTS, lines, cells_used,
                           title="regulator core for benches, without bias and control")


# -----------------------------------------------------------------------------
# Core bench
# -----------------------------------------------------------------------------

BENCH = "ldo_bench"
BENCH_PORTS = ["VIN", "VINB", "VSS", "VOUT", "VFB", "REFSS", "GATE", "FBMID", "CAX", "CAOUT", "NB", "PB"]
BENCH_LOADS     = (50e-6, 20e-3)
GAIN_FREQUENCY  = 1.0
PHASE_FREQUENCY = 10e3
VREFSS          = 1.2
VOUT            = 1.8

# GATE's capacitor to ground: negligible for the gain, an AC short for the
# CA lead, so that the CA's output conductance sees no gate swing. In the
# closed loop the gate swings many times VOUT at 10 kHz, and that term
# alone gives a lead near 100 degrees for either sense.
OPEN = 1e-18
HOLD = 1.0

# the CA current into GATE must lead VOUT by this much, within the window
CA_LEAD   = 90.0
CA_WINDOW = 20.0

# supply branches of the core, by the instances that draw from VIN
BRANCHES = {"ea": ("XEALOAD1", "XEALOAD2"), "ca": ("XCASOURCE", "XCAFOLD", "XCACANCEL")}


class BenchError(RuntimeError):
    pass


def bench_block(path=point.FILE, bias="ideal"):
    """The probe core with its bias, either stand-ins or the block of inshape.regulator.bias.

    The stand-ins are one diode-connected unit of each kind, which the deck
    feeds with an ideal Ib. Either way the bias draws from VINB, so its
    current is read apart from the core's.
    """
    core_part = core_block(path, probe=True)
    lines = [f"XCORE {' '.join(PROBE_PORTS)} {PROBE}"]
    blocks = [core_part]
    if bias == "ideal":
        lines += ["XNB NB NB VSS VSS ldo_ca_unit_n", "XPB PB PB VINB VINB ldo_ca_unit_p"]
    elif bias == "block":
        _, name, ports = BIAS
        blocks.append(_sub_block(BIAS[0], name, ports, point.tables(path)))
        lines.append(f"XBIAS VINB VSS VSS NB PB {name}")
    else:
        raise BenchError(f"bias = {bias!r} must be 'ideal' or 'block'")
    return schematic.Block(BENCH, BENCH_PORTS, lines, {}, blocks, title="regulator core and its bias for benches")


def fingers(netlist, cell):
    """Instance name and model of every finger of a cell in a netlist text."""
    found = None
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            found = []
        elif found is not None and words[:1] == [".ends"]:
            return found
        elif found is not None and words and words[0].startswith("X"):
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise BenchError(f"{cell}: finger line without a kit model: {line}")
            found.append((words[0], model))
    raise BenchError(f"no subcircuit {cell} in the bench netlist")


def _current(netlist, instance):
    """ngspice expression of the summed drain current of one core instance."""
    cell = next((line.split()[-1] for line in netlist.splitlines()
                 if line.split()[:1] == [instance]), None)
    if cell is None:
        raise BenchError(f"no instance {instance} in the bench netlist")
    terms = [f"@m.xdut.xcore.{instance}.{finger}.m{model}[id]".lower() for finger, model in fingers(netlist, cell)]
    return " + ".join(f"abs({term})" for term in terms)


def bench_deck(netlist_file, netlist, corner="tt", vin=3.3, loads=BENCH_LOADS, cload=100e-12, bias="ideal",
               ib=None):
    """One deck that takes the core's operating point and .ac figures at each load."""
    if corner not in oppoints.CORNERS:
        raise BenchError(f"corner {corner!r} is not one of {', '.join(oppoints.CORNERS)}")
    process, temperature = oppoints.CORNERS[corner]
    lines = [f"* ldo core bench at {corner}, VIN {vin:g} V",
             f".lib {ngspice.library()} {process}",
             f".include {netlist_file}",
             f".temp {temperature}",
             f"VIN VIN 0 {vin!r}",
             f"VINB VINB 0 {vin!r}",
             f"VREFSS REFSS 0 {VREFSS!r}",
             "XDUT " + " ".join(port if port != "VSS" else "0" for port in BENCH_PORTS) + f" {BENCH}",
             "VSENSE VOUT VFB 0",
             "VPROBE CAOUT GATE 0",
             f"CHOLD GATE 0 {OPEN!r}",
             f"ILOAD VOUT 0 DC {loads[0]!r} AC 1",
             f"CLOAD VOUT 0 {cload!r}",
             # without it the 20 mA point at ss, -40 C and 2.1 V settled with FBMID at -1.2 kV
             f".nodeset v(vout)={VOUT!r} v(vfb)={VOUT!r} v(fbmid)={VREFSS!r}"]
    if bias == "ideal":
        if ib is None:
            raise BenchError("the stand-in bias needs ib")
        lines += [f"IBN VINB NB {ib!r}", f"IBP PB 0 {ib!r}"]
    lines += [".control", "set numdgt=8"]
    for index, load in enumerate(loads):
        lines += [f"alter @iload[dc] = {load!r}", "op"]
        values = {"vout": "v(vout)", "gate": "v(gate)", "fbmid": "v(fbmid)", "cax": "v(cax)",
                  "supply": "-i(vin)", "bias": "-i(vinb)", "divider": "i(vsense)", "caout": "i(vprobe)"}
        for name, instances in BRANCHES.items():
            values[name] = " + ".join(_current(netlist, instance) for instance in instances)
        for name, expression in values.items():
            lines += [f"let {name}_{index} = {expression}", f"print {name}_{index}"]
        lines += [f"ac lin 1 {GAIN_FREQUENCY!r} {GAIN_FREQUENCY!r}",
                  f"let gain_{index} = vm(gate) / vm(fbmid)", f"print gain_{index}",
                  f"alter @chold[capacitance] = {HOLD!r}",
                  f"ac lin 1 {PHASE_FREQUENCY!r} {PHASE_FREQUENCY!r}",
                  f"let ratio = i(vprobe) / v(vout)",
                  f"let lead_re_{index} = real(ratio)", f"let lead_im_{index} = imag(ratio)",
                  f"print lead_re_{index}", f"print lead_im_{index}",
                  f"alter @chold[capacitance] = {OPEN!r}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


NAMES = ("vout", "gate", "fbmid", "cax", "supply", "bias", "divider", "caout", *BRANCHES, "gain",
         "lead_re", "lead_im")


def read_bench(output, loads, source="core bench output"):
    """Figures at each load from a bench's output, or an error naming what is missing."""
    names = [f"{name}_{index}" for index in range(len(loads)) for name in NAMES]
    found = figures.read(output, names, source, only=True)
    results = []
    for index, load in enumerate(loads):
        row = {name: found[f"{name}_{index}"] for name in NAMES}
        row["load"] = load
        row["lead"] = math.degrees(math.atan2(row.pop("lead_im"), row.pop("lead_re")))
        row["quiescent"] = row["supply"] + row["bias"] - load
        row["pass"] = load + row["divider"]
        results.append(row)
    return results


def run_bench(folder, path=point.FILE, corner="tt", vin=3.3, loads=BENCH_LOADS, cload=100e-12, bias="ideal"):
    """Operating point, gate-node gain and CA lead of the core at each load."""
    if bias not in ("ideal", "block"):
        raise BenchError(f"bias = {bias!r} must be 'ideal' or 'block'")
    os.makedirs(folder, exist_ok=True)
    netlist_file = os.path.join(os.path.abspath(folder), "bench.spice")
    netlist = schematic.text(bench_block(path, bias), f"* {BENCH} : core bench netlist from inshape.regulator.ldo")
    with open(netlist_file, "w") as stream:
        stream.write(netlist)
    ib = design(point.tables(path)).ib
    deck = bench_deck(netlist_file, netlist, corner, vin, loads, cload, bias, ib)
    return read_bench(ngspice.run(folder, deck), loads, f"ngspice output of {folder}/run.sp")


def lead_error(lead):
    """Degrees by which a CA lead misses CA_LEAD, 0 inside the window."""
    if isinstance(lead, bool) or not isinstance(lead, (int, float)) or not math.isfinite(lead):
        raise BenchError(f"CA lead = {lead!r} must be a finite angle in degrees")
    wrapped = (lead + 180.0) % 360.0 - 180.0
    return max(0.0, abs(wrapped - CA_LEAD) - CA_WINDOW)


# -----------------------------------------------------------------------------
# Top
# -----------------------------------------------------------------------------

def _sub_block(module, name, ports, tables):
    """The block of inshape.regulator.<module>, checked for its name and ports."""
    import importlib

    try:
        found = importlib.import_module(f"inshape.regulator.{module}")
    except ModuleNotFoundError as error:
        if error.name != f"inshape.regulator.{module}":
            raise
        raise LdoError(f"inshape/regulator/{module}.py is missing, and the regulator needs its block {name}") from None
    if not callable(getattr(found, "block", None)):
        raise LdoError(f"inshape/regulator/{module}.py has no function block(tables) for {name}")
    made = found.block(tables)
    if not isinstance(made, schematic.Block):
        raise LdoError(f"inshape.regulator.{module}.block() returned {type(made).__name__}, not a schematic.Block")
    if made.name != name or list(made.ports) != ports:
        raise LdoError(f"inshape.{module}.block() gave {made.name} with ports {' '.join(made.ports)}, "
                       f"expected {name} with ports {' '.join(ports)}")
    return made


def block(path=point.FILE):
    """The regulator: core devices in the top cell, with ldo_bias and ldo_ctrl below it."""
    tables = point.tables(path)
    lines, cells_used = core(tables, path)
    children = []
    for module, name, ports in (BIAS, CONTROL):
        children.append(_sub_block(module, name, ports, tables))
        lines.append(f"X{module.upper()} {' '.join(ports)} {name}")
    return schematic.Block(NAME, PORTS, lines, cells_used, children,
                           title="capacitor-less LDO with current-amplifier compensation")


def header(path=point.FILE):
    source = os.path.relpath(path, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
    return (f"* ldo.spice : generated by python -m inshape.regulator.ldo from {source}, do not edit\n"
            f"* every subcircuit of the regulator, library cells first, then blocks bottom up\n")


def write(out, path=point.FILE):
    target = os.path.join(out, "spice", f"{NAME}.spice")
    return schematic.write(target, block(path), header(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inshape.regulator.ldo")
    parser.add_argument("--out", default="build")
    parser.add_argument("--point", default=point.FILE, help="design-point file")
    args = parser.parse_args(argv)
    try:
        written = write(args.out, args.point)
    except (OSError, ValueError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
