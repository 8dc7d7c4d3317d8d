# =============================================================================
# cosim.py : Verilated sequencer builds and short d_cosim runs
# =============================================================================

import os
import shutil
import subprocess

from inshape.core import figures, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join("build", "sequencer.so")

# 1 MHz clock, reset released at 1 us, EN at 3 us with VINOK high
OFF_AT = 2e-6
ON_AT = 95e-6
SIGNALS = ("pd", "ss3", "ss2", "ss1", "ss0")


def copy_for_build(folder):
    """The Makefile and the RTL in a folder of their own."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "Makefile"), folder)
    shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(folder, "rtl"))
    return folder


def build(folder, path=None, *arguments):
    """make build/sequencer.so in folder, with PATH replaced where given."""
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([shutil.which("make"), "-B", LIBRARY, *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def deck(library):
    lines = ["* sequencer library in a short d_cosim run",
             "aclock 0 clk clock",
             ".model clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg]",
             "Vrst rst_n 0 pwl(0 0 1u 0 1.01u 1.8)",
             "Ven en 0 pwl(0 0 3u 0 3.01u 1.8)",
             "Vok vinok 0 1.8",
             "ain [rst_n en vinok] [rst_n_d en_d vinok_d] fromdvdd",
             ".model fromdvdd adc_bridge in_low=0.54 in_high=1.26",
             "aseq [clk rst_n_d en_d vinok_d] [pd_d ss3_d ss2_d ss1_d ss0_d] sequencer",
             f'.model sequencer d_cosim simulation="{library}"',
             "aout [pd_d ss3_d ss2_d ss1_d ss0_d] [pd ss3 ss2 ss1 ss0] todvdd",
             ".model todvdd dac_bridge out_low=0 out_high=1.8 t_rise=10n t_fall=10n",
             *(f"R{name} {name} 0 1meg" for name in SIGNALS),
             ".control",
             "set noaskquit",
             "set num_threads=1",
             f"tran 0.1u {ON_AT * 1.05:g}"]
    for name in SIGNALS:
        lines += [f"meas tran {name}_off find v({name}) at={OFF_AT:g}",
                  f"meas tran {name}_on find v({name}) at={ON_AT:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def states(folder, library):
    """PD and SS levels (V) after the reset and in ON, from the library given."""
    if not os.path.isfile(library):
        raise AssertionError(f"{library}: no such library; make builds it")
    output = ngspice.run(str(folder), deck(os.path.abspath(library)))
    names = [f"{name}_{state}" for name in SIGNALS for state in ("off", "on")]
    return figures.read(output, names, f"ngspice output of {folder}/run.sp")
