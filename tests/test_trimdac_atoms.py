import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))

import trimdac_atoms  # noqa: E402


def test_committed_atoms_match_the_generator():
    text = trimdac_atoms.NETLIST.read_text()
    assert trimdac_atoms.rewrite(text) == text, "run python3 spice/trimdac_atoms.py"


def test_one_instance_an_atom():
    atoms = [line.split() for line in trimdac_atoms.atoms() if line.startswith("x")]
    assert len(atoms) == 63
    assert not any(word.startswith("m=") for words in atoms for word in words)
    counts = {}
    for words in atoms:
        counts[words[1]] = counts.get(words[1], 0) + 1
    assert counts == {"unit4": 32, "unit3": 16, "unit2": 8, "unit1": 4, "unit0": 2, "unith": 1}


def test_check_flag_passes_on_the_committed_netlist():
    done = subprocess.run([sys.executable, str(ROOT / "spice/trimdac_atoms.py"), "--check"], capture_output=True)
    assert done.returncode == 0, done.stdout.decode()
