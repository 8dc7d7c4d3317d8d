# =============================================================================
# test_sequencer_library.py : Verilated sequencer for d_cosim
# =============================================================================

import os
import shutil

import pytest

import cosim

DVDD = 1.8


def tool_folder(tmp_path, tools):
    """A folder for PATH that holds only the tools named, as links."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in tools:
        os.symlink(shutil.which(name), folder / name)
    return str(folder)


def test_library_steps_through_off_and_on(tmp_path):
    found = cosim.states(tmp_path, os.path.join(cosim.ROOT, cosim.LIBRARY))
    assert found["pd_off"] == pytest.approx(DVDD) and found["pd_on"] == pytest.approx(0, abs=1e-6)
    for bit in range(4):
        assert found[f"ss{bit}_off"] == pytest.approx(0, abs=1e-6)
        assert found[f"ss{bit}_on"] == pytest.approx(DVDD)


def test_make_builds_the_library_without_native_flags(tmp_path):
    folder = cosim.copy_for_build(tmp_path / "copy")
    run = cosim.build(folder, None, "CXXFLAGS=-march=native", "CFLAGS=-march=native")
    assert run.returncode == 0, run.stdout + run.stderr
    log = (tmp_path / "copy" / "build" / "sequencer" / "vlnggen.log").read_text()
    assert "Vlng__ALL.a" in log and "-march=native" not in log
    found = cosim.states(tmp_path / "run", os.path.join(folder, cosim.LIBRARY))
    assert found["pd_off"] == pytest.approx(DVDD) and found["ss0_on"] == pytest.approx(DVDD)


@pytest.mark.parametrize("tools, message", [
    (["ngspice"], "verilator is not on PATH"),
    (["verilator"], "ngspice is not on PATH"),
    (["ngspice", "verilator"], "vlnggen is not in ngspice's share/ngspice/scripts")],
    ids=["verilator", "ngspice", "vlnggen"])
def test_a_missing_tool_fails_make_with_its_name(tmp_path, tools, message):
    folder = cosim.copy_for_build(tmp_path / "copy")
    run = cosim.build(folder, tool_folder(tmp_path, tools))
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "copy" / "build" / "sequencer.so").exists()


def test_a_garbled_rtl_fails_make(tmp_path):
    folder = cosim.copy_for_build(tmp_path / "copy")
    source = tmp_path / "copy" / "rtl" / "sequencer.v"
    source.write_text(source.read_text().replace("endmodule", ""))
    run = cosim.build(folder)
    assert run.returncode != 0
    assert "vlnggen wrote no library" in run.stderr
    assert not (tmp_path / "copy" / "build" / "sequencer.so").exists()
