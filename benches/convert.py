import os
import shutil
import subprocess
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
# every sample starts from the equalisers' and the T/H's reset, so the stair needs only three cycles before it
STAIR_SETTLE = 3
CODES = 32
FULLSCALE = 0.8

# first pass, as convert_hold.sp drives it: held levels at edges 0 to 6, a ramp through zero at edge 7
HOLD_LEVELS = (0.4, -0.4, -0.4, 0.4, 0.2, -0.2, 0.0, 0.0)
HOLD_EDGES = len(HOLD_LEVELS)
HOLD_RAMP_SLOPE = 0.1e9
READ_LEAD = 50e-12
OFFSET_LIMIT = 2e-3
ENCODER = ROOT / "build/rtl/encoder_replay.vvp"
CODE_DELAY = 10e-12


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


def encoder_words(times, table, vdd, release):
    """Reset and thermometer word at each rising edge of clk_enc, as the encoder's first register takes them."""
    edges = rising_edges(times, table["v(clk_enc)"], vdd / 2)
    therm = np.array([np.interp(edges, times, table[f"therm{j}"]) >= vdd / 2 for j in range(CODES - 1)])
    reset = edges < release
    if not reset[0]:
        raise MeasureError(f"first clk_enc edge at {edges[0] * 1e9:.3f} ns, after the reset release")
    return edges, reset, therm


def replay(folder, reset, therm):
    """Codes of the encoder RTL clocked once per word under Icarus."""
    vvp = shutil.which("vvp")
    if vvp is None:
        raise MeasureError("vvp is not on the path")
    words = folder / "encoder_words.txt"
    lines = [str(reset.size)]
    for low, word in zip(reset, therm.T):
        lines.append(("0 " if low else "1 ") + "".join("1" if bit else "0" for bit in word[::-1]))
    words.write_text("\n".join(lines) + "\n")

    log = folder / "encoder.log"
    done = subprocess.run([vvp, "-n", str(ENCODER), f"+words={words.name}"], cwd=folder, capture_output=True,
                          text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"encoder replay: vvp exit code {done.returncode}, see {log}")
    codes = []
    for number, line in enumerate(done.stdout.splitlines(), start=1):
        if len(line) != 5 or set(line) - set("01"):
            raise MeasureError(f"encoder replay: line {number} '{line}' is not a code, see {log}")
        codes.append(int(line, 2))
    if len(codes) != reset.size:
        raise MeasureError(f"encoder replay: {len(codes)} codes for {reset.size} words, see {log}")
    return np.array(codes)


def code_bits(times, edges, codes):
    """Code bits as steps on the simulation time axis, reset to 0 before the first edge."""
    index = np.searchsorted(edges + CODE_DELAY, times, side="right")
    steps = np.concatenate(([0], codes))[index]
    return [((steps >> bit) & 1).astype(float) for bit in range(5)]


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
        "levels": np.array(levels),
        "held": held[:-1],
        "ramp_input": vin_edge,
        "ramp_held": float(held[-1]),
        "ramp_slope": HOLD_RAMP_SLOPE,
        "strobe_delay": float(np.mean(strobes - edges)),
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

    # second pass: the converting run
    settle = STAIR_SETTLE if mode == "codes" else SETTLE
    stair = CODES if mode == "codes" else 0
    record = 0 if mode == "codes" else RECORD
    params = [("vrt", top), ("vrb", bottom), ("thdelay", held["delay"]), ("thgain", held["gain"]),
              ("thoffset", held["offset"]), ("lsbheld", lsb), ("nsettle", settle), ("nstair", stair),
              ("nrecord", record)]
    run = simulate(folder, "run", "convert.sp", params)

    table = read_table(folder / "convert.txt")
    times = table["time"]
    edges = rising_edges(times, table["v(clk)"], vdd / 2)
    period = float(np.median(np.diff(edges)))
    if edges.size < settle + record + stair + LATENCY:
        raise MeasureError(f"{edges.size} clock edges, too few for the record")

    # encoder on the thermometer words taken at each clk_enc edge
    release = logged(run, "reset_release_ns") * 1e-9
    encoder_edges, reset, therm = encoder_words(times, table, vdd, release)
    if encoder_edges.size != edges.size:
        raise MeasureError(f"{encoder_edges.size} clk_enc edges against {edges.size} clock edges")
    bits = code_bits(times, encoder_edges, replay(folder, reset, therm))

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
        centres = read_codes(times, bits, edges[settle:settle + stair] + (LATENCY + 0.5) * period)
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
    print(f"latest_latch_ns = {latest_latch(times, table, edges, period, vdd, settle, record + stair) * 1e9:.4f}")
    print(f"bias_start_error_pct = {100 * abs(logged(run, 'vref_first_v') / held['vref_op'] - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
