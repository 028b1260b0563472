import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/logic_tb.sv", "model/gruvane_adc_model.sv", "rtl/gruvane_encoder.sv"]
PARAMS = {"params": "tests/cases/model_nominal.params", "bubble_params": "tests/cases/model_bubble.params"}
FIGURES = ("checks", "bubble_words", "failures", "reset_unknowns")


class LogicError(Exception):
    pass


def run(folder):
    image = folder / "logic_tb.vvp"
    log = folder / "logic.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog exit code {build.returncode}, see {log}")

    plusargs = [f"+{name}={ROOT / path}" for name, path in PARAMS.items()]
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    with open(log, "a") as out:
        out.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exit code {done.returncode}, see {log}")

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", done.stdout)
        if len(found) != 1:
            raise LogicError(f"{len(found)} lines '{name} = N' in {log}, expected one")
        figures[name] = int(found[0])
    return done.stdout, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, figures = run(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:20]:
        print(line)
    for name, number in figures.items():
        print(f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
