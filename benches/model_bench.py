#!/usr/bin/env python3
"""Model bench against the transistors"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_settle  # noqa: E402

MODES = {"fast": 0, "slow": 1}
AMP_FIGURES = ["a0_db", "gbw_mhz", "beta", "offset_mv", "bw_closed_mhz"]
SLEW_FIGURES = ["sr_up_v_per_us", "sr_down_v_per_us"]
CLOCK_FIGURES = ["p2_delay_ns"]
SETTLE_FIGURES = ["settle_up_ns", "settle_down_ns", "settle_ns"]
TRACE_STEP_NS = 0.05
# The settle bench times the two stretched holds, the step up and then the step down.
TIMED_HOLDS = tuple(index for index, hold in enumerate(gen_settle.HOLDS) if hold > 1)
SAMPLING_CAP_F = 1e-12


class BenchError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff gives the command."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run the bench through signoff")
        paths[name] = pathlib.Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names a missing file: {paths[name]}")
    return paths


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(deck, skip, seen=None):
    """The deck's lines with every .include read in, less the subcircuits that the netlist defines."""
    seen = set() if seen is None else seen
    if deck in seen:
        raise BenchError(f"{deck} includes itself")
    seen = seen | {deck}
    if not deck.is_file():
        raise BenchError(f"missing deck or include: {deck}")
    lines, dropping = [], False
    for line in deck.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            lines += flatten((deck.parent / words[1].strip("'\"")).resolve(), skip, seen)
        elif keyword == ".subckt" and words[1].lower() in skip:
            dropping = True
        elif dropping:
            dropping = keyword != ".ends"
        elif keyword != ".end":
            lines.append(line)
    return lines


def read_figures(text, names, where):
    """The named 'name = number' figures of a simulator log; any error or missing figure fails."""
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)[\s:]", line)]
    if errors:
        raise BenchError(f"{where}: {errors[0].strip()}")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise BenchError(f"{where}: no figure {name} in the simulator's output")
        try:
            value = float(found[-1])
        except ValueError:
            raise BenchError(f"{where}: figure {name} is not a number: {found[-1]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: figure {name} is {found[-1]}")
        figures[name] = value
    return figures


def simulate(name, deck, params, paths, names):
    """Run one deck with the corner's header and the cells' netlist, and return its figures."""
    folder = paths["SIGNOFF_DIR"] / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = paths["SIGNOFF_NETLIST"].read_text()
    lines = [f"* {name}", f".include {paths['SIGNOFF_HEADER']}", f".include {paths['SIGNOFF_NETLIST']}"]
    lines += flatten(ROOT / "benches" / deck, defined_subcircuits(netlist))
    # Set the parameters after the deck's own, since the last definition wins.
    lines += [f".param {key}={value}" for key, value in params.items()] + [".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    print(f"model bench: {name} ({deck}, {' '.join(f'{k}={v}' for k, v in params.items()) or 'no parameters'})", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    return read_figures(log, names, name)


def deck_params(deck):
    """Numbers of a deck's .param lines, in seconds where they carry a suffix."""
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1.0}
    found = {}
    for key, number, suffix in re.findall(r"(\w+)=([0-9.]+)([npu]?)\b", " ".join(
            line for line in (ROOT / "benches" / deck).read_text().splitlines() if line.startswith(".param"))):
        found[key] = float(number) * scale[suffix]
    return found


def stimulus(slow):
    """Events (time in ns, clk, slow, vin) of the settle bench's schedule, and its clk rises and ADC openings."""
    params = deck_params("settle.sp")
    half = 50e-9 * (1 + 3 * slow)
    start, edge, gate = params["t0"], params["edge"], params["gate"]
    edges, end = gen_settle.schedule(gen_settle.HOLDS)
    rises = [start + rise * half + edge / 2 for _, rise, _ in edges]
    falls = [start + fall * half + edge / 2 for _, _, fall in edges]
    openings = [fall - 2e-9 - gate for fall in falls]

    # Change the input in the middle of the hold before the sample that takes it, as the settle bench does.
    changes, level = {}, gen_settle.INPUTS[0]
    for (_, rise, _), new in zip(edges[:-1], gen_settle.INPUTS[1:]):
        if new != level:
            changes[start + (rise + 0.5) * half] = new
            level = new

    # List the state after each edge
    clock_edges = {**{rise: 1 for rise in rises}, **{fall: 0 for fall in falls}}
    events, clock, level = [(0.0, 0, slow, gen_settle.INPUTS[0])], 0, gen_settle.INPUTS[0]
    for time in sorted(set(clock_edges) | set(changes)):
        clock = clock_edges.get(time, clock)
        level = changes.get(time, level)
        events.append((time * 1e9, clock, slow, level))
    stop = start + end * half + 10e-9
    return events, rises, openings, stop


def settle_time(trace, rise, final_time):
    """Time from rise to the last exit of the settle band around the value at final_time, in ns."""
    if not trace or trace[0][0] > rise or trace[-1][0] < final_time:
        raise BenchError("the model's trace does not cover the timed hold")
    final = min(trace, key=lambda point: abs(point[0] - final_time))[1]
    band = min(1e-3 * abs(final), 0.8e-3)
    window = [point for point in trace if rise <= point[0] <= final_time]
    exit_time = rise
    for (time, value), (next_time, next_value) in zip(window, window[1:]):
        before, after = abs(value - final) - band, abs(next_value - final) - band
        if before > 0 >= after:
            exit_time = time + (next_time - time) * before / (before - after)
        elif before > 0 and after > 0:
            exit_time = next_time
    return (exit_time - rise) * 1e9


def run_model(params, events, stop, folder, trace_step_ns=0.0):
    """Run the SystemVerilog model on a list of events; return the file of its trace and that of its samples."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{time:.4f} {clock} {slow} {vin:.9f} {int(record)}\n" for time, clock, slow, vin, record in events]
    (folder / "stimulus.txt").write_text("".join(lines))

    # Compile with the parameters, then run
    overrides = [f"-Pfh_model_bench.{key}={value!r}" for key, value in params.items()]
    overrides += [f"-Pfh_model_bench.STOP_NS={stop * 1e9!r}", f"-Pfh_model_bench.TRACE_STEP_NS={trace_step_ns!r}"]
    command = ["iverilog", "-g2012", "-o", "model.vvp", *overrides,
               str(ROOT / "model" / "fh_model.sv"), str(ROOT / "model" / "fh_model_bench.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    result = subprocess.run(["vvp", "-n", "model.vvp", "+stimulus=stimulus.txt", "+trace=trace.txt",
                             "+samples=samples.txt"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model's run failed; see {folder / 'model.log'}")
    return folder / "trace.txt", folder / "samples.txt"


def model_settle(params, slow, folder):
    """Run the model on the settle bench's schedule and time its two stretched holds."""
    events, rises, openings, stop = stimulus(slow)
    trace, _ = run_model(params, [event + (0,) for event in events], stop, folder, TRACE_STEP_NS)
    return timed_holds(read_trace(trace), rises, openings)


def timed_holds(trace, rises, openings):
    """Settling of the two stretched holds, the step up and the step down, and the worse of them."""
    up, down = (settle_time(trace, rises[index], openings[index] - 1e-9) for index in TIMED_HOLDS)
    return {"settle_up_ns": up, "settle_down_ns": down, "settle_ns": max(up, down)}


def read_trace(path):
    if not path.is_file():
        raise BenchError(f"the model wrote no trace: {path}")
    trace = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            time, value = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path.name}, line {number}: garbled: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path.name}, line {number}: the model's output is unknown")
        trace.append((time * 1e-9, value))
    return trace


def model_params(amp, delay_ns, vref):
    """Model parameters from the block runs of each mode."""
    params = {"VREF_V": vref, "HOLD_DELAY_NS": delay_ns}
    for mode, figures in amp.items():
        tag = mode.upper()
        # The model's hold is one pole at BETA * GBW, so GBW is the closed hold loop's -3 dB bandwidth over beta. With
        # the phase margin near 70 degrees the closed loop is faster than the open loop's mid-band GBW times beta.
        params[f"GBW_{tag}_HZ"] = figures["bw_closed_mhz"] * 1e6 / amp["fast"]["beta"]
        # The timed step rises, so its slew is the rising one.
        params[f"SR_{tag}_V_PER_US"] = figures["sr_up_v_per_us"]
        params[f"A0_{tag}_DB"] = figures["a0_db"]
        params[f"OFFSET_{tag}_V"] = figures["offset_mv"] * 1e-3
    # The model's beta is Cs over the top plate's whole capacitance, so the rest goes in CIN_F.
    beta = amp["fast"]["beta"]
    params["CS_F"] = SAMPLING_CAP_F
    params["CIN_F"] = SAMPLING_CAP_F * (1 / beta - 1)
    params["CPAR_F"] = 0.0
    return params


def vref_level():
    found = re.search(r"(?m)^\.param vref_level=([0-9.]+)$", (ROOT / "benches" / "supplies.inc").read_text())
    if not found:
        raise BenchError("benches/supplies.inc sets no vref_level")
    return float(found[1])


def main():
    paths = environment()

    # Run the block runs of fh_core and the clock generator
    amp = {}
    for mode, slow in MODES.items():
        amp[mode] = simulate(f"amp_{mode}", "model_amp.sp", {"slow": slow}, paths, AMP_FIGURES)
        amp[mode].update(simulate(f"slew_{mode}", "model_slew.sp", {"slow": slow}, paths, SLEW_FIGURES))
    clock = simulate("clock", "clock.sp", {}, paths, CLOCK_FIGURES)

    # Run the transistor settle deck in each mode
    transistors = {mode: simulate(f"settle_{mode}", "settle.sp", {"slow": slow}, paths, SETTLE_FIGURES)
                   for mode, slow in MODES.items()}

    # Run the model with the same parameters and schedule
    params = model_params(amp, clock["p2_delay_ns"], vref_level())
    model = {mode: model_settle(params, slow, paths["SIGNOFF_DIR"] / f"model_{mode}") for mode, slow in MODES.items()}

    # Print the figures
    for mode in MODES:
        print(f"a0_{mode}_db = {amp[mode]['a0_db']:.6g}")
        print(f"gbw_{mode}_mhz = {amp[mode]['gbw_mhz']:.6g}")
        print(f"bw_closed_{mode}_mhz = {amp[mode]['bw_closed_mhz']:.6g}")
        print(f"sr_up_{mode}_v_per_us = {amp[mode]['sr_up_v_per_us']:.6g}")
        print(f"sr_down_{mode}_v_per_us = {amp[mode]['sr_down_v_per_us']:.6g}")
        print(f"offset_{mode}_mv = {amp[mode]['offset_mv']:.6g}")
        print(f"beta_{mode} = {amp[mode]['beta']:.6g}")
        print(f"transistor_{mode}_ns = {transistors[mode]['settle_ns']:.6g}")
        print(f"model_{mode}_ns = {model[mode]['settle_ns']:.6g}")
        print(f"model_{mode}_up_ns = {model[mode]['settle_up_ns']:.6g}")
        print(f"model_{mode}_down_ns = {model[mode]['settle_down_ns']:.6g}")
    print(f"hold_delay_ns = {clock['p2_delay_ns']:.6g}")
    error = {mode: 100 * abs(model[mode]["settle_ns"] - transistors[mode]["settle_ns"]) / transistors[mode]["settle_ns"]
             for mode in MODES}
    print(f"settle_error_pct = {error['fast']:.4g}")
    print(f"settle_error_slow_pct = {error['slow']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        sys.exit(1)
