# =============================================================================
# test_noise_hand.py : noise bench against a hand value from the gm
# =============================================================================

import math
import os
import re

import pytest

from inshape.core import figures, ngspice
from inshape.regulator import ldo
from inshape.sizing import point
from netlists import subcircuits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "noise.sp")

# bench point
CORNER      = "tt"
TEMPERATURE = 27.0
VIN         = 3.6
LOADS       = ("light", "heavy")

# comparison
LIMIT          = 1.5
NEGATIVE_SHARE = 1e-3

# Channel thermal noise is 4kT gamma gm with the long-channel gamma. From
# 25 nA to 250 nA a finger the unit table's whole pfet noise at 10 kHz is
# 0.4 to 0.85 of 4kT gm, partly under this term alone, so the pfet terms
# carry no flicker here and can read high.
GAMMA     = 2 / 3
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# range of the unit table, into which each finger's point is clamped
TABLE_CURRENT = (25e-9, 4e-6)
TABLE_VDS     = (0.15, 1.2)

# Device groups as (term, instance below the regulator, drain port of the
# fingers). The first finger of a group stands for all of them. The CA's
# input side is every current that the 1:K mirror multiplies: the sink of
# the common-gate branch, both sides of the fold, the mirror's input and
# the cancelling source's reference on PB (XN4 and its diode XP4). Noise
# on NB itself reaches both the sink and XN4, and cancels at GATE.
GROUPS = [
    ("ea", "xeapair", "D1"), ("ea", "xeapair", "D2"),
    ("ea", "xeaload1", "IN"), ("ea", "xeaload1", "OUT"),
    ("ea", "xeaload2", "IN"), ("ea", "xeaload2", "OUT"),
    ("ea", "xeasink", "IN"), ("ea", "xeasink", "OUT"),
    ("ca_in", "xcasink", "D"), ("ca_in", "xcafold", "IN"), ("ca_in", "xcafold", "OUT"),
    ("ca_in", "xcamirror", "IN"), ("ca_in", "xbias.xn4", "D"), ("ca_in", "xbias.xp4", "D"),
    ("ca_out", "xcamirror", "OUT"), ("ca_out", "xcacancel", "D"),
]
DEVICE_FIGURES = ("gm", "id", "vds")

# lines of the bench after which the test copy reads its figures
AT_OPERATING_POINT = '    set rbottom = "$&rbottom"\n'
AT_BODIES          = "    alter rnseries = $rseries\n"
AT_END             = "print vn_10k_nv vn_int_uv"

DEVICE_LINE = re.compile(r"^onoise\.m\.xdut\.(\S+)\.msky130_fd_pr__[np]fet_g5v0d10v5\s*=\s*(\S+)\s*$")


class NoiseCheckError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Netlist fingers
# -----------------------------------------------------------------------------

def group_fingers(cells, path, port):
    """ngspice name, kind, w, l and count of the fingers of an instance that drain into one of its ports."""
    cell = "ldo"
    for instance in path.split("."):
        lines = cells[cell][1]
        words = next((words for words in lines if words[0].lower() == instance), None)
        if words is None:
            raise NoiseCheckError(f"no instance {instance} in {cell}")
        cell = words[-1]
    lines = cells[cell][1]
    fingers = [words for words in lines if words[1] == port and words[1] != words[3]]
    if not fingers:
        raise NoiseCheckError(f"{path} ({cell}) has no finger that drains into {port}")
    first = fingers[0]
    model = next(word for word in first if word.startswith("sky130_fd_pr__"))
    size = dict(word.split("=") for word in first if "=" in word)
    return dict(name=f"m.xdut.{path}.{first[0]}.m{model}".lower(), kind="nfet" if "nfet" in model else "pfet",
                w=float(size["w"]), l=float(size["l"]), count=len(fingers))


# -----------------------------------------------------------------------------
# Test deck
# -----------------------------------------------------------------------------

def bench_text(netlist, change=None):
    """The bench as signoff runs it at the bench point, with one part changed."""
    with open(BENCH) as stream:
        title, body = stream.read().split("\n", 1)
    if change:
        old, new = change
        if body.count(old) != 1:
            raise NoiseCheckError(f"the bench does not hold exactly one {old.strip()!r}")
        body = body.replace(old, new)
    head = [title, f".lib {ngspice.library()} {CORNER}", f".temp {TEMPERATURE:g}", f".param vdd={VIN}",
            f".include {netlist}"]
    return "\n".join(head) + "\n" + body


def deck(netlist, groups):
    """The bench at the bench point, which also echoes the gm and a per-device listing.

    The listing comes from one more .noise at 10 kHz and 50 uA with powers
    in place of densities, so that a device with negative noise shows its
    value rather than nan.
    """
    text = bench_text(netlist)
    for marker in (AT_OPERATING_POINT, AT_BODIES, AT_END):
        if text.count(marker) != 1:
            raise NoiseCheckError(f"the bench does not hold exactly one {marker.strip()!r}")

    echoes = ["    let noisegain = v(vfb) / v(xdut.fbmid)", "    echo gain_{$k} = $&noisegain"]
    for index, group in enumerate(groups):
        echoes += [f"    echo g{index}_{name}_{{$k}} = $&@{group['name']}[{name}]" for name in DEVICE_FIGURES]
    bodies = [f"    echo {name}_{{$k}} = ${name}" for name in ("rtop", "rbottom", "rseries")]
    listing = ["set sqrnoise", "alterparam load = 36k", "alterparam drop = 0.8", "reset", "op",
               "let listed = ison(v(xdut.xcontrol.restart), v(xdut.pdh), v(xdut.xcontrol.hold), v(xdut.refss), "
               "v(xdut.fbmid), i(vkeep), v(vin))",
               "print listed",
               "alter rntop = $rtop", "alter rnbottom = $rbottom", "alter rnseries = $rseries",
               "noise v(vout) vref lin 1 10k 10k 1", "print all"]

    text = text.replace(AT_OPERATING_POINT, AT_OPERATING_POINT + "\n".join(echoes) + "\n")
    text = text.replace(AT_BODIES, AT_BODIES + "\n".join(bodies) + "\n")
    end = text.index("\n", text.index(AT_END)) + 1
    return text[:end] + "\n".join(listing) + "\n" + text[end:]


def read_run(output, count, source="noise hand-check run"):
    """Bench figures and, at each load, the noise gain, body resistances and device figures."""
    names = ["vn_10k_nv_light", "vn_10k_nv_heavy", "state_on", "listed"]
    for k in (1, 2):
        names += [f"{name}_{k}" for name in ("gain", "rtop", "rbottom", "rseries")]
        names += [f"g{index}_{name}_{k}" for index in range(count) for name in DEVICE_FIGURES]
    found = figures.read(output, names, source)
    loads = []
    for k, load in enumerate(LOADS, 1):
        row = {name: found[f"{name}_{k}"] for name in ("gain", "rtop", "rbottom", "rseries")}
        row["density"] = found[f"vn_10k_nv_{load}"] * 1e-9
        row["devices"] = [{name: found[f"g{index}_{name}_{k}"] for name in DEVICE_FIGURES} for index in range(count)]
        loads.append(row)
    return dict(state=found["state_on"], listed=found["listed"], loads=loads)


# -----------------------------------------------------------------------------
# Hand value
# -----------------------------------------------------------------------------

def thermal(gm, temperature=TEMPERATURE):
    """Channel thermal noise current, A^2/Hz."""
    return 4 * BOLTZMANN * (temperature + KELVIN) * GAMMA * gm


def flicker(kit, group, current, vds):
    """Flicker noise current of one finger at 10 kHz, A^2/Hz.

    The unit table's noise_10k holds both kinds of noise, so its thermal
    part at the same gamma is taken off, and a difference under zero reads
    as no flicker.
    """
    current = min(max(abs(current), TABLE_CURRENT[0]), TABLE_CURRENT[1])
    vds = min(max(abs(vds), TABLE_VDS[0]), TABLE_VDS[1])
    unit = kit.unit(CORNER, group["kind"], group["w"], group["l"], current, vds)
    return max(unit["noise_10k"] ** 2 - thermal(unit["gm"]), 0.0)


def hand_terms(load, groups, kit, k):
    """Output noise density terms at 10 kHz, V/rtHz, from the operating point of one load."""
    gain = load["gain"]
    kt = 4 * BOLTZMANN * (TEMPERATURE + KELVIN)
    sides = [group["count"] * device["gm"] for group, device in zip(groups, load["devices"])
             if group["name"].startswith("m.xdut.xeapair.")]
    gm1 = sum(sides) / len(sides)

    power = {"ea_thermal": 0.0, "ea_flicker": 0.0, "ca_in": 0.0, "ca_out": 0.0}
    for group, device in zip(groups, load["devices"]):
        heat = group["count"] * thermal(device["gm"])
        flick = group["count"] * flicker(kit, group, device["id"], device["vds"])
        if group["term"] == "ea":
            power["ea_thermal"] += heat
            power["ea_flicker"] += flick
        else:
            power[group["term"]] += heat + flick

    parallel = load["rtop"] * load["rbottom"] / (load["rtop"] + load["rbottom"])
    return {
        "divider": gain * math.sqrt(kt * parallel),
        "soft-start resistor": gain * math.sqrt(kt * load["rseries"]),
        "EA pair and loads, thermal": gain * math.sqrt(power["ea_thermal"]) / gm1,
        "EA pair and loads, flicker": gain * math.sqrt(power["ea_flicker"]) / gm1,
        "CA": gain * math.sqrt(k ** 2 * power["ca_in"] + power["ca_out"]) / gm1,
    }


def hand_value(terms, leave_out=()):
    """Root sum of squares of the terms, less those named."""
    unknown = set(leave_out) - set(terms)
    if unknown:
        raise NoiseCheckError(f"no term {', '.join(sorted(unknown))} to leave out")
    return math.sqrt(sum(value ** 2 for name, value in terms.items() if name not in leave_out))


def agreement(simulated, hand, limit=LIMIT):
    """Ratio of the .noise density to the hand value, and whether it lies within the limit either way."""
    for name, value in (("the .noise density", simulated), ("the hand value", hand)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise NoiseCheckError(f"{name} is {value!r}, not a positive number")
    ratio = simulated / hand
    return ratio, 1 / limit <= ratio <= limit


def describe(terms, simulated):
    """The terms, largest first, for the assertion message and the -s listing."""
    lines = [f"  {name:28s} {value * 1e9:7.1f} nV/rtHz"
             for name, value in sorted(terms.items(), key=lambda item: -item[1])]
    lines.append(f"  {'hand value':28s} {hand_value(terms) * 1e9:7.1f} nV/rtHz")
    lines.append(f"  {'.noise':28s} {simulated * 1e9:7.1f} nV/rtHz")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Per-device listing
# -----------------------------------------------------------------------------

def negative_devices(output, source="noise listing"):
    """Share of the output noise power of every device whose own share is negative."""
    total = figures.read(output, ["onoise_spectrum"], source)["onoise_spectrum"]
    if total <= 0:
        raise NoiseCheckError(f"{source}: output noise power {total!r} is not positive")
    devices = {}
    for number, line in enumerate(output.split("\n"), 1):
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in devices:
            raise NoiseCheckError(f"{source}, line {number}: device {name} is listed twice")
        devices[name] = figures.parse(value, "", name, f"{source}, line {number}")
    if not devices:
        raise NoiseCheckError(f"{source}: no device noise is listed")
    return {name: value / total for name, value in devices.items() if value < 0}


def negative_faults(shares, limit=NEGATIVE_SHARE):
    """A failure message when the negative shares add up past the limit, else None."""
    summed = -sum(shares.values())
    if summed <= limit:
        return None
    listed = ", ".join(f"{name} {share:.2e}" for name, share in sorted(shares.items(), key=lambda item: item[1]))
    return f"negative device noise is {summed:.2e} of the output power, over {limit:g}: {listed}"


# -----------------------------------------------------------------------------
# Bench run
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return ldo.write(str(tmp_path_factory.mktemp("ldo")))


@pytest.fixture(scope="module")
def bench(tmp_path_factory, kit, netlist):
    folder = tmp_path_factory.mktemp("noise")
    with open(netlist) as stream:
        cells = subcircuits(stream.read())
    groups = [dict(group_fingers(cells, path, port), term=term) for term, path, port in GROUPS]
    output = ngspice.run(str(folder), deck(netlist, groups))
    run = read_run(output, len(groups), f"ngspice output of {folder}/run.sp")
    k = point.tables()["design"]["k"]
    run["terms"] = [hand_terms(load, groups, kit, k) for load in run["loads"]]
    run["output"] = output
    return run


def test_bench_point_is_in_on(bench):
    assert bench["state"] == 1
    assert bench["listed"] == 1


@pytest.mark.parametrize("index", [0, 1], ids=LOADS)
def test_density_against_the_hand_value(bench, index):
    load, terms = bench["loads"][index], bench["terms"][index]
    text = describe(terms, load["density"])
    print(f"\n{LOADS[index]} load at 10 kHz, tt, {VIN} V\n{text}")
    ratio, holds = agreement(load["density"], hand_value(terms))
    assert holds, f".noise over hand value is {ratio:.3f}, outside 1/{LIMIT} to {LIMIT}\n{text}"


def test_hand_value_without_the_ca_term(bench):
    """The comparison with the CA term left out of the hand value.

    The ratio must move by 1 / sqrt(1 - share), with share the CA term's part
    of the hand power. At tt, 3.6 V and 50 uA the CA term is 109.5 nV/rtHz,
    0.447 of the hand power, and the hand value falls from 163.7 nV/rtHz to
    121.7 nV/rtHz against 163.0 nV/rtHz of .noise. The ratio moves from
    0.996 to 1.339, still inside 1.5, so this comparison alone would not
    catch a hand value that lacks the CA term.
    """
    load, terms = bench["loads"][0], bench["terms"][0]
    share = terms["CA"] ** 2 / hand_value(terms) ** 2
    with_ca, _ = agreement(load["density"], hand_value(terms))
    without, holds = agreement(load["density"], hand_value(terms, leave_out=("CA",)))
    print(f"\nCA term {terms['CA'] * 1e9:.1f} nV/rtHz, {share:.3f} of the hand power; hand value "
          f"{hand_value(terms) * 1e9:.1f} nV/rtHz with it and {hand_value(terms, ('CA',)) * 1e9:.1f} nV/rtHz "
          f"without; ratio {with_ca:.3f} with it and {without:.3f} without")
    assert without / with_ca == pytest.approx(1 / math.sqrt(1 - share), rel=1e-9)
    assert holds


def test_no_fully_on_switch_reads_negative_noise_into_vout(bench):
    shares = negative_devices(bench["output"])
    print("\ndevices with negative noise at 10 kHz, share of the output power:")
    for name, share in sorted(shares.items(), key=lambda item: item[1]):
        print(f"  {share:10.2e}  {name}")
    fault = negative_faults(shares)
    assert fault is None, fault


# -----------------------------------------------------------------------------
# Failing runs
# -----------------------------------------------------------------------------

BENCH_FIGURES = ("vn_10k_nv", "vn_int_uv", "vn_10k_nv_light", "vn_10k_nv_heavy", "vn_int_uv_light",
                 "vn_int_uv_heavy", "state_on")
FAILING = 1e6

SPECTRUM = "    let out = {$spectrum}.onoise_spectrum\n"


def bench_figures(folder, text):
    return figures.read(ngspice.run(folder, text), BENCH_FIGURES, f"ngspice output of {folder}/run.sp")


def test_powered_down_block_prints_failing_figures(netlist, tmp_path):
    found = bench_figures(str(tmp_path), bench_text(netlist, ("Vpd   pd   0 0", "Vpd   pd   0 1.8")))
    assert found["state_on"] == 0
    assert all(found[name] == FAILING for name in BENCH_FIGURES if name != "state_on")


@pytest.mark.parametrize("k, value", [(1, "-1e-9"), (2, "1e300 * 1e300 - 1e300 * 1e300")],
                         ids=["negative at 50 uA", "nan at 20 mA"])
def test_spoilt_density_fails_its_load_and_the_row(netlist, tmp_path, k, value):
    """One point of one load's spectrum is spoilt, and the other load keeps its figures.

    The row figures then take the failing value from either load in turn.
    """
    spoilt = f"{SPECTRUM}    if $k = {k}\n      let out[3] = {value}\n    end\n"
    found = bench_figures(str(tmp_path), bench_text(netlist, (SPECTRUM, spoilt)))
    failed, kept = LOADS[k - 1], LOADS[2 - k]
    assert found["state_on"] == 0
    assert found[f"vn_10k_nv_{failed}"] == FAILING and found[f"vn_int_uv_{failed}"] == FAILING
    assert 100 < found[f"vn_10k_nv_{kept}"] < 250 and 20 < found[f"vn_int_uv_{kept}"] < 120
    assert found["vn_10k_nv"] == FAILING and found["vn_int_uv"] == FAILING


# -----------------------------------------------------------------------------
# Own checks
# -----------------------------------------------------------------------------

def test_agreement_just_past_the_limit_fails_either_way():
    assert agreement(LIMIT * 0.999, 1.0)[1]
    assert agreement(1.0, LIMIT * 0.999)[1]
    assert not agreement(LIMIT * 1.001, 1.0)[1]
    assert not agreement(1.0, LIMIT * 1.001)[1]


@pytest.mark.parametrize("value", [0.0, -1e-7, math.nan, math.inf, None, True])
def test_agreement_refuses_a_value_that_is_not_a_positive_number(value):
    with pytest.raises(NoiseCheckError, match="not a positive number"):
        agreement(value, 1e-7)
    with pytest.raises(NoiseCheckError, match="not a positive number"):
        agreement(1e-7, value)


def test_hand_value_is_the_root_sum_of_squares():
    terms = {"one": 3.0, "two": 4.0}
    assert hand_value(terms) == pytest.approx(5.0)
    assert hand_value(terms, leave_out=("two",)) == pytest.approx(3.0)
    with pytest.raises(NoiseCheckError, match="no term three"):
        hand_value(terms, leave_out=("three",))


def output_lines(count=1, skip=None, change=None):
    """A made-up run output with every figure that read_run asks for."""
    values = {"vn_10k_nv_light": 160.0, "vn_10k_nv_heavy": 159.0, "state_on": 1, "listed": 1}
    for k in (1, 2):
        values.update({f"gain_{k}": 1.5, f"rtop_{k}": 120e3, f"rbottom_{k}": 240e3, f"rseries_{k}": 100e3})
        values.update({f"g{index}_{name}_{k}": 1e-6 for index in range(count) for name in DEVICE_FIGURES})
    lines = [f"{name} = {value}" for name, value in values.items() if name != skip]
    if change:
        lines = [change[1] if line.startswith(change[0] + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


NETLIST = """.subckt cell D G S B
XM1 S B S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM4 D B D B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
.ends cell
.subckt ldo A B
XONE A B A A cell
.ends ldo
"""


def test_group_fingers_skips_the_dummies():
    found = group_fingers(subcircuits(NETLIST), "xone", "D")
    assert found == dict(name="m.xdut.xone.xm2.msky130_fd_pr__nfet_g5v0d10v5", kind="nfet", w=2.0, l=4.0, count=2)


def test_group_fingers_refuses_a_missing_instance_or_port():
    with pytest.raises(NoiseCheckError, match="no instance xtwo in ldo"):
        group_fingers(subcircuits(NETLIST), "xtwo", "D")
    with pytest.raises(NoiseCheckError, match="no finger that drains into OUT"):
        group_fingers(subcircuits(NETLIST), "xone", "OUT")


def test_read_run_takes_every_figure():
    run = read_run(output_lines(), 1)
    assert run["loads"][0]["density"] == pytest.approx(160e-9)
    assert run["loads"][1]["devices"][0]["gm"] == 1e-6


def test_missing_or_garbled_output_fails():
    with pytest.raises(figures.FigureError, match="empty"):
        read_run("", 1, "noise run")
    with pytest.raises(figures.FigureError, match="g0_gm_2 is missing"):
        read_run(output_lines(skip="g0_gm_2"), 1, "noise run")
    with pytest.raises(figures.FigureError, match="rseries_1 = 'abc' is not a number"):
        read_run(output_lines(change=("rseries_1", "rseries_1 = abc")), 1, "noise run")
    with pytest.raises(figures.FigureError, match="g0_vds_1 is nan"):
        read_run(output_lines(change=("g0_vds_1", "g0_vds_1 = nan")), 1, "noise run")


def listing(*devices, total=1e-14):
    lines = ["frequency = 1.000000e+04", f"onoise_spectrum = {total!r}"]
    lines += [f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_g5v0d10v5 = {value!r}" for name, value in devices]
    lines += [f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_g5v0d10v5.id = {value!r}" for name, value in devices]
    return "\n".join(lines) + "\n"


def test_negative_noise_just_past_its_limit_fails():
    total = 1e-14
    under = negative_devices(listing(("xa.xm1", -0.999 * NEGATIVE_SHARE * total), ("xb.xm1", 5e-15)))
    assert list(under) == ["xa.xm1"]
    assert negative_faults(under) is None
    over = negative_devices(listing(("xa.xm1", -0.6 * NEGATIVE_SHARE * total),
                                    ("xb.xm1", -0.401 * NEGATIVE_SHARE * total)))
    assert "xa.xm1" in negative_faults(over) and "xb.xm1" in negative_faults(over)


def test_missing_or_garbled_listing_fails():
    with pytest.raises(figures.FigureError, match="onoise_spectrum is missing"):
        negative_devices("onoise.m.xdut.xa.xm1.msky130_fd_pr__nfet_g5v0d10v5 = 1e-20\n")
    with pytest.raises(NoiseCheckError, match="no device noise is listed"):
        negative_devices(listing())
    with pytest.raises(figures.FigureError, match="xa.xm1 is nan"):
        negative_devices(listing(("xa.xm1", math.nan)))
    with pytest.raises(NoiseCheckError, match="listed twice"):
        negative_devices(listing(("xa.xm1", 1e-20), ("xa.xm1", 2e-20)))
    with pytest.raises(NoiseCheckError, match="is not positive"):
        negative_devices(listing(("xa.xm1", 1e-20), total=-1e-14))
