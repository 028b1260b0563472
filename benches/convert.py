import os
import sys
from pathlib import Path

import numpy as np

import passes
from passes import logged

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.convert import (code_check, convert_figures, held_gain_offset, read_codes, rising_edges,  # noqa: E402
                                     sampling_delay)
from gruvane_measure.hold import sample  # noqa: E402
from gruvane_measure.wrdata import read_table  # noqa: E402

SETTLE, RECORD, LATENCY, CYCLES = 8, 32, 2, 3
CODES = 32
FULLSCALE = 0.8

# first pass, as convert_hold.sp drives it: held levels at edges 0 to 6, a ramp through zero at edge 7
HOLD_LEVELS = (0.4, -0.4, -0.4, 0.4, 0.2, -0.2, 0.0, 0.0)
HOLD_EDGES = len(HOLD_LEVELS)
HOLD_RAMP_SLOPE = 0.1e9
READ_LEAD = 50e-12
OFFSET_LIMIT = 2e-3
ENCODER = ROOT / "build/rtl/gruvane_encoder_cosim.vvp"


def simulate(folder, name, body, params=()):
    """One ngspice pass over the converter: the top netlist, its ports and a bench body."""
    parts = [f'.include "{ROOT / "circuits/gruvane_adc.spice"}"',
             (ROOT / "benches/convert_ports.sp").read_text(),
             (ROOT / "benches" / body).read_text()]
    return passes.simulate(folder, name, f"gruvane convert, {name}", parts, params)


def latest_latch(times, table, edges, period, vdd, first, count):
    """Latest therm crossing after each sampling edge of the record, up to the next edge."""
    latest = None
    for k in range(first, first + count):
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


def characterise(folder, vdd):
    """Held gain, offset, common mode and sampling delay, read just before each strobe."""
    text = simulate(folder, "hold", "convert_hold.sp")
    table = read_table(folder / "hold.txt")
    times = table["time"]
    # the run ends on the next clock edge, which may or may not be counted
    edges = rising_edges(times, table["v(clk)"], vdd / 2)
    strobes = rising_edges(times, table["v(xadc.strobe)"], vdd / 2)
    if edges.size < HOLD_EDGES or strobes.size < HOLD_EDGES:
        raise MeasureError(f"hold pass: {edges.size} clock edges and {strobes.size} strobes, expected {HOLD_EDGES}")
    edges, strobes = edges[:HOLD_EDGES], strobes[:HOLD_EDGES]
    xp = sample(times, table["v(xadc.xp)"], strobes - READ_LEAD, "xp")
    xn = sample(times, table["v(xadc.xn)"], strobes - READ_LEAD, "xn")
    held = xp - xn
    levels = HOLD_LEVELS[:-1]
    gain, offset = held_gain_offset(levels, held[:-1])
    residual = held[:-1] - (gain * np.array(levels) + offset)
    vin_edge = sample(times, table["v(vd)"], edges[-1:], "input")[0]
    delay = sampling_delay(HOLD_RAMP_SLOPE, vin_edge, held[-1], gain, offset)
    if abs(offset) > OFFSET_LIMIT:
        raise MeasureError(f"hold pass: held offset {offset * 1e3:.2f} mV without mismatch, above "
                           f"{OFFSET_LIMIT * 1e3:.0f} mV")
    return {
        "gain": gain,
        "offset": offset,
        "delay": delay,
        "common": float(np.mean((xp + xn)[:-1] / 2)),
        "step_error": float(held[1] - held[2]),
        "residual": float(np.max(np.abs(residual))),
        "vref_op": logged(text, "vref_op_v"),
    }


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("sine", "codes"):
        raise MeasureError(f"mode '{mode}': expected sine or codes")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not ENCODER.is_file():
        raise MeasureError(f"{ENCODER} is missing: run 'make rtl' first")

    # first pass: the T/H in the converter sets the ladder and the reference
    held = characterise(folder, vdd)
    span = held["gain"] * FULLSCALE
    top, bottom, lsb = held["common"] + span / 4, held["common"] - span / 4, span / 32

    # second pass: the converting run with the encoder
    link = folder / "encoder.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ENCODER)
    stair = CODES if mode == "codes" else 0
    record = 0 if mode == "codes" else RECORD
    params = [("vrt", top), ("vrb", bottom), ("thdelay", held["delay"]), ("thgain", held["gain"]),
              ("thoffset", held["offset"]), ("lsbheld", lsb), ("nstair", stair), ("nrecord", record)]
    run = simulate(folder, "run", "convert.sp", params)

    table = read_table(folder / "convert.txt")
    times = table["time"]
    bits = [table[f"v(code{bit})"] for bit in range(5)]
    edges = rising_edges(times, table["v(clk)"], vdd / 2)
    period = float(np.median(np.diff(edges)))
    if edges.size < SETTLE + record + stair + LATENCY + 1:
        raise MeasureError(f"{edges.size} clock edges, too few for the record")

    if mode == "sine":
        def vin_at(instants):
            return np.interp(instants, times, table["v(vd)"])

        sine = convert_figures(times, bits, vin_at, edges, held["delay"], held["gain"], held["offset"], lsb, CYCLES,
                               settle_cycles=SETTLE, record=RECORD, latency=LATENCY)
        print("record codes:", " ".join(str(code) for code in sine["codes"]))
        print("ideal codes: ", " ".join(str(code) for code in sine["reference_codes"]))
        print(f"sfdr_dbc = {sine['sfdr_dbc']:.3f}")
        print(f"sfdr_ideal_dbc = {sine['reference_sfdr_dbc']:.3f}")
        print(f"sndr_db = {sine['sndr_db']:.3f}")
        print(f"code_error_lsb = {sine['code_error_lsb']}")
        print(f"record_code_errors = {sine['mismatches']}")
        print(f"power_mw = {logged(run, 'power_mw'):.4f}")
        print(f"nbias_ripple_mv = {logged(run, 'nbias_ripple_mv'):.4f}")
    else:
        centres = read_codes(times, bits, edges[SETTLE:SETTLE + stair] + (LATENCY + 0.5) * period)
        check = code_check(centres, np.arange(CODES))
        print("staircase codes:", " ".join(str(code) for code in centres))
        print(f"centre_code_error_lsb = {check['code_error_lsb']}")
        print(f"centre_code_misses = {check['mismatches']}")

    print(f"th_gain = {held['gain']:.5f}")
    print(f"th_offset_mv = {held['offset'] * 1e3:.4f}")
    print(f"th_cm_v = {held['common']:.5f}")
    print(f"th_delay_ps = {held['delay'] * 1e12:.2f}")
    print(f"th_step_error_mv = {held['step_error'] * 1e3:.3f}")
    print(f"th_fit_residual_mv = {held['residual'] * 1e3:.3f}")
    print(f"ladder_top_v = {top:.6f}")
    print(f"ladder_bottom_v = {bottom:.6f}")
    print(f"strobe_delay_ns = {logged(run, 'strobe_delay_ns'):.4f}")
    print(f"latest_latch_ns = {latest_latch(times, table, edges, period, vdd, SETTLE, record + stair) * 1e9:.4f}")
    print(f"bias_start_error_pct = {100 * abs(logged(run, 'vref_first_v') / held['vref_op'] - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
