import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.wrdata import check_log  # noqa: E402

# seconds between looks at the log of a running pass
EARLY_POLL = 1.0
NGSPICE_FAULT = re.compile(r"(?m)^(Error\b.*|.*can not be reused.*|.*mismatched XSPICE.*|\w+\s*=\s*failed.*|.*Transient op.*)$")


class Pass:
    """An ngspice pass that runs while the bench goes on."""

    def __init__(self, folder, name, process, files):
        self.folder, self.name, self.process, self.files = folder, name, process, files


def start(folder, name, title, parts, params=()):
    """Starts one ngspice pass of a command bench: the corner's header, the cells, then the given deck parts."""
    deck = folder / f"{name}.sp"
    text = [title,
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            *parts,
            *(f".param {key}={value:.9g}" for key, value in params),
            ".end"]
    deck.write_text("\n".join(text) + "\n")
    # stderr goes to a file of its own, because its notes can land inside a line of the output and
    # hide a logged value (a fast_hot seed lost vref_op_v that way); both are checked; the output is
    # line-buffered, so that a value the pass logs early can be read while it runs
    out, err = open(folder / f"{name}.log", "w"), open(folder / f"{name}.notes.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    return Pass(folder, name, process, (out, err))


def stop(run):
    """Ends a pass that the bench no longer needs, after another pass has failed."""
    run.process.kill()
    run.process.wait()
    for file in run.files:
        file.close()


def finish(run):
    """Waits for a pass and checks its logs; returns its output."""
    code = run.process.wait()
    for file in run.files:
        file.close()
    folder, name = run.folder, run.name
    text = (folder / f"{name}.log").read_text(errors="replace")
    both = folder / f"{name}.all.log"
    both.write_text(text + (folder / f"{name}.notes.log").read_text(errors="replace"))
    if code != 0:
        raise MeasureError(f"{name}: ngspice exit code {code}, see {both}")
    if faults := NGSPICE_FAULT.findall(both.read_text()):
        raise MeasureError(f"{name}: ngspice said '{faults[0].strip()}', see {both}")
    check_log(both)
    return text


def simulate(folder, name, title, parts, params=()):
    """One ngspice pass of a command bench, run to its end."""
    return finish(start(folder, name, title, parts, params))


def early(run, name):
    """A value that a running pass logs before it ends, read from its log once the whole line is there; a pass
    that ends without it is finished and checked, and fails here if it passed."""
    pattern = re.compile(rf"(?m)^{name}\s*=\s*(\S+)[ \t]*\n")
    log = run.folder / f"{run.name}.log"
    while run.process.poll() is None:
        text = log.read_text(errors="replace")
        if pattern.search(text):
            return logged(text, name)
        time.sleep(EARLY_POLL)
    return logged(finish(run), name)


def logged(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError(f"no value of {name} in the ngspice log")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
