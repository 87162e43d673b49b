# =============================================================================
# test_ngspice_pause.py    solver tolerance changed in a paused transient
# =============================================================================

import subprocess

import numpy as np
import pytest

# A diode clamp on a 100 MHz sine, whose waveform moves with reltol. The step
# limit is fixed, as in the closed-loop deck.
CIRCUIT = """* dll_x4 tolerance switch check
v1 in 0 sin(0 1 100meg)
r1 in a 1k
c1 a 0 1p
d1 a b dmod
r2 b 0 10k
c2 b 0 0.5p
.model dmod d is=1e-14 cjo=0.2p
.option method=trap klu
"""
TRAN = "0.05n 100n 0 0.05n"
PAUSE = 50e-9
COARSE = 1e-3
FINE = 1e-5


def simulate(folder, name, options, control):
    deck = folder / f"{name}.sp"
    deck.write_text(CIRCUIT + options + "\n".join([*control, f"wrdata {name}.txt v(b)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / f"{name}.txt")
    return data[:, 0], data[:, 1]


# The clamp keeps some memory of the state at the pause, so the waveforms are
# compared from 30 ns after it.
def after_pause(wave):
    time_, volts = wave
    probe = np.linspace(80e-9, 100e-9, 21)
    return np.interp(probe, time_, volts)


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pause")
    start = [".control", "set num_threads=1"]
    pause = f"stop when time > {PAUSE:g}"
    switch = [f"option reltol={FINE:g}", "delete all", "resume"]
    return {
        "coarse": simulate(folder, "coarse", f".tran {TRAN}\n", [*start, "run"]),
        "fine": simulate(folder, "fine", f".option reltol={FINE:g}\n.tran {TRAN}\n", [*start, "run"]),
        "resumed": simulate(folder, "resumed", f".tran {TRAN}\n", [*start, pause, "run", "delete all", "resume"]),
        "switched": simulate(folder, "switched", f".tran {TRAN}\n", [*start, pause, "run", *switch]),
        "command": simulate(folder, "command", "", [*start, pause, f"tran {TRAN}", *switch]),
    }


# ----------------------------------------------------------------------------- checks
def test_tolerance_moves_the_waveform(waves):
    assert np.max(np.abs(after_pause(waves["fine"]) - after_pause(waves["coarse"]))) > 1e-3


def test_pause_alone_changes_nothing(waves):
    assert np.max(np.abs(after_pause(waves["resumed"]) - after_pause(waves["coarse"]))) < 1e-4


def test_run_takes_the_new_tolerance(waves):
    assert np.max(np.abs(after_pause(waves["switched"]) - after_pause(waves["fine"]))) < 1e-4


# A tran command runs on its own copy of the options, so the change is lost
# on resume. The closed-loop deck therefore starts its transient with run.
def test_tran_command_keeps_the_old_tolerance(waves):
    assert np.max(np.abs(after_pause(waves["command"]) - after_pause(waves["coarse"]))) < 1e-4
