import os
import re
import subprocess


def run(title, name, body, tolerated=()):
    """Write a deck into the run's folder, simulate it, and return ngspice's standard output.

    Messages matching a pattern of tolerated are taken out before the output is searched for errors.
    """
    directory = os.environ["SIGNOFF_DIR"]
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as deck:
        deck.write(f"* {title} {name}\n" + body + ".end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(directory, name + ".log"), "w") as log:
        log.write(output)
    checked = output
    for pattern in tolerated:
        checked = re.sub(pattern, "", checked, flags=re.MULTILINE)
    if result.returncode != 0 or "error" in checked.lower():
        raise RuntimeError(f"ngspice failed in {name}, see {name}.log")
    return result.stdout
