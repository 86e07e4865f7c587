"""Batch ngspice runs and printed figures for the deck tests."""
import re
import shutil
import subprocess


def run(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    return result.stdout


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])
