import os
import re
import subprocess


def run_deck(folder, name, lines, keys):
    """Writes the deck, runs ngspice on it and reads the last 'key = number' of each key."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    figures = {}
    for key in keys:
        found = re.findall(rf"^{key} = ([0-9.eE+-]+)\s*$", log, re.M)
        figures[key] = float(found[-1]) if found else None
    return figures, log
