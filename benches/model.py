import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import convert
import linearity
import passes
from passes import logged

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.convert import rising_edges, sampling_delay  # noqa: E402
from gruvane_measure.linearity import inl_dnl  # noqa: E402
from gruvane_measure.model import (FIRST, SECOND, bandwidth, erbw, fit_interface, fit_network,  # noqa: E402
                                   fit_tanh, held_fit, held_level, inl_difference, integrated_noise, ladder_end,
                                   output_load, ramp_transitions, regeneration)
from gruvane_measure.spectrum import sndr_db  # noqa: E402
from gruvane_measure.wrdata import column, read_table  # noqa: E402

FULLSCALE = 0.8
PREAMPS = 16
TRANSITIONS = 31
# one tanh for every preamplifier, from the middle half
MIDDLE = range(5, 13)

# network nodes as the amplifier pass writes them, with the nodes it injects into
FIRST_VOLTAGES = ["v(xoff.fpbot)", *(f"v(xoff.fp{k})" for k in range(1, PREAMPS + 1)), "v(xoff.fptop)"]
SECOND_VOLTAGES = ["v(xoff.opbot)", *(f"v(op{j})" for j in range(1, TRANSITIONS + 1)), "v(xoff.optop)"]
FIRST_INJECTED = (1, 8, 17)
SECOND_INJECTED = (1, 16, 31)
FIRST_START = (17e3, 26e3, 8.7e3)
SECOND_START = (5e3, 7.5e3, 2.5e3)
# outputs of the interface copies apart by this much, differential
APART = 0.1
LARGE, SMALL = 1e-3, 1e-4
PERIOD = 4e-9

# model runs, at the driver's own 250 MS/s
RATE = 1 / PERIOD
SAMPLES, CYCLES, SETTLE = 1024, 163, 8
AMPLITUDE = FULLSCALE / 2 * 10 ** (-0.5 / 20)
PHASE = 0.3
# 0.25 mV steps at the pins, 0.01 LSB
RAMP_START, RAMP_STOP, RAMP_SAMPLES = -0.45, 0.45, 3601
# undersampled tones of 163 + 1024 m cycles alias onto the same 163 cycles, so the sweep keeps one
# quantization pattern and mainly the analog response changes
ERBW_COARSE = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32)
MODEL = ("model/gruvane_adc_model.sv", "model/gruvane_model_tb.sv", "rtl/gruvane_encoder.sv")


def deck(name):
    return (ROOT / "benches" / name).read_text()


def th_pass(folder, vdd):
    """Held gain, cubic term, offset and sampling delay of the T/H clocked in the converter."""
    held = convert.characterise(folder, vdd)
    fit = held_fit(held["levels"], held["held"])
    delay = sampling_delay(held["ramp_slope"], held["ramp_input"], held["ramp_held"], fit["gain"], fit["offset"])
    span = held_level(FULLSCALE / 2, fit["gain"], fit["cubic"], 0) - held_level(-FULLSCALE / 2, fit["gain"],
                                                                                  fit["cubic"], 0)
    return {**fit, "delay": delay, "common": held["common"], "span": float(span),
            "strobe_delay": held["strobe_delay"]}


def block_pass(folder, top, bottom, common):
    """Ladder taps, the T/H's tracking bandwidth and noise, and the array's output noise at mid-scale."""
    text = passes.simulate(folder, "blocks", "gruvane model, ladder, T/H and array", [deck("model_blocks.sp")],
                           [("vrt", top), ("vrb", bottom), ("cmheld", common)])
    taps = np.array([logged(text, f"tap{k}") for k in range(1, PREAMPS + 1)])
    response = read_table(folder / "th_ac.dat")
    th_noise = read_table(folder / "th_noise.dat")
    array_noise = read_table(folder / "array_noise.dat")
    return {
        "taps": taps,
        "ladder": ladder_end(taps, top, bottom),
        "bandwidth": bandwidth(column(response, "frequency", "th_ac.dat"),
                               column(response, "th_response", "th_ac.dat")),
        # .noise of the T/H in track, integrated over the whole analysis: an estimate of the noise that the
        # hold freezes, because ngspice has no periodic noise analysis
        "th_noise": integrated_noise(column(th_noise, "frequency", "th_noise.dat"),
                                     column(th_noise, "onoise_spectrum", "th_noise.dat")),
        "array_noise": (column(array_noise, "frequency", "array_noise.dat"),
                        column(array_noise, "onoise_spectrum", "array_noise.dat")),
        "first_common": logged(text, "cm_first_v"),
        "interface_common": logged(text, "cm_interface_v"),
        "output_common": logged(text, "cm_out_v"),
    }


def network_rows(folder, prefix, injected, names):
    rows = []
    for node in injected:
        path = folder / f"{prefix}{node}.dat"
        voltages = read_table(path)
        rows.append([column(voltages, name, path)[0] for name in names])
    return rows


def amplifier_pass(folder, top, bottom, common, blocks):
    """Tanh fits of the preamplifiers, the interface amplifiers and the gain amplifiers, and both stages'
    resistor networks."""
    # the amplifiers are parts that the array includes, not sign-off cells, so they are simulated from
    # their schematics beside the extracted array
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace").lower()
    parts = [f'.include "{ROOT / "circuits" / name}.spice"'
             for name in ("gruvane_preamp", "gruvane_interface", "gruvane_gain")
             if f".subckt {name} " not in netlist]
    text = passes.simulate(folder, "amplifiers", "gruvane model, amplifiers and networks",
                           [*parts, deck("model_amplifiers.sp")],
                           [("vrt", top), ("vrb", bottom), ("cmheld", common), ("cmfirst", blocks["first_common"]),
                            ("cminterface", blocks["interface_common"]), ("cmout", blocks["output_common"]),
                            ("apart", APART)])

    path = folder / "amplifiers.dat"
    table = read_table(path)
    x = column(table, "v-sweep", path)
    references = blocks["taps"] - blocks["taps"][::-1]
    preamps = [fit_tanh(x, column(table, f"i{k}", path), f"preamplifier {k}") for k in range(1, PREAMPS + 1)]
    current = float(np.mean([preamps[k - 1]["amplitude"] for k in MIDDLE]))
    width = float(np.mean([preamps[k - 1]["width"] for k in MIDDLE]))
    interface = fit_interface(x, column(table, "itop", path), column(table, "ibot", path),
                              references[-1], references[0])
    # the interface amplifier's sinks and pairs load its outputs, which the network with every amplifier
    # off does not hold
    interface_load = output_load(np.concatenate([column(table, "itop", path), column(table, "ibot", path)]),
                                 np.concatenate([column(table, "iaparttop", path), column(table, "iapartbot", path)]),
                                 APART)
    gains = [fit_tanh(x, column(table, f"g{k}", path), f"gain amplifier {k}") for k in range(1, PREAMPS + 1)]
    gain_current = float(np.mean([fit["amplitude"] for fit in gains]))
    gain_width = float(np.mean([fit["width"] for fit in gains]))

    injected = logged(text, "inject_a")
    first = fit_network(FIRST, [(node, injected) for node in FIRST_INJECTED],
                        network_rows(folder, "first", FIRST_INJECTED, FIRST_VOLTAGES), FIRST_START)
    second = fit_network(SECOND, [(node, injected) for node in SECOND_INJECTED],
                         network_rows(folder, "second", SECOND_INJECTED, SECOND_VOLTAGES), SECOND_START)
    return {
        "current": current,
        "width": width,
        "offsets": np.array([fit["crossing"] for fit in preamps]) - references,
        "current_spread": np.ptp([fit["amplitude"] for fit in preamps]) / current,
        "width_spread": np.ptp([fit["width"] for fit in preamps]) / width,
        "residual": max(fit["residual"] for fit in preamps),
        "interface": interface,
        "interface_load": interface_load,
        "gain_current": gain_current,
        "gain_width": gain_width,
        "gain_offsets": np.array([fit["crossing"] for fit in gains]),
        "gain_current_spread": np.ptp([fit["amplitude"] for fit in gains]) / gain_current,
        "gain_width_spread": np.ptp([fit["width"] for fit in gains]) / gain_width,
        "gain_residual": max(fit["residual"] for fit in gains),
        "first": first,
        "second": second,
    }


def decision_pass(folder, output_common, vdd):
    """Decision times of a large and a small input after the strobe, and the time left before the reset."""
    text = passes.simulate(folder, "decision", "gruvane model, comparator decisions", [deck("model_decision.sp")],
                           [("cmout", output_common), ("large", LARGE), ("small", SMALL)])
    error = linearity.bias_start(text, "decision")
    path = folder / "decision.dat"
    table = read_table(path)
    times = column(table, "time", path)
    half = vdd / 2
    strobe_wave = column(table, "v(strobe)", path)
    strobe = rising_edges(times, strobe_wave, half)[0]
    encoder = rising_edges(times, column(table, "v(clk_enc)", path), half)[0]
    falls = np.flatnonzero((strobe_wave[:-1] >= half) & (strobe_wave[1:] < half) & (times[:-1] > strobe))
    if falls.size == 0:
        raise MeasureError(f"{path}: the strobe does not fall after {strobe * 1e9:.3f} ns")
    reset = times[falls[0]]
    large_time = rising_edges(times, column(table, "v(q1)", path), half)[0] - strobe
    small_time = rising_edges(times, column(table, "v(q31)", path), half)[0] - strobe
    # the metastable window is an estimate: the input whose regeneration from the two decision times just
    # fills the time left, which ends at the reset when the strobe falls, before the next clk_enc edge
    available = min(reset, encoder + PERIOD) - strobe
    found = regeneration(SMALL, small_time, LARGE, large_time, available)
    return {**found, "large_time": large_time, "small_time": small_time, "available": available,
            "start_error": error}


def write_params(path, params):
    lines = []
    for name, value in params.items():
        if isinstance(value, np.ndarray):
            lines += [f"{name}{index} {item:.9g}" for index, item in enumerate(value, start=1)]
        else:
            lines.append(f"{name} {value:.9g}")
    path.write_text("# gruvane model parameters, written by benches/model.py\n" + "\n".join(lines) + "\n")


def compile_model(folder):
    iverilog = shutil.which("iverilog")
    if iverilog is None or shutil.which("vvp") is None:
        raise MeasureError("iverilog or vvp is not on the path")
    image = folder / "model.vvp"
    done = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(image), *(str(ROOT / name) for name in MODEL)],
                          capture_output=True, text=True)
    (folder / "model_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"model: iverilog exit code {done.returncode}, see {folder / 'model_compile.log'}")
    return image


def run_model(folder, image, name, params, common, samples, **plusargs):
    """One run of the driver; returns the pin input and the code of each sample."""
    out = folder / f"{name}.txt"
    args = [f"+params={params}", f"+out={out.name}", f"+samples={samples}",
            *(f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}" for key, value in
              {**common, **plusargs}.items())]
    log = folder / f"{name}.log"
    done = subprocess.run(["vvp", "-n", str(image), *args], cwd=folder, capture_output=True, text=True)
    log.write_text(" ".join(args) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"model {name}: vvp exit code {done.returncode}, see {log}")
    if f"samples = {samples}" not in done.stdout:
        raise MeasureError(f"model {name}: no 'samples = {samples}' line, see {log}")

    rows = []
    for number, line in enumerate(out.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            index, vin, code = int(fields[0]), float(fields[1]), int(fields[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{out}, line {number}: '{line}' is not 'index vin code'") from None
        if len(fields) != 3 or index != number - 1 or not 0 <= code < 32:
            raise MeasureError(f"{out}, line {number}: '{line}'")
        rows.append((vin, code))
    if len(rows) != samples:
        raise MeasureError(f"{out}: {len(rows)} samples, expected {samples}")
    vin, codes = np.array(rows).T
    return vin, codes


def model_erbw(pool, sndr_at, reference):
    """SNDR against undersampled input frequencies, two at a time, until it falls 3 dB, then bisected on m."""
    points = {0: reference}

    def measure(values):
        runs = {m: pool.submit(sndr_at, m) for m in values if m not in points}
        points.update({m: run.result() for m, run in runs.items()})

    coarse = list(ERBW_COARSE)
    above, below = 0, None
    for first in range(0, len(coarse), 2):
        pair = coarse[first:first + 2]
        measure(pair)
        for m in pair:
            if points[m] < reference - 3:
                below = m
                break
            above = m
        if below is not None:
            break
    while below is not None and below - above > 1:
        middle = (above + below) // 2
        measure([middle])
        if points[middle] < reference - 3:
            below = middle
        else:
            above = middle

    frequency = np.array([(CYCLES + SAMPLES * m) / SAMPLES * RATE for m in sorted(points)])
    sndr = np.array([points[m] for m in sorted(points)])
    return erbw(frequency, sndr, reference), frequency, sndr


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in MODEL:
        if not (ROOT / name).is_file():
            raise MeasureError(f"{name} is missing")

    # the linearity passes take longest, so they run beside the block passes; the decision pass needs only the
    # array's output common mode, so it runs beside the amplifier pass, on the worker that the linearity passes
    # have left by then
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(linearity.transitions, folder)
        th = th_pass(folder, vdd)
        top, bottom = th["common"] + th["span"] / 4, th["common"] - th["span"] / 4
        blocks = block_pass(folder, top, bottom, th["common"])
        decided = pool.submit(decision_pass, folder, blocks["output_common"], vdd)
        amplifiers = amplifier_pass(folder, top, bottom, th["common"], blocks)
        decisions = decided.result()
        found = transistors.result()

    # comparator noise estimate: .noise of the array output at mid-scale, integrated up to the bandwidth of an
    # integration over the large input's decision time; the comparator's own noise is left out, because
    # ngspice has no periodic noise analysis
    comparator_bandwidth = 1 / (2 * decisions["large_time"])
    cmp_noise = integrated_noise(*blocks["array_noise"], comparator_bandwidth)
    first = amplifiers["first"]
    second = amplifiers["second"]
    interface = amplifiers["interface"]
    params = {
        "th_gain": th["gain"],
        "th_cubic": th["cubic"],
        "th_offset": th["offset"],
        # the ramp's delay already holds the lag of the tracking pole, which the model adds again
        "th_delay": th["delay"] + 1 / (2 * np.pi * blocks["bandwidth"]),
        "th_bandwidth": blocks["bandwidth"],
        "th_noise": blocks["th_noise"],
        "ladder_end": blocks["ladder"]["end"],
        "pre_current": amplifiers["current"],
        "pre_width": amplifiers["width"],
        "pre_offset": amplifiers["offsets"],
        "r_load": first["r_load"],
        "r_avg": first["r_avg"],
        "r_term": first["r_term"],
        "if_current": interface["amplitude"],
        "if_width": interface["width"],
        "if_shift": interface["shift"],
        "if_load": amplifiers["interface_load"]["load"],
        "gain_current": amplifiers["gain_current"],
        "gain_width": amplifiers["gain_width"],
        "gain_offset": amplifiers["gain_offsets"],
        "gain_load": second["gain_load"],
        "gain_interp": second["gain_interp"],
        "gain_term": second["gain_term"],
        "settled_fraction": found["settled"],
        "cmp_offset": found["offsets"],
        "cmp_noise": cmp_noise,
        "cmp_window": decisions["window"],
        "strobe_delay": th["strobe_delay"],
    }
    write_params(folder / "params.txt", params)
    # the ramp runs without the noise terms and the metastable window, whose decisions only scatter about
    # the noiseless transitions, so that it finds them as the transistors' DC sweep does
    write_params(folder / "params_static.txt", {**params, "th_noise": 0.0, "cmp_noise": 0.0, "cmp_window": 0.0})

    # model runs, two at a time
    image = compile_model(folder)
    common = {"vrt": top, "vrb": bottom}

    def sine_sndr(m):
        _, codes = run_model(folder, image, f"sine{m}", "params.txt", common, SAMPLES, mode="sine",
                             cycles=CYCLES + SAMPLES * m, amplitude=AMPLITUDE, phase=PHASE, settle=SETTLE,
                             seed=1 + m)
        return sndr_db(codes, CYCLES)

    with ThreadPoolExecutor(max_workers=2) as pool:
        ramp = pool.submit(run_model, folder, image, "ramp", "params_static.txt", common, RAMP_SAMPLES, mode="ramp",
                           start=RAMP_START, stop=RAMP_STOP, seed=1)
        sndr = sine_sndr(0)
        bandwidth_found, frequencies, sndr_points = model_erbw(pool, sine_sndr, sndr)
        vin, codes = ramp.result()

    model_levels = held_level(ramp_transitions(vin, codes), th["gain"], th["cubic"], th["offset"])
    model_inl, _ = inl_dnl(model_levels, (top - bottom) / 16)
    transistor_inl, _ = inl_dnl(found["levels"], found["lsb"])
    # pointwise over the 31 transitions, which is stricter than the difference of the two peaks
    inl_error = inl_difference(model_inl, transistor_inl)

    print(f"sndr_db = {sndr:.3f}")
    print(f"inl_error_lsb = {inl_error:.4f}")
    print(f"inl_model_peak_lsb = {np.max(np.abs(model_inl)):.4f}")
    print(f"inl_transistor_peak_lsb = {np.max(np.abs(transistor_inl)):.4f}")
    print(f"inl_edge_lsb = {max(abs(model_inl[0]), abs(model_inl[-1])):.4f}")
    print(f"inl_model_first_lsb = {model_inl[0]:.4f}")
    print(f"inl_model_last_lsb = {model_inl[-1]:.4f}")
    print(f"erbw_mhz = {bandwidth_found / 1e6:.1f}")
    print("erbw points (MHz, dB):", " ".join(f"{f / 1e6:.1f}:{s:.2f}" for f, s in zip(frequencies, sndr_points)))

    print(f"th_gain = {th['gain']:.5f}")
    print(f"th_cubic = {th['cubic']:.5f}")
    print(f"th_offset_mv = {th['offset'] * 1e3:.4f}")
    print(f"th_delay_ps = {params['th_delay'] * 1e12:.2f}")
    print(f"th_ramp_delay_ps = {th['delay'] * 1e12:.2f}")
    print(f"th_bandwidth_mhz = {blocks['bandwidth'] / 1e6:.1f}")
    print(f"th_noise_uv = {blocks['th_noise'] * 1e6:.1f}")
    print(f"th_fit_residual_mv = {th['residual'] * 1e3:.3f}")
    print(f"ladder_top_v = {top:.6f}")
    print(f"ladder_bottom_v = {bottom:.6f}")
    print(f"ladder_end = {blocks['ladder']['end']:.4f}")
    print(f"ladder_residual_uv = {blocks['ladder']['residual'] * 1e6:.2f}")
    print(f"pre_current_ua = {amplifiers['current'] * 1e6:.3f}")
    print(f"pre_width_mv = {amplifiers['width'] * 1e3:.2f}")
    print(f"pre_current_spread_pct = {100 * amplifiers['current_spread']:.2f}")
    print(f"pre_width_spread_pct = {100 * amplifiers['width_spread']:.2f}")
    print(f"pre_fit_residual_ua = {amplifiers['residual'] * 1e6:.3f}")
    for k, offset in enumerate(amplifiers["offsets"], start=1):
        print(f"pre_offset{k}_mv = {offset * 1e3:.4f}")
    print(f"r_load_kohm = {first['r_load'] / 1e3:.4f}")
    print(f"r_avg_kohm = {first['r_avg'] / 1e3:.4f}")
    print(f"r_term_kohm = {first['r_term'] / 1e3:.4f}")
    print(f"first_network_residual_uv = {first['residual'] * 1e6:.2f}")
    print(f"if_current_ua = {interface['amplitude'] * 1e6:.3f}")
    print(f"if_width_mv = {interface['width'] * 1e3:.2f}")
    print(f"if_shift_ua = {interface['shift'] * 1e6:.4f}")
    print(f"if_fit_residual_ua = {interface['residual'] * 1e6:.3f}")
    print(f"if_load_kohm = {amplifiers['interface_load']['load'] / 1e3:.4f}")
    print(f"if_load_spread_pct = {100 * amplifiers['interface_load']['spread']:.2f}")
    print(f"cm_first_v = {blocks['first_common']:.5f}")
    print(f"cm_interface_v = {blocks['interface_common']:.5f}")
    print(f"cm_out_v = {blocks['output_common']:.5f}")
    print(f"gain_current_ua = {amplifiers['gain_current'] * 1e6:.3f}")
    print(f"gain_width_mv = {amplifiers['gain_width'] * 1e3:.2f}")
    print(f"gain_current_spread_pct = {100 * amplifiers['gain_current_spread']:.2f}")
    print(f"gain_width_spread_pct = {100 * amplifiers['gain_width_spread']:.2f}")
    print(f"gain_fit_residual_ua = {amplifiers['gain_residual'] * 1e6:.3f}")
    for k, offset in enumerate(amplifiers["gain_offsets"], start=1):
        print(f"gain_offset{k}_mv = {offset * 1e3:.4f}")
    print(f"gain_load_kohm = {second['gain_load'] / 1e3:.4f}")
    print(f"gain_interp_kohm = {second['gain_interp'] / 1e3:.4f}")
    print(f"gain_term_kohm = {second['gain_term'] / 1e3:.4f}")
    print(f"second_network_residual_uv = {second['residual'] * 1e6:.2f}")
    print(f"settled_fraction = {found['settled']:.4f}")
    for j, offset in enumerate(found["offsets"], start=1):
        print(f"cmp_offset{j}_mv = {offset * 1e3:.4f}")
    print(f"cmp_noise_uv = {cmp_noise * 1e6:.1f}")
    print(f"cmp_bandwidth_mhz = {comparator_bandwidth / 1e6:.1f}")
    print(f"cmp_window_v = {decisions['window']:.3g}")
    print(f"cmp_tau_ps = {decisions['tau'] * 1e12:.2f}")
    print(f"cmp_decision_large_ns = {decisions['large_time'] * 1e9:.4f}")
    print(f"cmp_decision_small_ns = {decisions['small_time'] * 1e9:.4f}")
    print(f"cmp_available_ns = {decisions['available'] * 1e9:.4f}")
    print(f"strobe_delay_ns = {th['strobe_delay'] * 1e9:.4f}")
    print(f"bias_start_error_pct = {100 * max(found['start_error'], decisions['start_error']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
