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
    # stderr goes to a file of its own, because its notes can land inside a line of the output and
    # hide a logged value (a fast_hot seed lost vref_op_v that way); both are checked
    log = folder / f"{name}.log"
    notes = folder / f"{name}.notes.log"
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    both = folder / f"{name}.all.log"
    both.write_text(text + notes.read_text(errors="replace"))
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit code {done.returncode}, see {both}")
    if faults := NGSPICE_FAULT.findall(both.read_text()):
        raise MeasureError(f"{name}: ngspice said '{faults[0].strip()}', see {both}")
    check_log(both)
    return text


def logged(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError(f"no value of {name} in the ngspice log")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
