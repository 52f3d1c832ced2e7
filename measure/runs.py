# ============================================================================
# runs.py                   run folders and ngspice calls for command benches
# ============================================================================

import os
import re
import subprocess

from measure import data

MINUTES = 10


def command_base(file=None):
    """Run folder of a command bench, after checking what signoff sets."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise data.MeasureError(f"{name} is not set")
    return file or os.environ["SIGNOFF_DIR"]


def folder(base, name):
    path = os.path.join(base, name)
    os.makedirs(path, exist_ok=True)
    for link, target in (("header.spice", os.environ["SIGNOFF_HEADER"]),
                         ("cells.spice", os.environ["SIGNOFF_NETLIST"])):
        link = os.path.join(path, link)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.abspath(target), link)
    return path


def simulate(path, deck, root):
    environment = dict(os.environ, ROOT=root)
    log_path = os.path.join(path, os.path.basename(deck).replace(".sp", ".log"))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.join(root, deck)], cwd=path, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=60 * MINUTES)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "interrupted" in text:
        raise data.MeasureError(f"ngspice failed on {deck} in {path}")


def table(path, names):
    return data.read(data.locate(path, None), names)


def write(path, name, lines):
    with open(os.path.join(path, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")
