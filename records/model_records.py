#!/usr/bin/env python3
"""Long records by the model"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import sfdr  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]
SAMPLES = 4096
CYCLES = 1983
LEAD = 8
RAMP_SAMPLES = 1024
RAMP_LOW, RAMP_HIGH = 0.5, 1.3
MIDDLE, AMPLITUDE = 0.9, 0.4
EDGE, GATE = 0.2e-9, 0.3e-9


def printed_figures(log):
    """Figures that the model bench printed at one corner."""
    if not log.is_file():
        raise model_bench.BenchError(f"no model bench log: {log}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def parameters(figures, vref):
    """Model parameters from a corner's printed figures, as the model bench sets them."""
    needed = [f"{name}_{mode}_{unit}" for mode in model_bench.MODES
              for name, unit in (("a0", "db"), ("gbw", "mhz"), ("bw_closed", "mhz"), ("sr_up", "v_per_us"),
                                 ("offset", "mv"))]
    needed += ["beta_fast", "hold_delay_ns"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise model_bench.BenchError(f"the model bench printed no {', '.join(missing)}")
    amp = {mode: {"gbw_mhz": figures[f"gbw_{mode}_mhz"], "bw_closed_mhz": figures[f"bw_closed_{mode}_mhz"],
                  "sr_up_v_per_us": figures[f"sr_up_{mode}_v_per_us"],
                  "a0_db": figures[f"a0_{mode}_db"], "offset_mv": figures[f"offset_{mode}_mv"],
                  "beta": figures["beta_fast"]}
           for mode in model_bench.MODES}
    return model_bench.model_params(amp, figures["hold_delay_ns"], vref)


def clocked_events(levels, slow, start=400e-9):
    """Events of one sample per period, each input taken at clk rising and read 0.1 ns before the ADC opens."""
    half = 50e-9 * (1 + 3 * slow)
    events = [(0.0, 0, slow, levels[0], 0)]
    for index, level in enumerate(levels):
        rise = start + (2 * index + 1) * half + EDGE / 2
        fall = rise + half
        reading = fall - 2e-9 - GATE - 0.1e-9
        events += [(rise * 1e9, 1, slow, level, 0), (reading * 1e9, 1, slow, level, 1), (fall * 1e9, 0, slow, level, 0)]
    return events, start + (2 * len(levels) + 1) * half


def spectrum(params, folder):
    """SFDR of 4096 coherent samples of a 0.8 Vpp sine, fast mode, and the spectrum in dB of the carrier."""
    period = 100e-9
    levels = [MIDDLE + AMPLITUDE * math.sin(2 * math.pi * CYCLES / SAMPLES * (index - LEAD))
              for index in range(LEAD + SAMPLES)]
    events, stop = clocked_events(levels, 0)
    _, samples_path = model_bench.run_model(params, events, stop, folder)
    values = sfdr.read_samples(samples_path, LEAD + SAMPLES)[LEAD:]
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    relative = 10 * numpy.log10(numpy.maximum(power, power[CYCLES] * 1e-30) / power[CYCLES])
    numpy.savetxt(folder / "spectrum.txt", numpy.column_stack(
        [numpy.arange(len(relative)) / (SAMPLES * period) / 1e6, relative]), fmt="%.6g")
    return sfdr.sfdr_db(values, CYCLES)


def ramp(params, slow, folder):
    """Held minus input along a slow full-scale ramp: offset, gain error and largest deviation from the line."""
    levels = [RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * index / (RAMP_SAMPLES - 1) for index in range(RAMP_SAMPLES)]
    events, stop = clocked_events([levels[0]] * LEAD + levels, slow)
    _, samples_path = model_bench.run_model(params, events, stop, folder)
    held = sfdr.read_samples(samples_path, LEAD + RAMP_SAMPLES)[LEAD:]
    inputs = numpy.array(levels)
    slope, intercept = numpy.polyfit(inputs, held, 1)
    deviation = held - (slope * inputs + intercept)
    error = held - inputs
    return {"gain_error_pct": 100 * (slope - 1), "offset_mv": 1e3 * (intercept + slope * MIDDLE - MIDDLE),
            "nonlinearity_uv": 1e6 * numpy.abs(deviation).max(), "largest_error_mv": 1e3 * numpy.abs(error).max()}


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectrum and static transfer of the model at each corner.")
    parser.add_argument("runs", type=pathlib.Path,
                        help="folder of the model bench's runs, one subfolder a corner, each with command.log")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "model_records")
    parser.add_argument("--jobs", type=int, default=4, help="corners run at once (default 4)")
    arguments = parser.parse_args(argv)

    vref = model_bench.vref_level()

    # Run the corners side by side, one simulator each
    def record(corner):
        print(f"model records: {corner}", flush=True)
        folder = arguments.out / corner
        try:
            params = parameters(printed_figures(arguments.runs / corner / "command.log"), vref)
            row = {"corner": corner, "sfdr_db": spectrum(params, folder / "spectrum")}
            for mode, slow in model_bench.MODES.items():
                row[mode] = ramp(params, slow, folder / f"ramp_{mode}")
        except (model_bench.BenchError, ValueError) as error:
            print(f"model records: {corner}: failed: {error}", flush=True)
            return {"corner": corner, "failed": str(error)}
        print(f"model records: {corner}: SFDR {row['sfdr_db']:.1f} dB", flush=True)
        return row

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(record, CORNERS))
    failed = any("failed" in row for row in rows)

    # Write the table
    lines = [f"Model records of revision {revision()}, parameters from {arguments.runs}", "",
             "| Corner | SFDR, 4096 samples at 4.84 MHz | Mode | Offset | Gain error | Deviation from a line | Largest held error |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if "failed" in row:
            lines.append(f"| {row['corner']} | failed: {row['failed']} | | | | | |")
            continue
        for mode in model_bench.MODES:
            ramp_row = row[mode]
            lines.append(f"| {row['corner']} | {row['sfdr_db']:.1f} dB | {mode} | {ramp_row['offset_mv']:.3f} mV "
                         f"| {ramp_row['gain_error_pct']:.4f} % | {ramp_row['nonlinearity_uv']:.1f} uV "
                         f"| {ramp_row['largest_error_mv']:.3f} mV |")
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "table.md").write_text("\n".join(lines) + "\n")
    (arguments.out / "results.json").write_text(json.dumps({"revision": revision(), "rows": rows}, indent=1) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
