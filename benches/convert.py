import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.convert import code_check, convert_figures, read_codes, rising_edges  # noqa: E402
from gruvane_measure.wrdata import check_log, read_table  # noqa: E402

SETTLE, RECORD, LATENCY, CYCLES = 8, 32, 2, 3
CODES = 32
ENCODER = ROOT / "build/rtl/gruvane_encoder_cosim.vvp"
NGSPICE_FAULT = re.compile(r"(?m)^(Error\b.*|.*can not be reused.*|.*mismatched XSPICE.*|\w+\s*=\s*failed.*|.*Transient op.*)$")


def simulate(folder, name, body, params=()):
    """One ngspice pass over the converter: the corner's header, the cells, the top netlist and a bench body."""
    deck = folder / f"{name}.sp"
    text = [f"gruvane convert, {name}",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{ROOT / "circuits/gruvane_adc.spice"}"',
            (ROOT / "benches/convert_ports.sp").read_text(),
            (ROOT / "benches" / body).read_text(),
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


def latest_latch(times, table, edges, period, vdd):
    """Latest therm crossing after each sampling edge of the record, up to the next edge."""
    latest = None
    for k in range(SETTLE, SETTLE + RECORD):
        window = (times > edges[k]) & (times < edges[k] + period)
        for j in range(CODES - 1):
            wave = table[f"therm{j}"][window]
            crossed = np.flatnonzero(np.diff(np.sign(wave - vdd / 2)) != 0)
            if crossed.size:
                when = times[window][crossed[-1] + 1] - edges[k]
                latest = when if latest is None else max(latest, when)
    if latest is None:
        raise MeasureError("no comparator output changed in the whole record")
    return latest


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not ENCODER.is_file():
        raise MeasureError(f"{ENCODER} is missing: run 'make rtl' first")

    # first pass: the T/H in the converter sets the ladder and the reference
    hold = simulate(folder, "hold", "convert_hold.sp")
    gain = logged(hold, "th_gain")
    offset = logged(hold, "th_offset_mv") / 1000
    delay = logged(hold, "th_delay_ps") * 1e-12
    common = logged(hold, "th_cm_v")
    span = logged(hold, "th_span_v")
    vref_op = logged(hold, "vref_op_v")
    top, bottom, lsb = common + span / 4, common - span / 4, span / 32

    # second pass: the converting run with the encoder
    link = folder / "encoder.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ENCODER)
    # the staircase through all code centres runs at typical, where function is first proved
    stair = CODES if os.environ["SIGNOFF_CORNER"] == "typical" else 0
    params = [("vrt", top), ("vrb", bottom), ("thdelay", delay), ("thgain", gain), ("thoffset", offset), ("lsbheld", lsb),
              ("nstair", stair)]
    run = simulate(folder, "run", "convert.sp", params)

    table = read_table(folder / "convert.txt")
    times = table["time"]
    bits = [table[f"v(code{bit})"] for bit in range(5)]
    edges = rising_edges(times, table["v(clk)"], vdd / 2)
    period = float(np.median(np.diff(edges)))
    if edges.size < SETTLE + RECORD + stair + LATENCY + 1:
        raise MeasureError(f"{edges.size} clock edges, too few for the record and the staircase")

    def vin_at(instants):
        return np.interp(instants, times, table["v(vd)"])

    sine = convert_figures(times, bits, vin_at, edges, delay, gain, offset, lsb, CYCLES,
                           settle_cycles=SETTLE, record=RECORD, latency=LATENCY)

    print("record codes:", " ".join(str(code) for code in sine["codes"]))
    print("ideal codes: ", " ".join(str(code) for code in sine["reference_codes"]))
    worst = sine["code_error_lsb"]
    if stair:
        first = SETTLE + RECORD
        centres = read_codes(times, bits, edges[first:first + stair] + (LATENCY + 0.5) * period)
        check = code_check(centres, np.arange(CODES))
        worst = max(worst, check["code_error_lsb"])
        print("staircase codes:", " ".join(str(code) for code in centres))
        print(f"centre_code_misses = {check['mismatches']}")
    for name in ("th_gain", "th_offset_mv", "th_cm_v", "th_span_v", "th_delay_ps"):
        print(f"{name} = {logged(hold, name):.6g}")
    print(f"ladder_top_v = {top:.6f}")
    print(f"ladder_bottom_v = {bottom:.6f}")
    print(f"sfdr_dbc = {sine['sfdr_dbc']:.3f}")
    print(f"sfdr_ideal_dbc = {sine['reference_sfdr_dbc']:.3f}")
    print(f"sndr_db = {sine['sndr_db']:.3f}")
    print(f"code_error_lsb = {worst}")
    print(f"record_code_errors = {sine['mismatches']}")
    print(f"power_mw = {logged(run, 'power_mw'):.4f}")
    print(f"nbias_ripple_mv = {logged(run, 'nbias_ripple_mv'):.4f}")
    print(f"strobe_delay_ns = {logged(run, 'strobe_delay_ns'):.4f}")
    print(f"latest_latch_ns = {latest_latch(times, table, edges, period, vdd) * 1e9:.4f}")
    print(f"bias_start_error_pct = {100 * abs(logged(run, 'vref_first_v') / vref_op - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
