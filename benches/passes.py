import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.wrdata import check_log  # noqa: E402

NGSPICE_FAULT = re.compile(r"(?m)^(Error\b.*|.*can not be reused.*|.*mismatched XSPICE.*|\w+\s*=\s*failed.*|.*Transient op.*)$")


def simulate(folder, name, title, parts, params=()):
    """One ngspice pass of a command bench: the corner's header, the cells, then the given deck parts."""
    deck = folder / f"{name}.sp"
    text = [title,
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            *parts,
            *(f".param {key}={value:.9g}" for key, value in params),
            ".end"]
    deck.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if faults := NGSPICE_FAULT.findall(text):
        raise MeasureError(f"{name}: ngspice said '{faults[0].strip()}', see {log}")
    check_log(log)
    return text


def logged(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError(f"no value of {name} in the ngspice log")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
