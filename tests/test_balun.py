import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BALUN = ROOT / "circuit" / "lumped" / "balun.sp"
COIL = ROOT / "circuit" / "lumped" / "coil.sp"
LOAD = ROOT / "tests" / "cases" / "balun_load.sp"

# -3 dBm available from 50 ohm is an open-circuit peak of sqrt(0.2) V
SOURCE_PEAK = math.sqrt(8 * 50 * 0.5e-3)
OUTPUT_PEAK = 0.2

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_ngspice(deck, folder, names):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*error|undefined parameter|cannot compute", log), log
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            assert match[1] not in found, f"{match[1]} printed twice:\n{log}"
            found[match[1]] = float(match[2])
    missing = set(names) - set(found)
    assert not missing, f"ngspice printed no {sorted(missing)}:\n{log}"
    return found


def balun_deck(options):
    return f"""Balun imbalance into the chip's input
.include {BALUN}
.include {LOAD}
vsource source 0 dc 0 ac {SOURCE_PEAK}
rsource source in 50
xbalun in p n 0 wacod_balun {options}
xload p n balun_load
.control
ac lin 1 11.5g 11.5g
let ratio = v(p) / (-v(n))
let amplitude = db(ratio)
let phase = cph(ratio) * 180 / pi
let outp = mag(v(p))
let outn = mag(v(n))
echo "balun_amp_db = $&amplitude"
echo "balun_phase_deg = $&phase"
echo "balun_out_p = $&outp"
echo "balun_out_n = $&outn"
.endc
.end
"""


BALUN_FIGURES = ("balun_amp_db", "balun_phase_deg", "balun_out_p", "balun_out_n")


@pytest.mark.parametrize("amplitude, phase", [(None, None), (1.0, -2.0), (-1.0, 2.0), (-1.0, -2.0)])
def test_balun_imbalance_and_level(tmp_path, amplitude, phase):
    options = "" if amplitude is None else f"amp_db={amplitude} phase_deg={phase}"
    found = run_ngspice(balun_deck(options), tmp_path, BALUN_FIGURES)
    assert found["balun_amp_db"] == pytest.approx(1.0 if amplitude is None else amplitude, abs=0.05)
    assert found["balun_phase_deg"] == pytest.approx(2.0 if phase is None else phase, abs=0.1)
    assert found["balun_out_p"] == pytest.approx(OUTPUT_PEAK, rel=0.1)
    assert found["balun_out_n"] == pytest.approx(OUTPUT_PEAK, rel=0.1)


def test_balun_balanced_when_asked(tmp_path):
    found = run_ngspice(balun_deck("amp_db=0 phase_deg=0"), tmp_path, BALUN_FIGURES)
    assert abs(found["balun_amp_db"]) < 0.01
    assert abs(found["balun_phase_deg"]) < 0.02
    assert found["balun_out_p"] == pytest.approx(found["balun_out_n"], rel=1e-3)
    assert found["balun_out_p"] == pytest.approx(OUTPUT_PEAK, rel=0.03)


def test_coil_quality_factor(tmp_path):
    deck = f"""Coil impedance at its design frequency
.include {COIL}
iprobe 0 a dc 0 ac 1
xcoil a 0 wacod_coil l=0.3n q=8 f0=23e9 cp=2f
.control
ac lin 1 23g 23g
let quality = imag(v(a)) / real(v(a))
let inductance = imag(v(a)) / (2 * pi * 23e9)
echo "coil_q = $&quality"
echo "coil_l = $&inductance"
.endc
.end
"""
    found = run_ngspice(deck, tmp_path, ("coil_q", "coil_l"))
    # The winding capacitance lifts both by about 2 * (2 pi f)^2 L C, near 1%
    assert found["coil_q"] == pytest.approx(8.0, rel=0.03)
    assert found["coil_l"] == pytest.approx(0.3e-9, rel=0.03)
