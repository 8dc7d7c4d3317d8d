# =============================================================================
# test_sequencer.py : sequencer synthesis, testbench and mutations
# =============================================================================

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.v")
SCRIPT = os.path.join(ROOT, "rtl", "sequencer.ys")
BENCH = os.path.join(ROOT, "tests", "sequencer_tb.v")
PATCH = os.path.join(ROOT, "tests", "faults", "powerdown_inverted.patch")

BUG = "// Deliberate test bug: "


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def planted(folder, description, edits):
    """A copy of the RTL with each (old, new) edit made once, marked as a test bug."""
    with open(RTL) as stream:
        text = stream.read()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in rtl/sequencer.v exactly once"
        text = text.replace(old, new)
    path = folder / "sequencer.v"
    path.write_text(f"{BUG}{description}\n{text}")
    return path


# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

LATCH_CELL = re.compile(r"latch|^\$_?sr", re.IGNORECASE)
STAT_CELLS = re.compile(r"^\s*(\d+)\s+cells$")
STAT_TYPE = re.compile(r"^\s*(\d+)\s+(\$\S+)$")


def synthesise(source, log):
    """Return code and log of the yosys run that `make` makes."""
    # abc can hang when TERM is unset and TMPDIR is long, so TMPDIR is set to /tmp
    run = subprocess.run([tool("yosys"), "-q", "-e", ".*", "-l", str(log), "-s", SCRIPT, str(source)],
                         capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    text = log.read_text() if log.exists() else ""
    return run.returncode, text + run.stdout + run.stderr


def statistics(log):
    """Cell count and cell types of the last stat in a yosys log."""
    cells, types = None, {}
    for line in log.splitlines():
        if "Printing statistics" in line:
            cells, types = None, {}
        elif match := STAT_CELLS.match(line):
            cells = int(match.group(1))
        elif match := STAT_TYPE.match(line):
            types[match.group(2)] = int(match.group(1))
    return cells, types


def synthesis_faults(returncode, log):
    """Every way in which a yosys run misses a clean, latch-free netlist.

    Only yosys's own warnings start a line with "Warning:". ABC prints a
    note of its own on every design ("ABC: Warning: The network is
    combinational"), which is not counted.
    """
    faults = []
    if returncode != 0:
        faults.append(f"yosys returned {returncode}")
    for line in log.splitlines():
        if line.startswith(("Warning:", "ERROR:")) or "Latch inferred" in line:
            faults.append(line)
    cells, types = statistics(log)
    if not cells:
        faults.append("no cell count in the yosys log")
    faults += [f"{count} latch cells of type {name}" for name, count in types.items() if LATCH_CELL.search(name)]
    return faults


def test_sequencer_synthesises_without_latch_or_warning(tmp_path):
    returncode, log = synthesise(RTL, tmp_path / "yosys.log")
    assert synthesis_faults(returncode, log) == []
    cells, types = statistics(log)
    flops = sum(count for name, count in types.items() if "DFF" in name)
    assert flops == 13, "4 synchroniser flops, PD, SS[3:0] and a 4-bit count"


def test_planted_latch_fails_synthesis(tmp_path):
    source = planted(tmp_path, "run is a latch, held while EN is low", [(
        "wire run = en_sync[1] & vinok_sync[1];",
        "reg run;\n\nalways @(*)\n    if (en_sync[1])\n        run = vinok_sync[1];")])
    returncode, log = synthesise(source, tmp_path / "yosys.log")
    faults = synthesis_faults(returncode, log)
    assert any("Latch inferred" in fault for fault in faults), faults


def test_undriven_wire_fails_synthesis(tmp_path):
    source = planted(tmp_path, "run reads a wire that nothing drives", [(
        "wire run = en_sync[1] & vinok_sync[1];",
        "wire floating;\nwire run = en_sync[1] & vinok_sync[1] & floating;")])
    returncode, log = synthesise(source, tmp_path / "yosys.log")
    assert any("no driver" in fault for fault in synthesis_faults(returncode, log))


def test_garbled_and_missing_rtl_fail_synthesis(tmp_path):
    with open(RTL) as stream:
        text = stream.read()
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text[: len(text) // 2])
    returncode, log = synthesise(garbled, tmp_path / "garbled.log")
    assert synthesis_faults(returncode, log)

    returncode, log = synthesise(tmp_path / "missing.v", tmp_path / "missing.log")
    assert synthesis_faults(returncode, log)


STAT = """
4. Printing statistics.

=== sequencer ===

       39 cells
        8   $_DFFE_PN0P_
{extra}
End of script.
"""


@pytest.mark.parametrize("returncode,log,fault", [
    (0, STAT.format(extra=""), None),
    (0, "ABC: Warning: The network is combinational.\n" + STAT.format(extra=""), None),
    (0, "Warning: Wire sequencer.\\floating is used but has no driver.\n" + STAT.format(extra=""), "no driver"),
    (1, "ERROR: Latch inferred for signal `\\sequencer.\\run'\n", "Latch inferred"),
    (0, STAT.format(extra="        1   $_DLATCH_P_"), "type $_DLATCH_P_"),
    (0, STAT.format(extra="        1   $dlatch"), "type $dlatch"),
    (0, STAT.format(extra="        2   $_SR_PP_"), "type $_SR_PP_"),
    (1, STAT.format(extra=""), "returned 1"),
    (0, "", "no cell count"),
    (0, "4. Printing statistics.\n\n=== sequencer ===\n\n       cells\n", "no cell count"),
])
def test_synthesis_faults(returncode, log, fault):
    faults = synthesis_faults(returncode, log)
    assert faults == [] if fault is None else fault in " ".join(faults)


def test_only_the_last_statistics_count():
    log = STAT.format(extra="        1   $_DLATCH_P_") + STAT.format(extra="")
    assert synthesis_faults(0, log) == []
    assert synthesis_faults(0, STAT.format(extra="") + STAT.format(extra="        1   $_DLATCH_P_"))


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

def simulate(source, folder):
    """Output of the Icarus testbench run against one copy of the RTL."""
    program = folder / "sequencer_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-o", str(program), BENCH, str(source)],
                           capture_output=True, text=True)
    assert build.returncode == 0 and not build.stdout + build.stderr, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def bench_faults(output):
    """ERROR lines of a testbench run, and a missing PASS line."""
    lines = output.splitlines()
    faults = [line for line in lines if line.startswith("ERROR:")]
    if "PASS" not in (line.strip() for line in lines):
        faults.append("no PASS line")
    return faults


def test_testbench_passes_on_the_sequencer(tmp_path):
    output = simulate(RTL, tmp_path)
    assert bench_faults(output) == [], output
    checks = int(re.search(r"^(\d+) checks, 0 errors$", output, re.MULTILINE).group(1))
    assert checks > 8000


@pytest.mark.parametrize("output,fault", [
    ("8953 checks, 0 errors\nPASS\n", None),
    ("ERROR: reset, edge 2: pd 0 ss 0000, expected pd 1 ss 0000\nPASS\n", "ERROR: reset"),
    ("8953 checks, 0 errors\n", "no PASS"),
    ("", "no PASS"),
    ("8953 checks, 0 errors\nPAS\n", "no PASS"),
    ("8953 checks, 0 errors\nPASSED\n", "no PASS"),
])
def test_bench_faults(output, fault):
    faults = bench_faults(output)
    assert faults == [] if fault is None else fault in " ".join(faults)


@pytest.mark.parametrize("name", ["yosys", "iverilog", "vvp"])
def test_missing_tool_fails_with_its_name(name, tmp_path, monkeypatch):
    which = shutil.which
    monkeypatch.setattr(shutil, "which", lambda command: None if command == name else which(command))
    with pytest.raises(AssertionError, match=f"{name} is not on PATH"):
        if name == "yosys":
            synthesise(RTL, tmp_path / "yosys.log")
        else:
            simulate(RTL, tmp_path)


# -----------------------------------------------------------------------------
# Mutations
# -----------------------------------------------------------------------------

EXIT_OFF = "        if (count[0]) begin\n            pd    <= 1'b0;\n            count <= 4'd0;"
STEP = "        if (count == LAST)\n            ss <= {ss[2:0], 1'b1};"
RUN = "wire run = en_sync[1] & vinok_sync[1];"
RETURN_OFF = "    end else if (!run) begin"

# SS[0] one edge after the count of BIAS ends
LATE = "\nreg       late;\n\nalways @(posedge clk)\n    late <= run & ~pd & ~ss[0] & count == LAST;"
LATE_STEP = STEP.replace("(count == LAST)", "(count == LAST && ss[0])") + \
    "\n        else if (late)\n            ss <= 4'b0001;"

# name: description, edits
MUTATIONS = {
    "bias_15_cycles": (
        "BIAS lasts 15 cycles", [
            (EXIT_OFF, EXIT_OFF.replace("4'd0", "4'd1"))]),
    "bias_17_cycles": (
        "BIAS lasts 17 cycles, then each step 16", [
            ("reg [3:0] count;", "reg [3:0] count;" + LATE),
            (STEP, LATE_STEP),
            ("count <= count + 4'd1;", "count <= late ? 4'd0 : count + 4'd1;")]),
    "one_synchroniser_stage": (
        "EN and VINOK pass one flop only", [
            (RUN, "wire run = en_sync[0] & vinok_sync[0];")]),
    "three_synchroniser_stages": (
        "EN and VINOK pass three flops", [
            ("reg [1:0] en_sync;\nreg [1:0] vinok_sync;", "reg [2:0] en_sync;\nreg [2:0] vinok_sync;"),
            ("en_sync    <= 2'b00;\n        vinok_sync <= 2'b00;",
             "en_sync    <= 3'b000;\n        vinok_sync <= 3'b000;"),
            ("{en_sync[0], en}", "{en_sync[1:0], en}"),
            ("{vinok_sync[0], vinok}", "{vinok_sync[1:0], vinok}"),
            (RUN, "wire run = en_sync[2] & vinok_sync[2];")]),
    "ss0_one_cycle_late": (
        "SS[0] rises one cycle after BIAS ends, SS[1] on time", [
            ("reg [3:0] count;", "reg [3:0] count;" + LATE),
            (STEP, LATE_STEP)]),
    "vinok_ignored_in_ramp": (
        "VINOK falling in RAMP does not return to OFF", [
            (RETURN_OFF, "    end else if (!run && !(en_sync[1] && ss[0] && !on)) begin")]),
    "en_ignored_in_on": (
        "EN falling in ON does not return to OFF", [
            (RETURN_OFF, "    end else if (!run && !(vinok_sync[1] && on)) begin")]),
    "no_pulse_filter": (
        "PD falls on the first edge that sees run", [
            (EXIT_OFF, EXIT_OFF.replace("count[0]", "1'b1"))]),
    "ss_kept_in_off": (
        "SS is not cleared on the way back to OFF", [
            ("    end else if (!run) begin\n        pd    <= 1'b1;\n        ss    <= 4'b0000;\n",
             "    end else if (!run) begin\n        pd    <= 1'b1;\n")]),
    "synchronisers_kept_through_reset": (
        "the synchronisers are not reset", [
            ("    if (!rst_n) begin\n        en_sync    <= 2'b00;\n        vinok_sync <= 2'b00;\n    end else begin\n",
             "    begin\n")]),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_testbench_fails_on_mutation(name, tmp_path):
    description, edits = MUTATIONS[name]
    output = simulate(planted(tmp_path, description, edits), tmp_path)
    faults = bench_faults(output)
    assert "no PASS line" in faults
    assert any(fault.startswith("ERROR:") for fault in faults), output


# -----------------------------------------------------------------------------
# powerdown_inverted
# -----------------------------------------------------------------------------

def test_powerdown_inverted_says_what_it_is():
    with open(PATCH) as stream:
        assert stream.readline().startswith("# Deliberate test bug")


def test_powerdown_inverted_fails_the_testbench(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    run = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    source = copy / "rtl" / "sequencer.v"
    with open(RTL) as stream:
        assert source.read_text() != stream.read()

    # the fault is in the behaviour, not in the netlist's health
    returncode, log = synthesise(source, tmp_path / "yosys.log")
    assert synthesis_faults(returncode, log) == []

    faults = bench_faults(simulate(source, tmp_path))
    assert "no PASS line" in faults
    assert any("pd 0 ss 0000, expected pd 1 ss 0000" in fault for fault in faults)
